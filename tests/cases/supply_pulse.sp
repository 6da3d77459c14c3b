* Clock pulse and resistive supply load for the measurement tests
VCLK clk 0 PULSE(0 1.8 1n 100p 100p 4n 10n)
RCLK clk 0 10k
VDD vdd 0 1.8
RLOAD vdd 0 1k

.control
set num_threads=1
tran 50p 25n 0 50p
set wr_singlescale
set wr_vecnames
wrdata supply_pulse.txt v(clk) i(vdd)
.endc
.end

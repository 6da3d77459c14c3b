modulator in ngspice through d_cosim, mean 20.05
* Run from the project root: ngspice -b benches/modulator_cosim.cir

.model modulator_rtl d_cosim simulation="ivlng" sim_args=["build/cosim/modulator.vvp"] delay=10p
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p

vdd vdd 0 1.8
vdiv div 0 pulse(0 1.8 5n 100p 100p 9.9n 20n)

* Icarus only clears on a falling edge after time zero, so clear_n starts high.
vclear clear_n 0 pwl(0 1.8 1n 1.8 1.1n 0 3n 0 3.1n 1.8)

* Word 52429 (0.05 of 2^20) and integer 20, most significant bit first
abridge [div clear_n vdd 0] [div_d clear_d one zero] to_digital
adut [div_d clear_d
+ zero zero zero zero one one zero zero one one zero zero one one zero zero one one zero one
+ one zero one zero zero]
+ [n4_d n3_d n2_d n1_d n0_d] modulator_rtl
aout [n4_d n3_d n2_d n1_d n0_d] [n4 n3 n2 n1 n0] to_analog

* Mmd retiming flip-flop inputs, wire estimate
cn4 n4 0 2f
cn3 n3 0 2f
cn2 n2 0 2f
cn1 n1 0 2f
cn0 n0 0 2f

.options method=trap
.control
set num_threads=1
shell mkdir -p build/cosim
shell iverilog -g2012 -o build/cosim/modulator.vvp logic/modulator.sv
tran 0.4n 22.1u
let n_value = (16*v(n4) + 8*v(n3) + 4*v(n2) + 2*v(n1) + v(n0)) / 1.8

* The window opens and closes on output transitions, so it holds DIV cycles 100 to 1099 whole.
meas tran n_average avg n_value from=2005.095n to=22005.095n
meas tran n_low min n_value from=2005.095n to=22005.095n
meas tran n_high max n_value from=2005.095n to=22005.095n
.endc
.end

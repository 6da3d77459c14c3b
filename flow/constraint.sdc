# synth_control: REF, DIV and the comparator clock

current_design synth_control

set ref_period 20.0
set div_period 6.667
# DIV's least high time, from the divider bench at 1.2 GHz (3.276 ns at fast, 3.280 at slow):
# the N register takes the modulator's N on DIV's falling edge, and the mmd's retiming
# flip-flops take n on the next one. The rail case's shorter high time lies outside the range
# where N must be exact.
set div_high 3.27
# Setup of the mmd's kit retiming flip-flop at the slow Liberty corner, with its wire
set mmd_setup 0.5

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period -waveform [list 0 $div_high] [get_ports div_clk]

# CMP_CLK is REF divided by four, high for one REF period, from a flip-flop on REF.
set cmp_source [get_pins -of_objects [get_nets cmp_clk] -filter "direction == output"]
create_generated_clock -name cmp_clk -source [get_ports ref_clk] -edges {1 3 9} $cmp_source

# Derates, late and early, on cells and nets
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Register port, written on REF
set register_port [get_ports {cfg_we cfg_addr[*] cfg_data[*]}]
set_input_delay -clock ref_clk -max [expr {$ref_period / 2}] $register_port
set_input_delay -clock ref_clk -min 0.5 $register_port

# The comparator decides on CMP_CLK's rising edge and the trim steps on its falling edge.
set_input_delay -clock cmp_clk -max [expr {$ref_period / 2}] [get_ports duty_hi]
set_input_delay -clock cmp_clk -min 0.2 [get_ports duty_hi]

# N to the mmd, taken on DIV's falling edge
set_output_delay -clock div_clk -clock_fall -max $mmd_setup [get_ports {n[*]}]
set_output_delay -clock div_clk -clock_fall -min 0 [get_ports {n[*]}]

# Analog controls, which the blocks take as levels, within a REF period
set analog_controls [get_ports {code[*] offset_en offset_scale[*] precharge[*] bias_en cal_en cal_sel[*]
                                 band[*] trim[*] dc_en locked cal_fail}]
set_output_delay -clock ref_clk -max 0 $analog_controls
set_output_delay -clock ref_clk -min 0 $analog_controls

# Crossings between REF and DIV. Each keeps a bound of one DIV period on its data path, so
# that a Gray count is never read more than one code apart and the handshake's word has
# settled before its request is through the two synchroniser stages. Their hold checks are
# dropped, because each side holds its data for cycles of the other clock.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk] $div_period
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] $div_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# The reset is asynchronous and released through a synchroniser in each clock domain.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $div_period
set_false_path -hold -from [get_ports rst_n]

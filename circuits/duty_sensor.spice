* Duty sensor, CLK_OUT's average against a matched VDD/2 reference

.subckt duty_sensor OUT AVG AVGN VDD VSS

* VDD/2 reference
XRTOP VDD half VSS sky130_fd_pr__res_high_po w=2 l=180  $ 360 um2 a leg holds the divider under 0.05% of duty at 1 sigma
XRBOTTOM half VSS VSS sky130_fd_pr__res_high_po w=2 l=180  $ matches RTOP, 31 uA through the pair

* CLK_OUT filter
XR1_clock OUT clock_1 VSS sky130_fd_pr__res_high_po w=1 l=62  $ 20k, light enough on CLK_OUT to keep its levels
XC1_clock clock_1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2  $ 300 fF
XR2_clock clock_1 clock_2 VSS sky130_fd_pr__res_high_po w=1 l=46  $ 15k
XC2_clock clock_2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF
XR3_clock clock_2 AVG VSS sky130_fd_pr__res_high_po w=1 l=46  $ 15k into the comparator gate
XC3_clock AVG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ 60 fF beside 270 fF of comparator gate, 1.4 mV of 400 MHz ripple left

* reference filter, a copy of the CLK_OUT filter seen from its source
XR1_reference half reference_1 VSS sky130_fd_pr__res_high_po w=1 l=16.7  $ with the divider's 14.7k it matches R1_clock, so both sides recover alike from the comparator's kickback
XC1_reference reference_1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2  $ same as C1_clock
XR2_reference reference_1 reference_2 VSS sky130_fd_pr__res_high_po w=1 l=46  $ same as R2_clock
XC2_reference reference_2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ same as C2_clock
XR3_reference reference_2 AVGN VSS sky130_fd_pr__res_high_po w=1 l=46  $ same as R3_clock
XC3_reference AVGN VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ same as C3_clock

* wire estimates
Cwire_avg AVG VSS 2f
Cwire_avgn AVGN VSS 2f
Cwire_half half VSS 3f

.ends duty_sensor

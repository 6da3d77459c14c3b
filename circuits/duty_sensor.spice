* Duty sensor, matched low-pass filters on OUT and OUTN

.subckt duty_sensor OUT OUTN AVG AVGN VDD VSS

* true filter
XR1_true OUT true_mid VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.59  $ 100k, first pole near 8 MHz
XC1_true true_mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2_true true_mid AVG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.14  $ 200k, second pole takes the ripple under 1 mV
XC2_true AVG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* comp filter
XR1_comp OUTN comp_mid VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.59
XC1_comp comp_mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2_comp comp_mid AVGN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.14
XC2_comp AVGN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends duty_sensor

* Duty sensor, matched low-pass filters on OUT and OUTN

.subckt duty_sensor OUT OUTN AVG AVGN VDD VSS

* true filter
XR1_true OUT true_mid VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.59  $ 100k, first pole near 8 MHz
XC1_true true_mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF
XR2_true true_mid AVG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.14  $ 200k, second pole near 4 MHz
XC2_true AVG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, also takes the kickback

* complement filter
XR1_complement OUTN complement_mid VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.59  $ 100k, first pole near 8 MHz
XC1_complement complement_mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF
XR2_complement complement_mid AVGN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.14  $ 200k, second pole near 4 MHz
XC2_complement AVGN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, also takes the kickback

.ends duty_sensor

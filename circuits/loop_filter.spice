* loop_filter: passive filter, R1 C1 with C2 and two further RC sections

.subckt loop_filter IN C1TOP OUT VSS

* R1, two units of about 1.85 kohm
XR1A IN R1MID VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR1B R1MID C1TOP VSS sky130_fd_pr__res_high_po W=1.41 L=6.8

* C1, 250 pF of stacked MIM
XC1A C1TOP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=69
XC1B C1TOP VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=69

* C2, 8 pF
XC2A IN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=33 m=2
XC2B IN VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=33 m=2

* R3 C3 section, pole near 12 MHz
XR3A IN R3N1 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3B R3N1 R3N2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3C R3N2 R3N3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3D R3N3 R3N4 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3E R3N4 R3N5 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3F R3N5 MID VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XC3 MID VSS sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35

* R4 C4 section, pole near 24 MHz
XR4A MID R4N1 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR4B R4N1 R4N2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR4C R4N2 R4N3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR4D R4N3 R4N4 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR4E R4N4 R4N5 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR4F R4N5 OUT VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XC4 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2

* wire estimates
CWIREIN IN VSS 20f
CWIREMID MID VSS 5f
CWIREOUT OUT VSS 10f

.ends loop_filter

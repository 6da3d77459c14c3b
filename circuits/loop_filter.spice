* loop_filter: R1 C1 with C2, then two RC sections ahead of the follower's gate

.subckt loop_filter IN C1TOP OUT VSS

* R1, two units of about 1.85 kohm, 3.7 kohm
XR1A IN R1MID VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR1B R1MID C1TOP VSS sky130_fd_pr__res_high_po W=1.41 L=6.8

* C1, 250 pF of stacked MIM
XC1A C1TOP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=69
XC1B C1TOP VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=69

* C2, 7 pF
XC2A IN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=29 m=2
XC2B IN VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=29 m=2

* R3 C3 section, 7.4 kohm and 1.2 pF, pole near 18 MHz
XR3A IN R3N1 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3B R3N1 R3N2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3C R3N2 R3N3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XR3D R3N3 MID VSS sky130_fd_pr__res_high_po W=1.41 L=6.8
XC3 MID VSS sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35

* R4 C4 section
* The follower's gate, 2.5 to 4 pF with its gain, is most of C4. R4 of 0.62 kohm
* puts the pole near 60 MHz with the largest gate and this 0.2 pF, far enough above the
* bandwidth to keep the phase margin that the larger follower took.
XR4 MID OUT VSS sky130_fd_pr__res_high_po W=1.41 L=6.8 m=3
XC4 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* wire estimates
CWIREIN IN VSS 20f
CWIREMID MID VSS 5f
CWIREOUT OUT VSS 10f

.ends loop_filter

* ring_core as Magic extracts it: flat, devices numbered, wire capacitors, unlabelled nets by position
* ring_core, extracted by Magic
.subckt ring_core VCTRL P1 P2 P3 CKV VRING IPED VDD VSS
X0 FDRAIN VCTRL VRING VRING sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X1 VRING VCTRL FDRAIN VRING sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X2 FDRAIN VCTRL VRING VRING sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X3 a_120_88# VCASG FDRAIN FDRAIN sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X4 VRING VSS a_40_310# VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 a_40_310# VSS VRING VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 a_40_310# PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X7 a_120_88# PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X8 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X9 P2 P1 VRING VRING sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35
X10 IPED a_60_12# VSS sky130_fd_pr__res_xhigh_po_0p35 l=87.5
X13 a_60_12# PBIAS VSS sky130_fd_pr__res_xhigh_po_0p35 l=87.5
X11 VDD VCASG VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X12 BIAS MID VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
Cw0 P1 VSS 1.21e-15
Cw1 VRING VSS 3.4e-15
Cw2 FDRAIN VSS 2.2e-15
Cw3 a_40_310# VSS 0.4e-15
Cw4 a_60_12# VSS 0.3e-15
.ends ring_core

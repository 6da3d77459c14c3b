* sign-off netlist with ring_core and band_bank in the form of Magic's flat extraction
* ring_core, extracted by Magic
.subckt ring_core VCTRL P1 P2 P3 CKV VRING IPED VDD VSS
X0 IPED IPED VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 IPED PBIAS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=175
X2 PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
X3 a_310_12# PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 m=4
X4 VRING VSS a_310_12# VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5 m=4
X5 VFEED PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 m=200
X6 VFEED VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
X7 VFEED VCASG a_122_40# a_122_40# sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3 m=400
X8 a_122_40# VCTRL VRING VRING sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3 m=400
X9 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X10 VDD VCASG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
X11 VCASG VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
X12 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15 m=8
X13 P2 P1 VRING VRING sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35 m=8
X14 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15 m=8
X15 P3 P2 VRING VRING sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35 m=8
X16 P1 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15 m=8
X17 P1 P3 VRING VRING sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35 m=8
X18 P3 a_402_77# sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X19 a_402_77# a_415_90# VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
X20 a_415_90# a_402_77# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X21 a_415_90# a_402_77# VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X22 CKV a_415_90# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X23 CKV a_415_90# VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 P1 VSS 4.1e-15
Cw1 P2 VFEED 0.31e-15
Cw2 a_415_90# PBIAS 0.22e-15
Cw3 P3 VRING 1.7e-15
Cw4 VFEED VSS 2.9e-15
Cw5 CKV a_122_40# 0.12e-15
Cw6 P1 P2 0.4e-15
Cw7 a_310_12# VCASG 0.05e-15
.ends ring_core
* band_bank, extracted by Magic
.subckt band_bank P1 P2 P3 BAND0 VSS
X0 P1 a_20_20# sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 a_20_20# BAND0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
Cw0 P1 a_20_20# 0.2e-15
Cw1 P2 VSS 0.3e-15
.ends band_bank
.subckt vco VCTRL BAND0 IPED CKV VDD VSS
XRING VCTRL P1 P2 P3 CKV VRING IPED VDD VSS ring_core
XBANK P1 P2 P3 BAND0 VSS band_bank
.ends vco
.subckt pll_core REF N4 N3 N2 N1 N0 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OFFSET_EN
+ OFFSET_SCALE1 OFFSET_SCALE0 BIAS_EN BAND0 DIV VCTRL CKV VDD VSS
x_vco VCTRL BAND0 IPED CKV VDD VSS vco
x_mmd CKV N4 N3 N2 N1 N0 DIV VDD VSS mmd
Rped IPED VSS 100k
.ends

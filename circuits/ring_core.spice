* ring_core: follower-fed three-stage ring with AC-coupled output buffer
.subckt ring_core VCTRL P1 P2 P3 CKV VRING VDD VSS

* supply follower, body on VRING in its own p-well
XFOLLOW VDD VCTRL VRING VRING sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 m=240 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1200 um holds VRING at 1.06 V at slow, window top
XBLEED VDD VRING VSS sky130_fd_pr__res_high_po W=1 L=10 $ about 3.5 kohm, see note below
XDECAP VRING VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF against ring current ripple

* The follower conducts only once VCTRL is a threshold above VRING, so below
* about 1.3 V the bleed resistor alone feeds the ring and sets each band's
* floor. It also takes part of the ring current, which lowers Kvco.

* ring
XN1 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT for speed near 1 V, m=8 for noise
XP1 P2 P1 VRING VRING sky130_fd_pr__pfet_01v8 L=0.15 W=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the pull-down width
XN2 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
XP2 P3 P2 VRING VRING sky130_fd_pr__pfet_01v8 L=0.15 W=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
XN3 P1 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
XP3 P1 P3 VRING VRING sky130_fd_pr__pfet_01v8 L=0.15 W=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1

* output buffer
XCOUPLE P3 BIAS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9 fF, twice the buffer gate
XFEEDBACK BIAS MID VSS sky130_fd_pr__res_xhigh_po W=0.35 L=20 $ 150 kohm, high-pass corner near 70 MHz
XNB MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased at its trip point
XPB MID BIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-biased at its trip point
XNO CKV MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives mmd and div2 inputs
XPO CKV MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives mmd and div2 inputs

* wire estimates
CWIRE1 P1 VSS 3f
CWIRE2 P2 VSS 3f
CWIRE3 P3 VSS 3f
CWIREM MID VSS 2f
CWIREB BIAS VSS 1f
.ends ring_core

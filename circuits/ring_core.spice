* ring_core: follower-fed three-stage ring with pedestal, drain limit and AC-coupled output buffer
.subckt ring_core VCTRL P1 P2 P3 CKV VRING IPED VDD VSS
* sizes, junction areas and perimeters (per finger) as drawn in layout/ring_core.tcl

* pedestal and limit bias from IPED, gate filtered against VDD
XPREF IPED IPED VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 m=4 ad=0.29 as=0.435 pd=2.29 ps=3.435 $ reference diode for the 20 uA drawn from IPED
* about 1 Mohm in five 35 um segments, with XCFILT a pole near 30 kHz
XRFILT IPED FILTER1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XRFILT2 FILTER1 FILTER2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XRFILT3 FILTER2 FILTER3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XRFILT4 FILTER3 FILTER4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XRFILT5 FILTER4 PBIAS VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
XCFILT PBIAS VDD sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=3 $ 5 pF to VDD, so the gates follow supply ripple

* power-up bypass
* The supply ramp carries PBIAS up to VDD through XCFILT and leaves VCASG at ground. Until the
* precharge lifts VCTRL, START shorts the bias filter and STARTB holds VCASG at VDD, so both
* gates sit at their settled values before band search starts. IPED alone then discharges
* PBIAS's 10 pF, which at 20 uA takes about 0.6 us after bias_gen starts.
XSTARTP START VCTRL VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so START trips near 0.5 V and draws little inside the window
XSTARTN START VCTRL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARTBP STARTB START VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARTBN STARTB START VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBYPASS IPED START PBIAS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS, which passes PBIAS's 0.4 to 0.6 V where a PMOS stalled near 1.2 V
XCASGUP VCASG STARTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.1 us into VCASG's 50 pF; off with VSG at zero

* pedestal, about 30 uA below the window
XPED PSRC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 m=6 ad=0.29 as=0.348 pd=2.29 ps=2.748 $ 1.5 x IPED, about a tenth of the ring current at 0.8 GHz
* The cascode's gate is on VSS: it saturates below the window, where the pedestal alone
* runs the ring, and is a plain switch once the follower takes over.
XPCAS VRING VSS PSRC VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 m=6 ad=0.29 as=0.348 pd=2.29 ps=2.748 $ keeps VRING's swing off the pedestal

* follower drain supply: current limit, decoupled node, cascode
XLIMIT VFEED PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 m=32 ad=2.9 as=3.19 pd=20.29 ps=22.319 $ 1.6 mA: a larger limit ran band 0 with VCTRL at VDD faster than the mmd divides at slow without pll_core's load on CKV, and with that load this one does not hold it either; at fast the ring reaches it from VCTRL of about 1.55 V, below the window's top
XCFEED VFEED VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=3 $ 5 pF, the limit's node; the cascode keeps its ripple off the follower
XRCASG VDD VCASG VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 $ about 200 kohm, with 50 pF a pole near 16 kHz
XCCASG VCASG VSS sky130_fd_pr__cap_mim_m3_1 W=28.5 L=28.5 m=15 $ with XCCASG2, 50 pF against the cascode's 1.2 pF gate-drain coupling
XCCASG2 VCASG VSS sky130_fd_pr__cap_mim_m3_1 W=28.5 L=28.5 m=15 $ beside XCCASG
* The cascode holds the follower's drain at its filtered gate less one VGS, so supply ripple
* never reaches the follower's gate-drain capacitance and from there VCTRL.
XCASC VFEED VCASG FDRAIN FDRAIN sky130_fd_pr__nfet_01v8_lvt L=0.3 W=50 m=64 ad=7.395 as=7.54 pd=51.2958 ps=52.3016 $ isolated p-well on its source; 0.3 um for its gain and its low VGS
XCDRAIN FDRAIN VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=27 $ 45 pF against the cascode's drain-source coupling at 10 to 50 MHz, about 0.7 pF in its drawn fingers


* supply follower, body on VRING in its own p-well
XFOLLOW FDRAIN VCTRL VRING VRING sky130_fd_pr__nfet_01v8_lvt L=0.3 W=50 m=64 ad=7.395 as=7.54 pd=51.2958 ps=52.3016 $ 3200 um, scaled with the ring's current; 0.3 um gives the lowest VGS from 0.15 to 0.5 um
XDECAP VRING VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF against the ring's current pulses

* ring
* Each device is eight fingers in a row that share their diffusions. The output takes the four
* inner strips, so a finger carries half a drain, and the supply takes the other five.
XN1 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.6 m=8 ad=0.264 as=0.322 pd=1.93 ps=2.45 $ minimum length and 1.6 um fingers, so the devices outweigh the drawn wiring and the bank's fixed load at slow while the limit still bounds the rail
XP1 P2 P1 VRING VRING sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.2 m=8 ad=0.464 as=0.58 pd=3.49 ps=4.36 $ LVT at its shortest bin, runs at ss -40 C
XN2 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.6 m=8 ad=0.264 as=0.322 pd=1.93 ps=2.45 $ as stage 1
XP2 P3 P2 VRING VRING sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.2 m=8 ad=0.464 as=0.58 pd=3.49 ps=4.36 $ as stage 1
XN3 P1 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.6 m=8 ad=0.264 as=0.322 pd=1.93 ps=2.45 $ as stage 1
XP3 P1 P3 VRING VRING sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.2 m=8 ad=0.464 as=0.58 pd=3.49 ps=4.36 $ as stage 1

* output buffer
XCOUPLE P3 BIAS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 8 fF, twice the buffer gate
XFEEDBACK BIAS MID VSS sky130_fd_pr__res_xhigh_po_0p35 L=20 $ 150 kohm, high-pass corner near 70 MHz
XNB MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased at its trip point
XPB MID BIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-biased at its trip point
XNO CKV MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives mmd and div2 inputs
XPO CKV MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives mmd and div2 inputs

.ends ring_core

* sign-off netlist with one drawn cell extracted and one schematic
* ring_core, extracted by Magic
.subckt ring_core VCTRL P1 P2 P3 CKV VRING IPED VDD VSS
X0 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
Cw0 P1 VSS 1.2e-15
.ends ring_core
* band_bank: binary MIM units switched to VSS at each ring node
.subckt band_bank P1 P2 P3 BAND3 BAND2 BAND1 BAND0 VSS
XS10 S10 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends band_bank

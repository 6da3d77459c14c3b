* band_bank: one binary-weighted MIM a group, switched to VSS at each ring node
.subckt band_bank P1 P2 P3 BAND3 BAND2 BAND1 BAND0 VSS

* node P1
XC10 P1 S10 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1 $ about 9.5 fF, the least size that the MIM generator draws
XC11 P1 S11 sky130_fd_pr__cap_mim_m3_1 W=2 L=4 m=1 $ one plate a group, so the floating bottom plate has the least edge
XC12 P1 S12 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC13 P1 S13 sky130_fd_pr__cap_mim_m3_1 W=4 L=8 m=1 $ 7.2 units with the edge term, still more than the other three groups together (6.6)
XS10 S10 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, because the off drain loads the ring in band 0
XS11 S11 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 45 ps, which only softens the larger steps
XS12 S12 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 45 ps
XS13 S13 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 45 ps

* node P2
XC20 P2 S20 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
XC21 P2 S21 sky130_fd_pr__cap_mim_m3_1 W=2 L=4 m=1
XC22 P2 S22 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC23 P2 S23 sky130_fd_pr__cap_mim_m3_1 W=4 L=8 m=1
XS20 S20 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS21 S21 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS22 S22 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS23 S23 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* node P3
XC30 P3 S30 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
XC31 P3 S31 sky130_fd_pr__cap_mim_m3_1 W=2 L=4 m=1
XC32 P3 S32 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC33 P3 S33 sky130_fd_pr__cap_mim_m3_1 W=4 L=8 m=1
XS30 S30 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS31 S31 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS32 S32 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS33 S33 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends band_bank

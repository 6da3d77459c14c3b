* Clock buffer between div2 and the duty corrector

.subckt clock_buffer CK2 CKB CKBN VDD VSS

* input stage
XMN_IN in_n CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the TSPC output
XMP_IN in_n CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2:1 for mobility

* true branch inverter
XMN_T1 true1 in_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ trimmed against the pass gate for skew
XMP_T1 true1 in_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same as the input stage

* complement branch pass gate
XMN_C1 in_n VDD comp1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on-resistance near the inverter's
XMP_C1 in_n VSS comp1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ carries the rising edge

* first edge-alignment pair
XMN_X1 true1 comp1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pair pulls the edges together
XMP_X1 true1 comp1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak
XMN_X2 comp1 true1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
XMP_X2 comp1 true1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak

* second taper stage
XMN_T2 true2 true1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ fanout near 3
XMP_T2 true2 true1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ fanout near 3
XMN_C2 comp2 comp1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ matches the true side
XMP_C2 comp2 comp1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ matches the true side

* second edge-alignment pair
XMN_X3 true2 comp2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
XMP_X3 true2 comp2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak
XMN_X4 comp2 true2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
XMP_X4 comp2 true2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak

* output stage
XMN_T3 CKB true2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ drives the trim driver input pair
XMP_T3 CKB true2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ drives the trim driver input pair
XMN_C3 CKBN comp2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matches CKB
XMP_C3 CKBN comp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches CKB

* wire estimates
Cwire_true1 true1 VSS 1f
Cwire_comp1 comp1 VSS 1f
Cwire_true2 true2 VSS 2f
Cwire_comp2 comp2 VSS 2f
Cwire_ckb CKB VSS 5f
Cwire_ckbn CKBN VSS 5f

.ends clock_buffer

* div2: TSPC divide-by-two from CKV

.subckt div2 CKV CK2 VDD VSS

* toggle flip-flop, output fed back as its own data
XMP1 s1 q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series with the clock
XMP2 x CKV s1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series with the clock
XMN1 x q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single device
XMP3 y CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ precharge within half a period
XMN2 y x s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast evaluate keeps the output dip short
XMN3 s2 CKV VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast evaluate keeps the output dip short
XMP4 q y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output rise into the driver and feedback
XMN4 q y s3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak against the precharge glitch
XMN5 s3 CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak against the precharge glitch

* output driver
XMO1 CK2 q VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ clock_buffer input stage plus wire
XMO2 CK2 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clock_buffer input stage plus wire

* wire estimates
Cq q VSS 1.5f
Cck2 CK2 VSS 3f

.ends div2

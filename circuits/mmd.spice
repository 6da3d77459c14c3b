* mmd: extended-range 2/3 chain, 8 to 31, with N retiming

.subckt mmd CKV N4 N3 N2 N1 N0 DIV VDD VSS

* input buffer
XMI1 ckn CKV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ light load on the ring buffer
XMI2 ckn CKV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the ring buffer
XMI3 cki ckn VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ fanout near 3 into the first cell
XMI4 cki ckn VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ fanout near 3 into the first cell

* cell chain
Xcell0 cki mod1 n0r clk1 mod0 VDD VSS mmd_cell_tspc
Xcell1 clk1 mod2 n1r clk2 mod1 VDD VSS mmd_cell_tspc
Xcell2 clk2 modin2 n2r VSS clk3 mod2 VDD VSS mmd_cell
Xcell3 clk3 VDD p3 hold clk4 mod3 VDD VSS mmd_cell

* extended-range OR
* Cell 2 takes the registered hold rather than the retimed N4, so a change of mode waits
* for the next rising edge of DIV.
Xrange mod3 hold VSS VSS VDD VDD modin2 sky130_fd_sc_hd__or2_1

* DIV drivers
Xdiv_int mod2 VSS VSS VDD VDD div_int sky130_fd_sc_hd__clkbuf_2
Xdiv_inv div_int VSS VSS VDD VDD div_n sky130_fd_sc_hd__clkinv_2
Xdiv_out div_int VSS VSS VDD VDD DIV sky130_fd_sc_hd__buf_4

* N retiming on the falling edge of DIV
Xretime4 div_n N4 VSS VSS VDD VDD n4r sky130_fd_sc_hd__dfxtp_1
Xretime3 div_n N3 VSS VSS VDD VDD n3r sky130_fd_sc_hd__dfxtp_1
Xretime2 div_n N2 VSS VSS VDD VDD n2r sky130_fd_sc_hd__dfxtp_1
Xretime1 div_n N1 VSS VSS VDD VDD n1r sky130_fd_sc_hd__dfxtp_1
Xretime0 div_n N0 VSS VSS VDD VDD n0r sky130_fd_sc_hd__dfxtp_1

* fourth-cell controls, registered again on the rising edge of DIV
* The fourth cell's clock edge can coincide with the falling edge of DIV that changes the
* retimed N, so its bit and its hold wait half a DIV period.
Xhold_reg div_int n4r VSS VSS VDD VDD n4d hold sky130_fd_sc_hd__dfxbp_1
Xp3_reg div_int n3r VSS VSS VDD VDD p3 sky130_fd_sc_hd__dfxtp_1

* wire estimates
Cckn ckn VSS 2f
Ccki cki VSS 4f
Cclk1 clk1 VSS 4f
Cclk2 clk2 VSS 4f
Cclk3 clk3 VSS 3f
Cmod2 mod2 VSS 4f
Cdiv_int div_int VSS 6f
Cdiv_n div_n VSS 8f
Cn0_retimed n0r VSS 3f
Cn1_retimed n1r VSS 3f

.ends mmd

* pfd: tri-state phase-frequency detector

.subckt pfd REF DIV UP UPB DN DNB VDD VSS

* edge flip-flops, data tied high
XFFUP REF VDD RESETB VSS VSS VDD VDD QUP QUPB sky130_fd_sc_hd__dfrbp_1
XFFDN DIV VDD RESETB VSS VSS VDD VDD QDN QDNB sky130_fd_sc_hd__dfrbp_1

* output drivers
* Each output is an inverter on the opposite flip-flop output, so true and
* complement pass one gate each and stay within about 50 ps of each other.
XDRVUP QUPB VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_2
XDRVUPB QUP VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_2
XDRVDN QDNB VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_2
XDRVDNB QDN VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_2

* reset once both outputs are high
* The gate is fed from the buffered outputs and followed by a delay cell, so
* UP and DN overlap long enough for both pump switches to turn fully on.
XRESET UP DN VSS VSS VDD VDD RESETN sky130_fd_sc_hd__nand2_1
XDELAY RESETN VSS VSS VDD VDD RESETB sky130_fd_sc_hd__clkdlybuf4s15_1

* complement load matching the reset gate
XLOADB UPB DNB VSS VSS VDD VDD LOADN sky130_fd_sc_hd__nand2_1

* wire estimates
CWIREUP UP VSS 3f
CWIREUPB UPB VSS 3f
CWIREDN DN VSS 3f
CWIREDNB DNB VSS 3f
CWIRERESET RESETB VSS 4f

.ends pfd

* vco: ring core with its band bank
.subckt vco VCTRL BAND3 BAND2 BAND1 BAND0 IPED CKV VDD VSS
XRING VCTRL P1 P2 P3 CKV VRING IPED VDD VSS ring_core
XBANK P1 P2 P3 BAND3 BAND2 BAND1 BAND0 VSS band_bank
.ends vco

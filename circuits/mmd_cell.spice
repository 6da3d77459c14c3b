* mmd_cell: 2/3 cell in kit standard cells, with a hold to the start state

.subckt mmd_cell CK MODIN P HOLD OUT MODOUT VDD VSS

* next-state logic
Xcount_next MODOUT P OUT HOLD VSS VSS VDD VDD count_d sky130_fd_sc_hd__a211oi_1
Xmodulus_next MODIN OUT HOLD VSS VSS VDD VDD modulus_d sky130_fd_sc_hd__a21o_1

* state
Xcount CK count_d VSS VSS VDD VDD OUT sky130_fd_sc_hd__dfxtp_1
Xmodulus CK modulus_d VSS VSS VDD VDD MODOUT sky130_fd_sc_hd__dfxtp_1

* wire estimates
Ccount_d count_d VSS 1f
Cmodulus_d modulus_d VSS 1f
Cout OUT VSS 2f
Cmodout MODOUT VSS 2f

.ends mmd_cell

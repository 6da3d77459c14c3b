* Duty comparator, StrongARM latch with a held output

.subckt duty_comparator AVG AVGN CMP_CLK DUTY_HI VDD VSS

* input pair and clocked tail
XMTAIL tail CMP_CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail switch, well below the long pair's resistance
XMIN_P drain_p AVG tail VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 48 um2 for 0.69 mV of pair offset at 1 sigma, 1% of duty is 18 mV
XMIN_N drain_n AVGN tail VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matches MIN_P

* cross-coupled latch
XMLN_P latch_p latch_n drain_p VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2, its offset is divided by the input pair's gain
XMLN_N latch_n latch_p drain_n VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches MLN_P
XMLP_P latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2 for matching
XMLP_N latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches MLP_P

* reset while CMP_CLK is low
XMRST1 latch_p CMP_CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ resets well inside half a clock
XMRST2 latch_n CMP_CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ resets well inside half a clock
XMRST3 drain_p CMP_CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clears the inner nodes against memory
XMRST4 drain_n CMP_CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clears the inner nodes against memory

* isolate the latch from the hold state
Xset latch_p VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1  $ a NAND load here depends on the held state and gave 3 mV of hysteresis
Xreset latch_n VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1

* hold latch, set when AVG is the higher
Xhold_set set held VSS VSS VDD VDD held_n sky130_fd_sc_hd__nor2_1
Xhold_reset reset held_n VSS VSS VDD VDD held sky130_fd_sc_hd__nor2_1
Xout held_n VSS VSS VDD VDD DUTY_HI sky130_fd_sc_hd__inv_1
Xout_dummy held VSS VSS VDD VDD unused sky130_fd_sc_hd__inv_1

* wire estimates
Cwire_latch_p latch_p VSS 1f
Cwire_latch_n latch_n VSS 1f

.ends duty_comparator

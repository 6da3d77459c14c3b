* Fine stage base resistors at the sizes that the kit cannot draw
.subckt short_base trim_pa trim_na trim_a VSS
XRUA_trim trim_pa trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=0.05  $ base pull-up
XRDA_trim trim_na trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=0.05  $ base pull-down
XRUA0_trim trim_pa trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=24.6  $ unit leg
.ends short_base

# synth_control on sky130hd through the stock flow

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = synth_control
export DESIGN_NICKNAME = synth_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/logic/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# The SDC's periods are variables, so abc gets DIV's period here.
export ABC_CLOCK_PERIOD_IN_PS = 6667

# Adders as Kogge-Stone modules of their own, which abc keeps, because flattened it folds
# them into ripple carries that the slow corner cannot afford at DIV's rate
export ADDER_MAP_FILE =
export SYNTH_WRAPPED_OPERATORS = 1
export SYNTH_WRAPPED_ADDERS = KOGGE_STONE
export OPENROAD_HIERARCHICAL = 1

# Timing corners: the slowest and fastest Liberty the kit has near ours
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40

# The side pins are on met3. With the default margin of 1 um the last met4 strap reached the
# core's right edge, and its via stack came within 0.5 um of n[2] and band[2]. Two of the four
# violations that took detailed routing into passes on stubborn tiles were spacing errors there.
# A margin of 4 um keeps every strap clear of the pins.
export CORE_MARGIN = 4

# Cells are padded by a site on each side in both placements, so that neighbouring cells' pin
# access does not crowd met1, where most of detailed routing's violations were.
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after global routing is skipped. On an earlier modulator it took the slow
# corner from -0.95 ns after the clock tree to -1.35 ns, and its pin access and repair took
# 13 CPU-minutes. Repair after the clock tree keeps its last gasp.
export SKIP_INCREMENTAL_REPAIR = 1

export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Pin access runs once, in global routing, and detailed routing takes its access points from
# the database. Antenna repair is skipped in both steps, because a diode it inserts would have
# no access points, and a repair after detailed routing reruns pin access and routing. No row
# reads antennas, and the bench prints what check_antennas finds.
export VIA_IN_PIN_MIN_LAYER = li1
export VIA_IN_PIN_MAX_LAYER = met1
export DETAILED_ROUTE_ARGS = -no_pin_access -via_in_pin_bottom_layer li1 -via_in_pin_top_layer met1 \
                             -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# The finish step's IR-drop analysis is left out, since no row reads it.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

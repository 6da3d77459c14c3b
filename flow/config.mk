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

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after global routing is skipped, and so is its last gasp. With it the slack
# after global routing read -1.35 ns at slow and its pin access and repair took 13 CPU-minutes;
# without it the routed layout reads -0.88 ns.
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1

# sar_trim through ORFS (sky130hd), run by flow/flow.sh
ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM        = sky130hd

# the gate netlist of make logic, not ORFS's own synthesis: one netlist for the flow and the benches
export SYNTH_NETLIST_FILES = $(ROOT)/build/logic/sar_trim.v
export SDC_FILE            = $(ROOT)/flow/sar_trim.sdc

# the stock flow repairs one corner unless told of both: slow (1.60 V, 100 C) and fast (1.95 V, -40 C)
KIT_LIB         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 1060 um2 of cells in a 50 um square core: 44 % before the tree, hold buffers and taps
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# a 500 ns period and a third of the core used: placement needs no timing or routability passes
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
# two threads: the machine is shared, and the block is small
export NUM_CORES = 2

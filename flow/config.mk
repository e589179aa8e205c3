# Sequencer flow settings

# Design
export DESIGN_NAME = rcb_seq
export PLATFORM = sky130hd
export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/rcb_seq.sv
export SDC_FILE = $(FLOW_DIR)/rcb_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the tree is built, so post_cts.tcl reads the SDC under this name
export SEQ_SDC_FILE = $(FLOW_DIR)/rcb_seq.sdc

# Abc takes the period in ps, and read from the SDC it would be 10 (ps)
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners
# The kit's ss 1.60 V 100 C and ff 1.95 V -40 C, nearest the logic's 1.62 to 1.98 V and -20 to 85 C
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# A fixed 60 um core, about a third filled by some 100 cells, crossed by two straps of the met4
# and met5 power grid (27 um pitch)
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.45

# Timing repair
# The tree's own repair is skipped: post_cts.tcl reads the SDC again with the built tree, so
# that port budgets count from the registers' mean clock arrival, and then repairs
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# Hold margin: the fast Liberty is at 1.95 V, the logic supply reaches 1.98 V
export HOLD_SLACK_MARGIN = 0.1

# Run
# Fixed seed for the detailed router, and two threads beside the CI's ngspice jobs
export OR_SEED = 7
export NUM_CORES = 2

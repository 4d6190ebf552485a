export DESIGN_NAME = gusq_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQFLOW_ROOT)/rtl/gusq_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQFLOW_ROOT)/flow/constraint.sdc

# both corners repaired and reported in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# core at about 30 % use, ring of the top metals around it
export DIE_AREA = 0 0 48 48
export CORE_AREA = 9 9 39 39
export PDN_TCL = $(SEQFLOW_ROOT)/flow/pdn.tcl
export PLACE_DENSITY = 0.6

# hand-sized clock gate and drivers, ports as drawn
export PRE_FLOORPLAN_TCL = $(SEQFLOW_ROOT)/flow/preserve.tcl
export DONT_BUFFER_PORTS = 1

# fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQFLOW_ROOT)/flow/fill.tcl

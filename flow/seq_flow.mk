# OpenROAD-flow-scripts design configuration of the sequencer, run by flow/seq_flow.py

SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SEQ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = mf_seq
export DESIGN_NICKNAME = mf_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/mf_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/mf_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty at every step, so that synthesis and repair see the same footprints
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment route in a third of the time.
export MAKE_TRACKS = $(SEQ_ROOT)/flow/seq_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/seq_fastroute.tcl

# Decap cells among the fillers break the detailed route.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

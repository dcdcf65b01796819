export DESIGN_NAME     = stim_seq
export DESIGN_NICKNAME = stim_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(STIM_ROOT)/rtl/stim_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(STIM_ROOT)/flow/stim_seq.sdc

# repair at both corners the figures are read at
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# the cells' fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, with a lighter layer adjustment
export MAKE_TRACKS   = $(STIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(STIM_ROOT)/flow/fastroute.tcl

# straps closer than the platform grid, whose 75.6 um pitch needs a larger core
export PDN_TCL = $(STIM_ROOT)/flow/pdn.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

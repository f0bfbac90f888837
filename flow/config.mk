export DESIGN_NAME     = tune_ctrl
export DESIGN_NICKNAME = tune_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CAVEL_ROOT)/rtl/tune_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAVEL_ROOT)/flow/constraint.sdc

# slow and fast repaired together, with a little hold margin over the derate
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the stock grid's TopMetal straps need a core about 100 um wide, far more than the cells
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.6

# the stock tracks miss the cells' grid; these pitches route in a third of the time
export MAKE_TRACKS   = $(CAVEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CAVEL_ROOT)/flow/fastroute.tcl

# liberty's fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decaps in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

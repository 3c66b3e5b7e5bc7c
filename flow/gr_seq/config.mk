# ----------------------------------------------------------------------
# config.mk  Stock-flow settings of the challenge logic
# ----------------------------------------------------------------------
GR_ROOT    := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = gr_seq
export DESIGN_NICKNAME    = gr_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(GR_ROOT)/rtl/gr_seq.sv
export SDC_FILE           = $(GR_ROOT)/flow/gr_seq/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock sed pulls the period out of the SDC in ns and hands it to
# ABC as ps, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
# A low utilisation leaves room for the taps and hold buffers of a block
# of about a hundred cells, and the density spreads it to route cleanly.
# The margins keep 0.1 ns of the flow's own slack for sign-off's corners.
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

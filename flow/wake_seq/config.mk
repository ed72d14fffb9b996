# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for the wake-up sequencer
# ----------------------------------------------------------------------------
DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = wake_seq
export DESIGN_NICKNAME    = wake_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../../rtl/wake_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform's PDN needs a core wider than about 55 um for its TopMetal1
# straps, so the core is sized by a low utilization.
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.60

# Fill cells only. The platform's list adds decap cells, whose gate leakage
# would dominate the sequencer's power-down current.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The CLK pin's net is set dont_touch right after synthesis, so no step can
# put a buffer ahead of the power-down gate. Port buffering and CTS skip it
# already, as a clock input and a net with one sink.
export POST_SYNTH_TCL = $(DESIGN_DIR)/keep_clk.tcl

# Clock tree within the Liberty fanout limit of 8. The tree gets no dummy
# load, because the final report's GUI images stop on its unconnected output
# and leave the flow hanging.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -dont_use_dummy_load

# routing grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

export NUM_CORES = 1

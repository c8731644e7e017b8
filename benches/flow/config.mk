# Logic layout on ASAP7

# Design
export DESIGN_NAME = jujube_strobe
export DESIGN_NICKNAME = jujube_strobe
export PLATFORM = asap7
export VERILOG_FILES = $(sort $(wildcard $(JUJUBE_ROOT)/rtl/*.sv))
export SDC_FILE = $(JUJUBE_SDC)
export SYNTH_HDL_FRONTEND = slang

# Corners
# Synthesis maps at the slow corner. Placement, the tree and routing repair both corners.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# Timing repair
# The margins are in ps, as the Liberty is. The hold margin covers the difference between the flow's
# estimate with both corners loaded and the routed, extracted timing of each corner alone.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# Repair the worst 5% of violating endpoints in each pass and skip the last gasp, as the stock flow
# advises for run time. The worst path is always repaired.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1

# Setup repair is off while the filter path cannot close, so the flow does not spend its time and
# area on it. Turn it back on once the filter is pipelined.
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL = $(JUJUBE_ROOT)/benches/flow/hold_repair.tcl

# Placement
# Timing-driven placement is off with setup repair, because the paths it would favour cannot close.
export GPL_TIMING_DRIVEN = 0

# Reports
# The bench times each corner on its own, so the flow's metrics are skipped. The final area is
# still printed for the bench.
export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(JUJUBE_ROOT)/benches/flow/design_area.tcl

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

# Repair every violating endpoint, because the worst 5% left the configuration read (cfg_addr to
# cfg_rdata) short at the slow corner. Skip the last gasp, as the stock flow advises for run time.
export TNS_END_PERCENT = 100
export SKIP_LAST_GASP = 1

# Keep the adders' carry nets out of repair, which otherwise stops in hold repair with ODB-1200
export PRE_CTS_TCL = $(JUJUBE_ROOT)/benches/flow/adder_carry.tcl

# Ties
# Share one tie cell of each kind, since a tie cell at every reset flop's unused set pin added about
# 400 cells for the router
export SKIP_REPAIR_TIE_FANOUT = 1

# Placement
# The repair after the tree and after global routing closes setup without timing-driven placement,
# which took a minute longer.
export GPL_TIMING_DRIVEN = 0

# Leave a free site beside every cell, which shortens pin access and the router's first pass
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing
# The detailed router reuses the pin access of global routing. A pin left without access would stop it.
export FASTROUTE_TCL = $(JUJUBE_ROOT)/benches/flow/fastroute.tcl
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

# Reports
# The bench times each corner on its own, so the flow's metrics are skipped. The final area is
# still printed for the bench.
export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(JUJUBE_ROOT)/benches/flow/design_area.tcl

# Skip the final report's IR drop analysis, which the bench does not read
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

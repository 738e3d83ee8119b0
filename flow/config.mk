# sqc_logic through the stock OpenROAD flow (ORFS, $FLOW_HOME), platform sky130hd.
# flow/run.sh hands this file to ORFS's Makefile as DESIGN_CONFIG, with WORK_HOME under
# build/flow/ and NUM_CORES=2; nothing is written to $FLOW_HOME.
SQC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sqc_logic
export DESIGN_NICKNAME = sqc_logic
export PLATFORM        = sky130hd

# ORFS's own Yosys front end reads the SystemVerilog (packages, enums, functions) through
# read_slang, built into Yosys: no netlist is written ahead of the flow.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(SQC_ROOT)/rtl/*.sv))
export SDC_FILE      = $(SQC_ROOT)/flow/sqc_logic.sdc

# Timing at both ends of the kit's range; synthesis maps on the platform's tt view.
# slow: ss, 100 C, 1.60 V, the slowest hd view; the specification's 125 C has no view,
#       and 1.60 V lies 0.11 V under its lowest supply (1.71 V).
# fast: ff, -40 C, 1.95 V, the fastest hd view (hold), 0.06 V over its highest (1.89 V).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 1,800 cells, each with three sites of space either side in global and detailed
# placement, in a square core at 30 % (placement density 55 % with the space): room for hold
# buffers and the trees, and pins the router reaches without crowding. The space cut the
# detailed router's first-pass violations from about 780 to 400 and its pin access (run twice,
# in global and in detailed routing) from about 2 minutes to 1.2 (design note: flow, run time);
# it also keeps each tie cell (conb_1) a site or more from its neighbours, as npc.2 needs
# (closing: tool traps between a stock flow and sign-off, sky130hd).
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 3

# Global routing keeps half of met1 and a third of met2 free for the cells' pin access
# (the platform keeps a fifth of every layer): fewer shorts on met1 to mend in detailed routing.
export FASTROUTE_TCL = $(SQC_ROOT)/flow/fastroute.tcl

# After global routing's own antenna repair, a second with 30 % margin (flow/antenna.tcl): a
# violation found after detailed routing adds a diode and reroutes, pin access included.
export POST_GLOBAL_ROUTE_TCL = $(SQC_ROOT)/flow/antenna.tcl

# Repair to these margins at every corner (ns); the SDC adds 5 % derates and uncertainty.
# The SDC's port delays count from the clocks' ideal edges and nothing in it depends on the
# built tree, so the stock repair after clock tree synthesis reads the same constraints as the
# final report: no SKIP_CTS_REPAIR_TIMING, no second SDC in POST_CTS_TCL. No clock is
# generated, so no divided clock takes the slow corner's latency at the fast one.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Fixed seed for the detailed router (placement is deterministic).
export OR_SEED = 42

# ABC maps for the fastest clock (the tap, 3.368 ns), adders too: with the platform's adder map
# (full and half adder cells in ripple) the tap's counter missed by 0.04 ns at the slow corner,
# and the router's pin access took 3.4 minutes instead of 2.1, twice a run (design note: flow,
# the tap's counter on the platform's adder cells).
export ABC_CLOCK_PERIOD_IN_PS = 3368
export ADDER_MAP_FILE :=

# After the final report: slack at each corner on its own, cells and area of the routed
# block (reports/.../6_sqc_corners.rpt, read by benches/flow.py).
export POST_FINAL_REPORT_TCL = $(SQC_ROOT)/flow/corners.tcl


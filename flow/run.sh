#!/usr/bin/env bash
# flow/run.sh: the calibration logic (rtl/, top sqc_logic) through the kit's stock
# OpenROAD-flow-scripts, platform sky130hd: synthesis (ORFS's Yosys, read_slang), floorplan,
# placement, clock trees, routing, the final report and KLayout's DRC of the final GDS.
# Every file it makes lies under build/flow/ (WORK_HOME; make runs there), none under
# $FLOW_HOME or a tracked path. Usage: flow/run.sh (make flow); 7-10 minutes on two cores.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
# ORFS's flow folder (FLOW_HOME; on this machine /opt/orfs/flow) and the kit.
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
WORK=$ROOT/build/flow

# CI runs the flow beside the simulations: two cores.
NUM_CORES=2

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not on PATH" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "flow/run.sh: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

rm -rf "$WORK"
mkdir -p "$WORK"
touch "$WORK/.start"

# OpenROAD's final pictures need Qt without a display; its run-time folder stays in build/.
export QT_QPA_PLATFORM=offscreen
export XDG_RUNTIME_DIR=$WORK/xdg
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

cd "$WORK"
status=0
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$WORK" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" NUM_CORES=$NUM_CORES finish drc \
  >"$WORK/flow.log" 2>&1 || status=$?

# The kit and the flow stay as installed.
written=$(find "$FLOW_HOME" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" -newer "$WORK/.start" \
  -print 2>/dev/null | head -5)
if [ -n "$written" ]; then
  echo "flow/run.sh: the flow wrote under \$FLOW_HOME or the kit:" >&2
  echo "$written" >&2
  status=1
fi
if [ $status -ne 0 ]; then
  tail -30 "$WORK/flow.log" >&2
  echo "flow/run.sh: failed (exit $status); log: build/flow/flow.log" >&2
  exit $status
fi
echo "flow/run.sh: done; results, reports and logs under build/flow/{results,reports,logs}/sky130hd/sqc_logic/base"

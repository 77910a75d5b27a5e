#!/usr/bin/env bash
# The logic ugari_ctrl (rtl/*.sv, not rtl/tb) through the kit's stock OpenROAD flow scripts
# on sky130hd: $FLOW_HOME's Makefile with DESIGN_CONFIG = flow/config.mk and WORK_HOME =
# build/flow, so that every output (logs, objects, reports, results) stays under build/flow
# and nothing is written into $FLOW_HOME. Synthesis, floorplan, placement, clock tree, routing
# and the final report (RCX), then flow/final_figures.tcl's report
# build/flow/reports/sky130hd/ugari_ctrl/base/ugari_figures.rpt, which the bench `flow`
# (python3 -m ugari_meas.flow) reads. Run by `make flow`; a fresh run each time (the old
# build/flow is removed first), so no stage is reused from an older tree.
# NUM_CORES (default 2): OpenROAD's threads; its CPU cost is about that of one thread, its wall
# time about half of it in detailed routing (docs/flow.md).
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD flow scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "flow: error: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: error: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

export UGARI_ROOT="$ROOT"
export TMPDIR=/tmp                       # Yosys's abc writes its scratch files there
WORK="$ROOT/build/flow"
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
# The stock flow's steps run one after the other: the caller's make flags (a parallel make's
# jobserver in MAKEFLAGS) are dropped, for under `make -j2` the stock Makefile started a step
# before the one whose output it needs (failure note 234).
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish > "$WORK/flow.log" 2>&1 || {
    echo "flow: error: the OpenROAD flow failed (build/flow/flow.log):" >&2
    tail -30 "$WORK/flow.log" >&2
    exit 1
  }
FIG="$WORK/reports/sky130hd/ugari_ctrl/base/ugari_figures.rpt"
[ -s "$FIG" ] || { echo "flow: error: no $FIG" >&2; exit 1; }
echo "flow: done: $FIG"

#!/usr/bin/env bash
# ebsc_ctrl through the kit's stock OpenROAD-flow-scripts flow ($FLOW_HOME) on IHP SG13G2, then its figures.
#
# Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (synth floorplan place cts route finish) with
# WORK_HOME=build/flow and the working folder build/flow, so that every output (logs, reports, results, objects,
# the extractor's scratch file) stays under build/flow and nothing is written into $FLOW_HOME or the source tree.
# The flow's own `make lvs` fails as installed and is not run. Two threads (NUM_CORES=2, FLOW_CORES overrides).
# Then flow/flow_report.py reads the flow's reports and prints route_violations, antenna_violations,
# setup_slack_ns, hold_slack_ns (each the worst over the slow and fast corners) and derate_pct; it exits
# non-zero if a report or a section is missing. A failed flow stops here with the flow's exit code, and so
# does a report that can't be copied beside the bench's output ($SIGNOFF_DIR, under signoff).
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$ROOT/build/flow"
: "${FLOW_HOME:?flow/run.sh: FLOW_HOME is not set (the flow folder of OpenROAD-flow-scripts)}"
command -v openroad >/dev/null || { echo "flow/run.sh: openroad is not on PATH" >&2; exit 1; }
command -v yosys >/dev/null || { echo "flow/run.sh: yosys is not on PATH" >&2; exit 1; }
PY="$(command -v python3)"

rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
export TMPDIR=/tmp          # yosys-abc hangs under a long TMPDIR
start=$(date +%s)
set +e
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES="${FLOW_CORES:-2}" >"$WORK/flow.log" 2>&1 </dev/null
rc=$?
set -e
end=$(date +%s)
echo "flow/run.sh: flow exit $rc after $(( (end - start) / 60 )) min $(( (end - start) % 60 )) s" >&2
if [ "$rc" -ne 0 ]; then
  tail -n 30 "$WORK/flow.log" >&2
  exit "$rc"
fi
# The reports that flow/flow_report.py reads, beside the bench's own output when run under signoff; a report
# that can't be copied stops the run.
if [ -n "${SIGNOFF_DIR:-}" ]; then
  sub=ihp-sg13g2/ebsc_ctrl/base
  mkdir -p "$SIGNOFF_DIR" && \
  cp "$WORK/logs/$sub/5_2_route.json" "$WORK/logs/$sub/6_report.json" "$WORK/reports/$sub/5_route_drc.rpt" \
     "$WORK/reports/$sub/6_corners.rpt" "$WORK/results/$sub/6_1_fill.sdc" "$WORK/flow.log" "$SIGNOFF_DIR/" || {
    echo "flow/run.sh: the flow's reports could not be copied into $SIGNOFF_DIR" >&2; exit 1; }
fi
exec "$PY" "$ROOT/flow/flow_report.py" "$WORK" --minutes "$(( (end - start + 30) / 60 ))"

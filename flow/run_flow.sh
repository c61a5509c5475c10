#!/bin/sh
# run_flow.sh: cw_ctrl through OpenROAD-flow-scripts (sky130hd), from RTL to a
# routed, filled layout, in build/flow/ (never in the source tree).  Prints:
#   setup_slack_ns = N   worst setup slack over the slow and fast corners
#   hold_slack_ns = N    worst hold slack over both corners
#   violations = N       detailed-routing DRC plus antenna violations
# from the flow's final reports (extracted parasitics, the SDC's 5% derate).
# Exits non-zero with no figure if the flow fails or a report is missing.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK="$ROOT/build/flow"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp
cores=$(nproc)
[ "$cores" -gt 3 ] && cores=3

# a clean run each time
rm -rf "$WORK" && mkdir -p "$WORK" || exit 2
cd "$WORK" || exit 2
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="$cores" > "$WORK/flow.log" 2>&1; then
    tail -20 "$WORK/flow.log" >&2
    echo "run_flow: the flow failed (see $WORK/flow.log)" >&2
    exit 1
fi

rep="$WORK/reports/sky130hd/cw_ctrl/base"
log="$WORK/logs/sky130hd/cw_ctrl/base"
metrics="$log/6_report.json"          # the final report's figures
drc="$rep/5_route_drc.rpt"            # detailed routing DRC, empty when clean
route="$log/5_2_route.log"            # ends with the router's antenna check
for f in "$metrics" "$rep/6_finish.rpt" "$route" "$WORK/results/sky130hd/cw_ctrl/base/6_final.odb"; do
    [ -s "$f" ] || { echo "run_flow: missing $f" >&2; exit 1; }
done
[ -f "$drc" ] || { echo "run_flow: missing $drc" >&2; exit 1; }

# worst slacks over every corner of the session (slow and fast), from
# OpenSTA's worst_slack on the extracted layout with the SDC's derate
slacks=$(python3 - "$metrics" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
print(m["finish__timing__setup__ws"], m["finish__timing__hold__ws"])
PY
) || { echo "run_flow: no slack in $metrics" >&2; exit 1; }
set -- $slacks
setup=$1
hold=$2
ndrc=$(grep -c 'violation type' "$drc")
nant=$(grep -o 'Found [0-9]* net violations' "$route" | tail -1 | awk '{print $2}')
[ -n "$nant" ] || { echo "run_flow: no antenna check in $route" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((ndrc + nant))"

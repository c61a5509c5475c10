#!/bin/sh
# run_logic.sh: build and run the cw_ctrl bench (Icarus), from any directory.
# Cases and their results go to stderr and to build/tb/tb_seed*.log; stdout
# carries one line, "failures = N" (failed checks over every case and seed).
# A build or run error, or a run that does not finish, exits non-zero and
# prints no figure.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT="$ROOT/build/tb"
SEEDS="1 2 3"          # fixed seeds of the random case
NRAND=24               # random conversions for each seed

mkdir -p "$OUT" || exit 2
iverilog -g2012 -s tb_cw_ctrl -o "$OUT/tb_cw_ctrl.vvp" \
    "$ROOT/rtl/cw_ctrl.sv" "$ROOT/rtl/cw_ctrl_cosim.sv" \
    "$ROOT/tb/cw_ctrl_ref.sv" "$ROOT/tb/tb_cw_ctrl.sv" 2> "$OUT/build.log"
if [ $? -ne 0 ]; then
    cat "$OUT/build.log" >&2
    echo "run_logic: build failed" >&2
    exit 1
fi

total=0
for seed in $SEEDS; do
    log="$OUT/tb_seed$seed.log"
    vvp -n "$OUT/tb_cw_ctrl.vvp" +seed=$seed +nrand=$NRAND > "$log" 2>/dev/null
    rc=$?
    grep -E '^(case |FAIL )' "$log" | sed "s/^/seed $seed: /" >&2
    line=$(grep '^TB_DONE failures ' "$log")
    if [ $rc -ne 0 ] || [ -z "$line" ]; then
        echo "run_logic: seed $seed did not finish (see $log)" >&2
        exit 1
    fi
    n=$(echo "$line" | awk '{print $3}')
    total=$((total + n))
done
echo "failures = $total"

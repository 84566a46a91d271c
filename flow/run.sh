#!/bin/bash
# Controller through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
test -f "$root/flow/config.mk" || { echo "run from the project root" >&2; exit 1; }
work=${FLOW_WORK:-build/flow}
cores=$(nproc)
(( cores > 4 )) && cores=4
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs+=(WORK_HOME="$work")
results=$work/results/sky130hd/cal_ctrl/base
logs=$work/logs/sky130hd/cal_ctrl/base

if ! "${orfs[@]}" NUM_CORES="$cores" OR_SEED=7 > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow failed: $work/flow.log" >&2
    exit 1
fi
test -f "$results/6_final.odb" || { echo "no 6_final.odb" >&2; exit 1; }

# $1: name; $2: a log with a line 'name = number'.
figure() {
    local v
    v=$(sed -n -E "s/^$1 = (-?[0-9][0-9.]*)\$/\1/p" "$2" | tail -1)
    [[ -n $v ]] || { echo "no $1 in $2" >&2; return 1; }
    echo "$v"
}

# Routing DRC left by the detailed router's last iteration, from its metrics.
drc=$("${PYTHON_EXE:-python3}" -c 'import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
      "$logs/5_2_route.json") || { echo "no routing DRC count" >&2; exit 1; }

# Time each library corner alone, with the SDC's 5% derate
for corner in slow fast; do
    lib=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: *//p')
    test -f "$lib" || { echo "no Liberty for $corner: '$lib'" >&2; exit 1; }
    log=$work/report_$corner.log
    if ! RESULTS_DIR=$results LIB=$lib CAL_CTRL_SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" \
            > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "timing report failed at $corner: $log" >&2
        exit 1
    fi
    setup=$(figure setup_slack_ns "$log") || exit 1
    hold=$(figure hold_slack_ns "$log") || exit 1
    antenna=$(figure antenna_violations "$log") || exit 1
    printf -v "setup_$corner" %s "$setup"
    printf -v "hold_$corner" %s "$hold"
    printf -v "antenna_$corner" %s "$antenna"
done

# Print routing DRC plus antenna violations, then each corner's slack
echo "violations = $((drc + antenna_slow))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"

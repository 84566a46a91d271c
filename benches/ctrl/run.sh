#!/bin/sh
# Builds and runs the cal_ctrl self-checking bench and reset test in Icarus and prints
#   failures = N          (tb_cal_ctrl: checks failed)
#   unknown_outputs = N   (tb_cal_ctrl_reset: output bits X or Z after reset)
# Exits non-zero if a tool fails or a bench prints no result.
# ROOT: project root (default: two levels up); CTRL_BUILD: work folder for the runs.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=${ROOT:-$(cd "$here/../.." && pwd)}
out=${CTRL_BUILD:-$root/build/ctrl}
mkdir -p "$out" || exit 1

rtl="$root/rtl/cal_ctrl.sv"
status=0

run_bench() {
    # $1: top module; $2: result name
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$1.vvp" -s "$1" "$rtl" "$here/$1.sv" \
        > "$out/$1.build.log" 2>&1 || { cat "$out/$1.build.log" >&2; return 1; }
    vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1 || { tail -20 "$out/$1.log" >&2; return 1; }
    grep "^FAIL" "$out/$1.log" | head -20 >&2
    grep -E "^$2 = [0-9]+$" "$out/$1.log" || { echo "$1: no $2 line" >&2; return 1; }
}

run_bench tb_cal_ctrl failures || status=1
run_bench tb_cal_ctrl_reset unknown_outputs || status=1
exit $status

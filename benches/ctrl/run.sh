#!/bin/sh
# Controller benches
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=${ROOT:-$(cd "$here/../.." && pwd)}
out=${CTRL_BUILD:-${SIGNOFF_DIR:-$root/build/ctrl}}
mkdir -p "$out" || exit 1

rtl="$root/rtl/cal_ctrl.sv"
status=0

run_bench() {
    # $1: top module; $2: result name
    echo "ctrl: $1 in Icarus" >&2
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$1.vvp" -s "$1" "$rtl" "$here/$1.sv" \
        > "$out/$1.build.log" 2>&1 || { cat "$out/$1.build.log" >&2; return 1; }
    vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1 || { tail -20 "$out/$1.log" >&2; return 1; }
    grep "^FAIL" "$out/$1.log" | head -20 >&2
    grep -E "^$2 = [0-9]+$" "$out/$1.log" || { echo "$1: no $2 line" >&2; return 1; }
}

run_bench tb_cal_ctrl failures || status=1
run_bench tb_cal_ctrl_reset unknown_outputs || status=1

# Calibrate around the Verilog-A model
echo "ctrl: cal_ctrl in d_cosim around the Verilog-A model" >&2
rm -rf "$out/model_cal"
python3 "$here/model_cal.py" short --root "$root" --out "$out/model_cal" || status=1
exit $status

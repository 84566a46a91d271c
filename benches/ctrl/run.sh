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

# Start from random flop states with en high and por_n low from time zero
random_start() {
    echo "ctrl: tb_cal_ctrl_start in Verilator, random initial states" >&2
    rm -rf "$out/start"
    verilator --binary --timing --x-initial unique --x-assign unique --x-initial-edge \
        -Wno-fatal -Mdir "$out/start" --top-module tb_cal_ctrl_start "$rtl" \
        "$here/tb_cal_ctrl_start.sv" > "$out/start.build.log" 2>&1 \
        || { tail -20 "$out/start.build.log" >&2; return 1; }
    total=0
    for variant in "" +clock_late +en_toggle; do
        for seed in 1 2 3 4; do
            log="$out/start_${seed}${variant#+}.log"
            "$out/start/Vtb_cal_ctrl_start" +verilator+seed+$seed +verilator+rand+reset+2 \
                $variant > "$log" 2>&1 || { tail -5 "$log" >&2; return 1; }
            n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
            [ -n "$n" ] || { echo "$log: no failures line" >&2; return 1; }
            grep "^FAIL" "$log" | head -3 >&2
            total=$((total + n))
        done
    done
    echo "random_start_failures = $total"
}
random_start || status=1

# Calibrate around the Verilog-A model
echo "ctrl: cal_ctrl in d_cosim around the Verilog-A model" >&2
rm -rf "$out/model_cal"
python3 "$here/model_cal.py" short --root "$root" --out "$out/model_cal" || status=1
exit $status

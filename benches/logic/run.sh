#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
rtl=(rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.v)
mkdir -p "$work"

logged() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "failed: $*" >&2
        exit 1
    fi
}

count() {
    sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$1" | tail -1
}

# SELF-CHECKING BENCH
rm -rf "$work/verilator"
logged "$work/verilator.log" verilator --binary --timing -j 1 -Wno-fatal --top-module cal_ctrl_tb \
    -Mdir "$work/verilator" -o cal_ctrl_tb benches/logic/cal_ctrl_tb.sv "${rtl[@]}"
logged "$work/bench.log" "$work/verilator/cal_ctrl_tb"

# RESET TEST
logged "$work/iverilog.log" iverilog -g2012 -o "$work/reset_tb.vvp" benches/logic/cal_ctrl_reset_tb.sv "${rtl[@]}"
logged "$work/reset.log" vvp -n "$work/reset_tb.vvp"

# TOTAL
bench=$(count "$work/bench.log")
reset=$(count "$work/reset.log")
if [[ -z $bench || -z $reset ]]; then
    echo "a bench ended without its failure count (see $work/bench.log and $work/reset.log)" >&2
    exit 1
fi

grep -h -E '^(FAIL|check) ' "$work/bench.log" "$work/reset.log" || true
echo "self-checking bench: $bench failed checks, reset test: $reset failed checks"
echo "failures = $((bench + reset))"

# CPU of the tools, for the CI's time table
times > "$work/times.txt"
awk '{ split($1 " " $2, t, /[ms ]+/); total += 60*t[1] + t[2] + 60*t[3] + t[4] } END { printf "cpu_s = %.1f\n", total }' "$work/times.txt"

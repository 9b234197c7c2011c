#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/flow}/orfs
config=flow/cal_ctrl/config.mk
export TMPDIR=/tmp

# The router's pin access spends most of its time in glibc's allocator when the
# per-thread cache is small. A larger cache cut that step from 70 s to 40 s here.
export GLIBC_TUNABLES=glibc.malloc.tcache_count=65535

rm -rf "$work"
mkdir -p "$work/home"

# Yosys and KLayout keep their history and settings under HOME
export HOME=$(cd "$work/home" && pwd)

# STOCK FLOW
# ORFS runs inside the work folder, because some of its steps write beside themselves.
orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$PWD/$config" WORK_HOME=. NUM_CORES=2 "$@"
}

if ! orfs finish drc > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "the stock flow failed; its log is $work/flow.log" >&2
    exit 1
fi

# ROUTED DESIGN
eval "$(orfs -s print-RESULTS_DIR print-REPORTS_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES \
        | sed -n 's/^\([A-Z_]*\): \(.*\)$/\1="\2"/p')"
FLOW_RESULTS=$work/$RESULTS_DIR FLOW_REPORTS=$work/$REPORTS_DIR \
    FLOW_SDC=flow/cal_ctrl/constraint.sdc SLOW_LIB_FILES=$SLOW_LIB_FILES FAST_LIB_FILES=$FAST_LIB_FILES \
    openroad -no_init -no_splash -exit -threads 2 flow/report.tcl > "$work/report.log" 2>&1 || {
    tail -40 "$work/report.log" >&2
    exit 1
}
grep -E '^[a-z_]+ = -?[0-9.]+$' "$work/report.log"

# CPU of the tools, for the CI's time table
times > "$work/times.txt"
awk '{ split($1 " " $2, t, /[ms ]+/); total += 60*t[1] + t[2] + 60*t[3] + t[4] } END { printf "cpu_s = %.1f\n", total }' "$work/times.txt"

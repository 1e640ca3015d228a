#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?}/flow
rm -rf "$work"
mkdir -p "$work"

# The flow gets none of an outer make's flags or command-line variables.
stock_flow() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SEQ_ROOT="$root" "$@"
}

# STOCK FLOW
start=$(date +%s)
if ! stock_flow finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "seq_flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
flow_seconds=$(( $(date +%s) - start ))

results=$work/results/sky130hd/pa_test_seq/base
logs=$work/logs/sky130hd/pa_test_seq/base

# SIGN-OFF TIMING
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(stock_flow -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -f "$lib" ] || { echo "seq_flow: no Liberty file for the $corner corner" >&2; exit 1; }
    STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/constraint.sdc STA_OUT=$work/$corner \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; exit 1; }
done

# FIGURES
python3 "$root/flow/read_reports.py" --route-log "$logs/5_2_route.log" \
    --setup "$work/slow_setup.rpt" "$work/fast_setup.rpt" \
    --hold "$work/slow_hold.rpt" "$work/fast_hold.rpt"
echo "flow_seconds = $flow_seconds"

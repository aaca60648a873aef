#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh  Control logic through the stock flow, timed at slow and fast
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -d "${FLOW_HOME:-}" ] || { echo "error: FLOW_HOME does not name the flow" >&2; exit 1; }
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"
rm -rf orfs flow.log sta_slow.log sta_fast.log slow.sdc fast.sdc slow.spef fast.spef flow.cpu sta_slow.cpu sta_fast.cpu

# Flow
config=$root/flow/config.mk
if ! /usr/bin/time -o flow.cpu -f "%U %S %e" make -C "$FLOW_HOME" DESIGN_CONFIG="$config" \
        WORK_HOME="$PWD/orfs" NUM_CORES="${NUM_CORES:-3}" > flow.log 2>&1; then
    tail -30 flow.log
    echo "error: the flow failed, see $PWD/flow.log" >&2
    exit 1
fi
results=$PWD/orfs/results/ihp-sg13g2/tulip_ctrl/base
logs=$PWD/orfs/logs/ihp-sg13g2/tulip_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Timing with one corner loaded at a time
declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A wire_scale=([slow]=1.1 [fast]=0.9)
for corner in slow fast; do
    if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=${liberty[$corner]} \
            FLOW_WIRE_SCALE=${wire_scale[$corner]} FLOW_RCX_RULES=$platform/rcx_patterns.rules \
            TULIP_SDC=$root/flow/tulip_ctrl.sdc \
            /usr/bin/time -o "sta_$corner.cpu" -f "%U %S" \
            openroad -no_init -no_splash -exit "$root/benches/flow_corner.tcl" \
            > "sta_$corner.log" 2>&1; then
        tail -30 "sta_$corner.log"
        echo "error: timing at $corner failed, see $PWD/sta_$corner.log" >&2
        exit 1
    fi
done

# Figures
python3 "$root/benches/flow_figures.py" --route "$logs/5_2_route.log" \
    --slow sta_slow.log slow.sdc --fast sta_fast.log fast.sdc
echo "flow_wall_s = $(awk '{ print $3 }' flow.cpu)"
echo "cpu_s = $(cat flow.cpu sta_slow.cpu sta_fast.cpu | awk '{ total += $1 + $2 } END { printf "%.2f", total }')"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# mssf.sh  Detector curve, sharing, update, memory, ripple and trim step
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?signoff sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?signoff sets SIGNOFF_NETLIST}
corner=${SIGNOFF_CORNER:?signoff sets SIGNOFF_CORNER}
cd "$work"

# ------------------------------------------------------------------------------
# Expected figures
# ------------------------------------------------------------------------------

expected="r1c1_ns tau_rise_ns tau_fall_ns phi1_ns phi1_end_ns phi2_ns memory_pct
          share_min_pct ripple_mv ripple_pp_mv lock_offset_mv
          kpd_lo kpd_mid kpd_hi kpd_spread_pct kpd_vdd_pi
          vlo_v vhi_v vmid_v vlo_frac vhi_frac
          trim_step_mv trim_hold_mv trim_same_edge_mv"
for code in 0 1 2 3 4 5 6 7; do
    expected="$expected share_c$code update_c$code"
done
for code in 1 2 3 4 5 6 7; do
    expected="$expected trim_up_c$code trim_down_c$code"
done
for phase in 05 15 19 25 35 45 55 65 75 81 85 95; do
    expected="$expected vs_p$phase"
done

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each deck loops over its own runs in one ngspice session and prints its
# figures as "figure name = value".

cpu=0
: > figures.txt
for part in curve share update ripple trim; do
    {
        echo "* mssf $part at $corner"
        cat "$header" "$netlist" "$root/benches/mssf_$part.cir"
        echo ".end"
    } > "mssf_$part.sp"
    /usr/bin/time -o "mssf_$part.cpu" -f "%U %S" ngspice -b "mssf_$part.sp" > "mssf_$part.log" 2>&1 || {
        echo "error: ngspice failed on mssf_$part, see $PWD/mssf_$part.log" >&2
        exit 1
    }
    if grep -Eqi '^ *error|timestep too small|simulation\(s\) aborted|meas.*failed|no such variable|invalid' "mssf_$part.log"; then
        echo "error: ngspice reported an error in mssf_$part, see $PWD/mssf_$part.log" >&2
        exit 1
    fi
    sed -n 's/^figure \([a-z0-9_]*\) = \(.*\)$/\1 = \2/p' "mssf_$part.log" >> figures.txt
    cpu=$(awk -v sum="$cpu" '{ print sum + $1 + $2 }' "mssf_$part.cpu")
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# A figure that is missing, doubled or not a number fails the bench.

for name in $expected; do
    count=$(grep -c "^$name = " figures.txt || true)
    [ "$count" -eq 1 ] || { echo "error: figure $name printed $count times" >&2; exit 1; }
    value=$(sed -n "s/^$name = //p" figures.txt)
    [[ $value =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || {
        echo "error: figure $name is not a number: '$value'" >&2
        exit 1
    }
    echo "$name = $value"
done
echo "cpu_s = $cpu"

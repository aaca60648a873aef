#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# tuning_sweep.sh  Tests of the tuning sweep's summary
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/tuning_sweep
failures=0

# expect CASE CORNER COLUMNS, the printed row after the corner's name
expect() {
    local name=$1 corner=$2 want=$3 got
    got=$(awk -v CORNERS="tt slow" -f benches/tuning_sweep.awk "$cases/two_corners.txt" 2> /dev/null |
          awk -v corner="$corner" '$1 == corner { $1 = ""; sub(/^ /, ""); print }')
    if [ "$got" = "$want" ]; then
        echo "pass $name"
    else
        echo "FAIL $name: '$got', expected '$want'"
        failures=$((failures + 1))
    fi
}

# refuse CASE FILE CORNERS
refuse() {
    local name=$1 file=$2 corners=$3
    if awk -v CORNERS="$corners" -f benches/tuning_sweep.awk "$cases/$file" > /dev/null 2>&1; then
        echo "FAIL $name: accepted"
        failures=$((failures + 1))
    else
        echo "pass $name"
    fi
}

# Ratios by temperature, slope times vdd rising at tt and falling at slow,
# whose lines come in reverse order
expect ratio_and_rise_at_tt         tt   "0.9000 1.0000 1.4000 1.1400 1.2600 10.53"
expect reverse_order_and_fall_slow  slow "0.5000 1.5000 2.0000 0.6840 0.6300 -7.89"

refuse missing_temperature_fails    missing_temperature.txt "tt slow"
refuse garbled_ratio_fails          garbled_ratio.txt       "tt slow"
refuse missing_slope_fails          no_slope.txt            "tt slow"
refuse corner_not_run_fails         two_corners.txt         "tt slow fast"
refuse no_corner_named_fails        two_corners.txt         ""
refuse two_runs_at_one_point_fail   two_runs.txt            "tt slow"
refuse missing_file_fails           no_such_file.txt        "tt slow"

[ "$failures" -eq 0 ] || { echo "$failures tuning sweep test(s) failed"; exit 1; }

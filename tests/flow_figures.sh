#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow_figures.sh  Tests of the flow bench's figure reader
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/flow
failures=0

figures() {
    python3 benches/flow_figures.py --route "$cases/$1" \
        --slow "$cases/$2" "$cases/$3" --fast "$cases/$4" "$cases/$5" 2> /dev/null
}

# expect CASE FIGURE VALUE ROUTE SLOW_LOG SLOW_SDC FAST_LOG FAST_SDC
expect() {
    local name=$1 figure=$2 value=$3 got
    shift 3
    got=$(figures "$@" | awk -v name="$figure" '$1 == name { print $3 }')
    if [ "$got" = "$value" ]; then
        echo "pass $name"
    else
        echo "FAIL $name: $figure = '$got', expected $value"
        failures=$((failures + 1))
    fi
}

# refuse CASE ROUTE SLOW_LOG SLOW_SDC FAST_LOG FAST_SDC
refuse() {
    local name=$1
    shift
    if figures "$@" > /dev/null; then
        echo "FAIL $name: accepted"
        failures=$((failures + 1))
    else
        echo "pass $name"
    fi
}

# Known answers
clean=(route_clean.log sta_slow.log derate_5.sdc sta_fast.log derate_5.sdc)
expect setup_slow     setup_slack_slow_ns 0.2500  "${clean[@]}"
expect hold_slow      hold_slack_slow_ns  0.1000  "${clean[@]}"
expect setup_fast     setup_slack_fast_ns 4.5000  "${clean[@]}"
expect hold_fast      hold_slack_fast_ns  -0.0300 "${clean[@]}"
expect derate         derate_pct          5.00    "${clean[@]}"
expect violations     drc_violations      0       "${clean[@]}"
expect cells          cells               8412    "${clean[@]}"
expect area           area_um2            120345.6 "${clean[@]}"

# Worst picks, in both orders
expect last_count     drc_violations 3    route_rising.log sta_slow.log derate_5.sdc sta_fast.log derate_5.sdc
expect early_first    derate_pct     3.00 route_clean.log sta_slow.log derate_early3.sdc sta_fast.log derate_5.sdc
expect late_smaller   derate_pct     2.00 route_clean.log sta_slow.log derate_5.sdc sta_fast.log derate_late2.sdc
expect early_second   derate_pct     3.00 route_clean.log sta_slow.log derate_5.sdc sta_fast.log derate_early3.sdc
expect late_first     derate_pct     2.00 route_clean.log sta_slow.log derate_late2.sdc sta_fast.log derate_early3.sdc

# Missing or garbled inputs
refuse unfinished_route route_unfinished.log sta_slow.log derate_5.sdc sta_fast.log derate_5.sdc
refuse no_count         route_nocount.log    sta_slow.log derate_5.sdc sta_fast.log derate_5.sdc
refuse missing_route    route_absent.log     sta_slow.log derate_5.sdc sta_fast.log derate_5.sdc
refuse swapped_corners  route_clean.log      sta_fast.log derate_5.sdc sta_slow.log derate_5.sdc
refuse infinite_slack   route_clean.log      sta_slow.log derate_5.sdc sta_inf.log  derate_5.sdc
refuse no_hold          route_clean.log      sta_slow.log derate_5.sdc sta_nohold.log derate_5.sdc
refuse no_derate        route_clean.log      sta_slow.log derate_5.sdc sta_fast.log derate_none.sdc
refuse garbled_derate   route_clean.log      sta_slow.log derate_garbled.sdc sta_fast.log derate_5.sdc

[ "$failures" -eq 0 ] || { echo "$failures flow figure tests failed"; exit 1; }

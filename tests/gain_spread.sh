#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# gain_spread.sh  Tests of the local-slope spreads in the vco and v2i benches
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/gain_spread
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# The vco lines run as they stand in the deck, from the local slopes label to
# the spread they set. Each case file builds the three runs' plots.
vco_lines=$(awk '/^ *\* local slopes/ { on = 1; next } on { print } /set spread\$band/ { exit }' benches/vco.sp)
[ -n "$vco_lines" ] || { echo "FAIL benches/vco.sp: no local slopes group"; exit 1; }

vco_spread() {
    { echo "gain spread test"
      echo "v1 a 0 1"
      echo "r1 a 0 1k"
      echo ".control"
      echo "op"
      echo "set band = 0"
      cat "$cases/$1"
      echo "$vco_lines"
      echo 'echo "spread = $&spread"'
      echo ".endc"
      echo ".end"; } > "$work/vco.cir"
    ngspice -b "$work/vco.cir" 2>&1 | awk '/^spread = [-+0-9.eE]+$/ { print $3; found = 1 } END { exit !found }'
}

# The v2i lines take log(itune/ilatch) from measured currents. Here itune
# follows the ring's frequency in each case and ilatch is held at 1 uA.
v2i_lines=$(grep -E '^\.meas tran (vlo_v|vmid_v|vhi_v|ratio_log|secant|curvature|slope|flatness)' benches/v2i.sp)
[ "$(echo "$v2i_lines" | wc -l)" -eq 15 ] || { echo "FAIL benches/v2i.sp: flatness group not found"; exit 1; }

v2i_flatness() {
    local f0 f1 f2 v0 v1 v2
    eval "$(awk '/^setplot new/ { i++ }
                 /^let fring = / { printf "f%d=%s\n", i - 1, $4 }
                 /^let vlimit = / { printf "v%d=%s\n", i - 1, $4 }' "$cases/$1")"
    { echo "flatness test"
      echo "vlo clo 0 ${v0:-missing}"
      echo "vmd cmd 0 ${v1:-missing}"
      echo "vhi chi 0 ${v2:-missing}"
      echo "r1 clo cmd 1meg"
      echo "r2 cmd chi 1meg"
      echo ".tran 0.1n 5n 0 0.1n"
      echo ".meas tran itune_lo_ua  param='${f0:-missing}*1e-9'"
      echo ".meas tran itune_mid_ua param='${f1:-missing}*1e-9'"
      echo ".meas tran itune_hi_ua  param='${f2:-missing}*1e-9'"
      echo ".meas tran ilatch_lo_ua  param='1'"
      echo ".meas tran ilatch_mid_ua param='1'"
      echo ".meas tran ilatch_hi_ua  param='1'"
      echo "$v2i_lines"
      echo ".end"; } > "$work/v2i.cir"
    ngspice -b "$work/v2i.cir" 2>&1 | awk '/^flatness_pct *= *[-+0-9.eE]+$/ { print $NF; found = 1 } END { exit !found }'
}

expect() {
    local check=$1 file=$2 want=$3 got
    if ! got=$($check "$file"); then
        echo "FAIL $check $file: no figure, want $want"; failures=$((failures + 1)); return
    fi
    if awk -v got="$got" -v want="$want" 'BEGIN { d = got - want; exit !(d < 0.01 && d > -0.01) }'; then
        echo "ok   $check $file: $got"
    else
        echo "FAIL $check $file: $got, want $want"; failures=$((failures + 1))
    fi
}

refuse() {
    local check=$1 file=$2 got
    if got=$($check "$file"); then
        echo "FAIL $check $file: gave $got"; failures=$((failures + 1))
    else
        echo "ok   $check $file: refused"
    fi
}

# Secants 0.3166 and 0.2996 per V give slopes 0.3251, 0.3081 and 0.2911 per V.
expect vco_spread   falling.txt 11.035
expect vco_spread   rising.txt  11.035
expect v2i_flatness falling.txt 11.035
expect v2i_flatness rising.txt  11.035
refuse vco_spread   missing.txt
refuse vco_spread   zero.txt
refuse v2i_flatness missing.txt
refuse v2i_flatness zero.txt
refuse v2i_flatness garbled.txt

[ "$failures" -eq 0 ] || { echo "$failures failures"; exit 1; }

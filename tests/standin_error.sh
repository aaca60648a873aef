#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# standin_error.sh  Tests of benches/standin_error.awk on tests/cases/standin
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/standin
failures=0

expect() {
    local file=$1 want=$2 got
    if ! got=$(awk -f benches/standin_error.awk "$cases/$file" 2> /dev/null); then
        echo "FAIL $file: no figure, want $want"; failures=$((failures + 1)); return
    fi
    if awk -v got="$got" -v want="$want" 'BEGIN { d = got - want; exit !(d < 1e-4 && d > -1e-4) }'; then
        echo "ok   $file: $got"
    else
        echo "FAIL $file: $got, want $want"; failures=$((failures + 1))
    fi
}

refuse() {
    local file=$1
    if awk -f benches/standin_error.awk "$cases/$file" > /dev/null 2>&1; then
        echo "FAIL $file: gave a figure"; failures=$((failures + 1))
    else
        echo "ok   $file: refused"
    fi
}

# 3.0777 / 3.14079 - 1 is the largest of -2.0087, -1.9140 and -0.9922 %
expect three_points.txt -2.00873
# the worst of +1 % and -3 %, and of -3 % and +4 %, in either order of lines
expect larger_below.txt -3
expect larger_above.txt 4
expect larger_first.txt 4
refuse missing.txt
refuse garbled.txt
refuse zero.txt
refuse empty.txt

[ "$failures" -eq 0 ] || { echo "$failures standin_error test(s) failed"; exit 1; }

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# reset.sh  Unknown outputs of the control logic after reset
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

# compile and run
rm -f reset.vvp reset.log compile.cpu run.cpu
/usr/bin/time -o compile.cpu -f "%U %S" \
    iverilog -g2012 -I "$root/rtl" -o reset.vvp "$root"/rtl/*.sv "$root/tests/logic/reset_tb.sv" \
    > compile.log 2>&1 || { cat compile.log >&2; echo "error: iverilog failed" >&2; exit 1; }
/usr/bin/time -o run.cpu -f "%U %S" vvp -n reset.vvp > reset.log 2>&1 || {
    cat reset.log >&2
    echo "error: vvp failed" >&2
    exit 1
}

# figures
for figure in unknown_outputs checked_bits; do
    lines=$(grep -cE "^$figure = [0-9]+\$" reset.log || true)
    [ "$lines" = 1 ] || { echo "error: $figure printed $lines times in $PWD/reset.log" >&2; exit 1; }
    grep -E "^$figure = [0-9]+\$" reset.log
done
echo "cpu_s = $(cat compile.cpu run.cpu | awk '{ total += $1 + $2 } END { printf "%.2f", total }')"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh  Lint, synthesis and self-checking bench of the logic
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
bench=$root/build/bin/logic_bench
[ -x "$bench" ] || { echo "error: $bench is missing, run make first" >&2; exit 1; }
for tool in verilator yosys; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"
sources=("$root"/rtl/tulip_*.sv)
rm -f lint.log synth.log cells.txt bench.log ./*.cpu

# lint
lint=fail
if /usr/bin/time -o lint.cpu -f "%U %S" verilator --lint-only -Wall -I"$root/rtl" \
        --top-module tulip_ctrl "${sources[@]}" > lint.log 2>&1; then
    lint=pass
else
    cat lint.log
fi

# synthesis, generic cells
synthesis=fail
cells=
if /usr/bin/time -o synth.cpu -f "%U %S" yosys -q -l synth.log \
        -p "read_slang -I $root/rtl --top tulip_ctrl ${sources[*]}; synth -top tulip_ctrl; tee -q -o cells.txt stat" \
        > /dev/null 2>&1; then
    cells=$(awk '$2 == "cells" { print $1; exit }' cells.txt)
    [ -n "$cells" ] && synthesis=pass
else
    tail -20 synth.log
fi
[ -n "$cells" ] && echo "synth_cells = $cells"

# bench around the plant, every register that reset leaves unset at a random value
/usr/bin/time -o bench.cpu -f "%U %S" "$bench" +verilator+rand+reset+2 +verilator+seed+11 \
    --check "lint_clean=$lint" \
    --check "synthesis=$synthesis" > bench.log 2>&1 || {
    cat bench.log
    echo "error: the logic bench failed, see $PWD/bench.log" >&2
    exit 1
}
cat bench.log
echo "cpu_s = $(cat ./*.cpu | awk '{ total += $1 + $2 } END { printf "%.2f", total }')"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# model_summary.sh  Terminal summary of one model bench run
# ------------------------------------------------------------------------------
# usage: model_summary.sh RUN_FOLDER SIGNOFF_LOG CORNER
set -uo pipefail

out=${1:?run folder}
log=${2:?signoff log}
corner=${3:?corner}
run=$out/spec/model/$corner

# ------------------------------------------------------------------------------
# Did the bench reach its end
# ------------------------------------------------------------------------------
# model.sh prints cpu_s last, after the analysis and the sweep, whatever their
# figures. Without it the bench stopped early and its figures mean nothing.
if ! grep -q '^cpu_s = ' "$run/command.log" 2> /dev/null; then
    echo "error: the model bench at $corner did not run to its end; the last lines of $log:" >&2
    tail -n 20 "$log" >&2
    exit 1
fi
for file in analyze.out locktime.out; do
    [ -s "$run/$file" ] || { echo "error: $run/$file is missing or empty" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Per-setting table and lock times
# ------------------------------------------------------------------------------
echo "Loop model at $corner, after band search and trim (run in $run)"
sed -n 's/^# //p' "$run/analyze.out" | sed '/^K over/,$d'
grep '^error:' "$run/command.log"
echo

echo "Lock time of the logic around the model over the ring-scale sweep"
grep -v '^# miss\|^# search differs\|^# drift miss\|^# drift search differs' "$run/locktime.out" |
    sed -n 's/^# //p'
for kind in miss 'drift miss'; do
    misses=$(grep -c "^# $kind" "$run/locktime.out")
    if [ "$misses" -gt 0 ]; then
        echo "First listed ${kind}es, of $misses (all in $run/locktime.out):"
        grep "^# $kind" "$run/locktime.out" | head -n 12 | sed "s/^# $kind: /  /"
    fi
done
echo

# ------------------------------------------------------------------------------
# Figures and rows
# ------------------------------------------------------------------------------
grep -h '^[a-z_]* = ' "$run/analyze.out" "$run/locktime.out"
grep '^cpu_s = ' "$run/command.log"
echo
grep '^row ' "$log"
missed=$(grep '^row ' "$log" | grep -v ', met ' | sed 's/^row \([^,]*\),.*/\1/' | paste -sd ' ')
if [ -n "$missed" ]; then
    echo "Rows missed at $corner: $missed"
else
    echo "Every row of the model bench is met at $corner"
fi
exit 0

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# model.sh  Loop model fitted at the corner, its dynamics and lock time
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
bin=$root/build/bin
work=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}
for tool in loopmodel locktime; do
    [ -x "$bin/$tool" ] || { echo "error: $bin/$tool is missing, run make first" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Fit at this corner
# ------------------------------------------------------------------------------
# niced, as the loop bench needs the cores more (benches/fit.sh)
FIT_NICE=10 "$root/benches/fit.sh" "$work/fit" all > "$work/fit.out"
cat "$work/fit.out"
fit_cpu=$(awk '$1 == "fit_cpu_s" { print $3 }' "$work/fit.out")
[ -n "$fit_cpu" ] || { echo "error: the fit printed no CPU time" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Dynamics after band search and trim, K over every band
# ------------------------------------------------------------------------------
status=0
/usr/bin/time -o "$work/analyze.cpu" -f "%U %S" \
    "$bin/loopmodel" analyze --fit "$work/fit/fit.txt" --trim-map "$root/rtl/trim_map.svh" \
    > "$work/analyze.out" || status=1
cat "$work/analyze.out"

# ------------------------------------------------------------------------------
# Lock time of the logic around the model
# ------------------------------------------------------------------------------
/usr/bin/time -o "$work/locktime.cpu" -f "%U %S" \
    "$bin/locktime" --fit "$work/fit/fit.txt" > "$work/locktime.out" || status=1
cat "$work/locktime.out"

echo "cpu_s = $(awk -v fit="$fit_cpu" '$1 ~ /^[0-9.]+$/ { total += $1 + $2 } END { print fit + total }' \
                   "$work/analyze.cpu" "$work/locktime.cpu")"
exit $status

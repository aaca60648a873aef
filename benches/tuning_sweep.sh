#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# tuning_sweep.sh  V2I ratio over temperature, slope over vdd
# ------------------------------------------------------------------------------
# usage: tuning_sweep.sh OUT_FOLDER CORNER...
set -euo pipefail

out=${1:?output folder}
shift
[ "$#" -gt 0 ] || { echo "error: name at least one corner" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"

for corner in "$@"; do
    signoff sim signoff/tulip_span.toml v2i --corner "$corner" --samples 0 --at temp=-40,27,125 \
        --out "$out/temp_$corner" -j 1 > "$out/temp_$corner.log" 2>&1
    signoff sim signoff/tulip_span.toml v2i --corner "$corner" --samples 0 --at vdd=1.14,1.26 \
        --out "$out/vdd_$corner" -j 1 > "$out/vdd_$corner.log" 2>&1
done

# Only the bench's own lines: the row verdicts below them judge the corner's
# limits, which this sweep leaves to CI
cat "$out"/temp_*.log "$out"/vdd_*.log | grep '^v2i ' |
    awk -v CORNERS="$*" -f benches/tuning_sweep.awk | tee "$out/summary.txt"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# band_elements_fault.sh  Swapped band elements on a patched copy
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/fault_band_elements
patch_file=$root/tests/faults/band_elements_swapped.patch
corners=("$@")
[ "${#corners[@]}" -gt 0 ] || { echo "error: name the corners" >&2; exit 1; }
[ -x "$root/build/bin/bandsum" ] || { echo "error: build/bin/bandsum is missing, run make model" >&2; exit 1; }

limit=$(python3 - signoff/tulip_span.limits.toml <<'EOF'
import sys, tomllib
with open(sys.argv[1], 'rb') as file:
    rows = tomllib.load(file)['spec']
print(next(row['min'] for row in rows if row['name'] == 'band_overlap'))
EOF
) || { echo "error: no band_overlap limit in signoff/tulip_span.limits.toml" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Patched copy with its netlists
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work/tree"
rsync -a --exclude /build --exclude /.git ./ "$work/tree/" || exit 1
cd "$work/tree"

# A dry run first, so a patch that no longer fits leaves nothing half applied
patch -p1 -F0 --batch --dry-run < "$patch_file" > /dev/null &&
    patch -p1 -F0 --batch --quiet < "$patch_file" ||
    { echo "error: $patch_file does not apply to the tree" >&2; exit 1; }
make --quiet netlists layout || { echo "error: make netlists layout failed in $work/tree" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Bands bench at each corner
# ------------------------------------------------------------------------------
# The bench reads bandsum from the work tree, which the patch does not touch.
# The sim's own status is not used, because the rows it judges are meant to
# miss here. A run that failed prints no figure.

failed=0
printf '%-6s  %12s  %9s  %s\n' corner overlap_pct limit_pct result
for corner in "${corners[@]}"; do
    log=$work/bands_$corner.log
    TULIP_BIN=$root/build/bin signoff sim signoff/tulip_span.toml bands --corner "$corner" \
        --samples 0 --out "$work/bands_$corner" -j 1 > "$log" 2>&1

    overlap=$(sed -n "s/^bands $corner:.*[ ,]overlap_pct=\([^,]*\).*/\1/p" "$log")
    if ! [[ $overlap =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
        result="run failed, see $log"
        failed=1
    elif awk -v value="$overlap" -v limit="$limit" 'BEGIN { exit !(value < limit) }'; then
        result=caught
    else
        result="not caught"
        failed=1
    fi
    printf '%-6s  %12s  %9s  %s\n' "$corner" "${overlap:-none}" "$limit" "$result"
done
exit "$failed"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# locked_step.sh  Loop bench's locked run again at 1.8 ps
# ------------------------------------------------------------------------------
# Usage: benches/locked_step.sh RUNS CORNER...
# The decks need the .spiceinit that signoff writes to load the kit's OSDI
# models. It is taken from RUNS/../../spice, where signoff leaves it, unless
# SPICEINIT names another.
set -euo pipefail

root=$PWD
bin=$root/build/bin
out=${LOCKED_STEP_WORK:-$root/build/locked_step}
cap=1.8p

[ $# -ge 2 ] || { echo "usage: $0 RUNS CORNER..." >&2; exit 2; }
runs=$1
shift
[ -x "$bin/loopmeas" ] || { echo "error: $bin/loopmeas is missing, run make first" >&2; exit 1; }
[ -d "$runs" ] || { echo "error: no run folder $runs" >&2; exit 1; }
runs=$(cd "$runs" && pwd)
spiceinit=${SPICEINIT:-$runs/../../spice/.spiceinit}
[ -s "$spiceinit" ] || { echo "error: no .spiceinit at $spiceinit" >&2; exit 1; }

# The measured share is the loop bench's own setting
measured=$(awk -F'[= ]' '$1 == "measured" { print $2 }' "$root/benches/loop.sh")
[ -n "$measured" ] || { echo "error: benches/loop.sh sets no measured periods" >&2; exit 1; }

figure() {
    local value
    value=$(awk -F' = ' -v key="$1" '$1 == key { value = $2 } END { print value }' "$2")
    [ -n "$value" ] || { echo "error: $2 gives no $1" >&2; exit 1; }
    echo "$value"
}
parameter() {
    local value
    value=$(awk -v key="$1" 'tolower($1) == ".param" {
                for (i = 2; i <= NF; ++i) if (index($i, key "=") == 1) value = substr($i, length(key) + 2)
            } END { print value }' locked.sp)
    [ -n "$value" ] || { echo "error: locked.sp sets no $1" >&2; exit 1; }
    echo "$value"
}
cpu_of() {
    awk 'NF != 2 || $1 !~ /^[0-9.]+$/ || $2 !~ /^[0-9.]+$/ { bad = 1 } { sum += $1 + $2 }
         END { if (bad || !NR) exit 1; printf "%.1f\n", sum }' "$1" ||
        { echo "error: no CPU time in $1" >&2; exit 1; }
}

# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
rerun() {
    local corner=$1 source=$runs/$1 work=$out/$1 file
    [ -d "$source" ] || { echo "error: no loop bench folder $source" >&2; exit 1; }
    for file in locked.sp locked.dat locked.txt locked.cpu command.log snapshot_warm.ic; do
        [ -s "$source/$file" ] || { echo "error: $source has no $file" >&2; exit 1; }
    done
    rm -rf "$work"
    mkdir -p "$work"
    cp -r "$source/." "$work/"
    cp "$spiceinit" "$work/.spiceinit"
    cd "$work"

    # The bench's own measurement again on its own data, which must give its
    # locked.txt line for line before the options are trusted on the new run
    local fref divide kv vdd vcc preset
    fref=$(parameter fref)
    divide=$(parameter divide)
    kv=$(figure kv_mhz_per_v command.log)
    kv=$(awk "BEGIN { printf \"%.10g\", $kv * 1e6 }")
    vdd=$(parameter vdd)
    vcc=$(parameter vcc)
    preset=$(figure preset_vctrl_v command.log)
    local -a options=(--fref "$fref" --n "$divide" --last "$measured" --kv "$kv"
                      --vdd "$vdd" --vcc "$vcc" --preset "$preset")
    "$bin/loopmeas" locked --data locked.dat "${options[@]}" > locked_again.txt
    cmp -s locked.txt locked_again.txt ||
        { echo "error: $corner: loopmeas on locked.dat does not give the folder's locked.txt" >&2; exit 1; }

    # Same deck with only the step cap and the data file changed
    awk -v cap="$cap" '
        $1 == "tran" { if (NF != 5) exit 1; print $5 > "locked_cap.txt"; $5 = cap; ++tran }
        $1 == "wrdata" && $2 == "locked.dat" { $2 = "locked_fine.dat"; ++written }
        { print }
        END { exit !(tran == 1 && written == 1) }' locked.sp > locked_fine.sp ||
        { echo "error: $corner: locked.sp has no single tran line and locked.dat" >&2; exit 1; }
    echo "$corner: locked deck at a $cap cap in $work"
    /usr/bin/time -o locked_fine.cpu -f "%U %S" ngspice -b locked_fine.sp > locked_fine.log 2>&1 ||
        { echo "error: ngspice failed on $work/locked_fine.sp" >&2; exit 1; }
    if grep -Eqi '^error|timestep too small|simulation\(s\) aborted|no simulations run' locked_fine.log; then
        echo "error: ngspice reported an error in $work/locked_fine.log" >&2
        exit 1
    fi
    # A run cut short would move the measured window without a word
    [ "$(awk 'END { print $1 }' locked_fine.dat)" = "$(awk 'END { print $1 }' locked.dat)" ] ||
        { echo "error: $corner: locked_fine.dat does not end where locked.dat ends" >&2; exit 1; }
    "$bin/loopmeas" locked --data locked_fine.dat "${options[@]}" > locked_fine.txt
}

# ------------------------------------------------------------------------------
# Corners side by side, then both columns
# ------------------------------------------------------------------------------
mkdir -p "$out"
declare -A jobs
for corner in "$@"; do
    (rerun "$corner") > "$out/$corner.log" 2>&1 & jobs[$corner]=$!
done
failed=0
for corner in "$@"; do
    if ! wait "${jobs[$corner]}"; then
        failed=1
        echo "$corner failed:"
        cat "$out/$corner.log"
    fi
done
[ $failed = 0 ] || exit 1

for corner in "$@"; do
    work=$out/$corner
    coarse_cpu=$(cpu_of "$work/locked.cpu")
    fine_cpu=$(cpu_of "$work/locked_fine.cpu")
    echo
    echo "$corner, from $runs/$corner"
    awk -v coarse="$(cat "$work/locked_cap.txt")" -v fine="$cap" \
        -v coarse_cpu="$coarse_cpu" -v fine_cpu="$fine_cpu" '
        BEGIN { FS = " = " }
        FNR == NR { name[++count] = $1; before[$1] = $2; next }
        { after[$1] = $2 }
        END {
            printf "%-20s %14s %14s\n", "figure", coarse " cap", fine " cap"
            for (i = 1; i <= count; ++i) {
                if (before[name[i]] == "" || after[name[i]] == "") { missing = 1; continue }
                printf "%-20s %14s %14s\n", name[i], before[name[i]], after[name[i]]
            }
            printf "%-20s %14s %14s\n", "cpu_s", coarse_cpu, fine_cpu
            if (count == 0 || missing) { print "error: a figure is missing at one cap" > "/dev/stderr"; exit 1 }
        }' "$work/locked.txt" "$work/locked_fine.txt"
done

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# fit.sh  Ring, filter and divider runs fitted into one loop model file
# ------------------------------------------------------------------------------
# usage: benches/fit.sh OUT all
#        benches/fit.sh OUT band B V1 V2 V3 [V ...]
# Runs at the corner that signoff gives and writes OUT/fit.txt. "all" fits every
# band at Vlo, Vmid and Vhi; "band" fits band B and its neighbours at the given
# control voltages. Prints the fit figures and fit_cpu_s.
set -euo pipefail

usage() { echo "usage: benches/fit.sh OUT all | OUT band B V1 V2 V3 [V ...]" >&2; exit 2; }
[ $# -ge 2 ] || usage
out=$1
mode=$2
shift 2

root=$PWD
bin=$root/build/bin
header=${SIGNOFF_HEADER:?signoff sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?signoff sets SIGNOFF_NETLIST}
corner=${SIGNOFF_CORNER:?signoff sets SIGNOFF_CORNER}
vdd=${SIGNOFF_VDD:?signoff sets SIGNOFF_VDD}
fref=100e6
ring_step=7p
ring_run=4.5e-9
ring_run_low=5.5e-9
step_at=6e-9
step_run=12e-9

[ -x "$bin/loopmodel" ] || { echo "error: $bin/loopmodel is missing, run make first" >&2; exit 1; }
case $mode in
all)  [ $# -eq 0 ] || usage ;;
band) [ $# -ge 4 ] || usage ;;
*)    usage ;;
esac
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"
rm -f ./*.dat ./*.log ./*.cpu points.txt fit.txt

# ------------------------------------------------------------------------------
# Deck runner
# ------------------------------------------------------------------------------
# Every run here is niced by FIT_NICE (0 unless the caller sets it). The model
# bench sets 10, so that its fits leave the cores to the loop bench, the longest
# in a sign-off run, whose own fits and settling run lie on its longest path. The
# ring points run in two sessions side by side.
spice() {
    local name=$1 body=$2
    {
        echo "* $name at $corner"
        cat "$header" "$netlist"
        cat "$body"
        grep -qi '^\.end\s*$' "$body" || echo ".end"
    } > "$name.sp"
    if ! /usr/bin/time -o "$name.cpu" -f "%U %S" nice -n "${FIT_NICE:-0}" ngspice -b "$name.sp" > "$name.log" 2>&1; then
        echo "error: ngspice failed on $name, see $PWD/$name.log" >&2
        exit 1
    fi
    if grep -Eqi '^ *error|timestep too small|simulation\(s\) aborted|no simulations run|no such variable' "$name.log"; then
        echo "error: ngspice reported an error in $name, see $PWD/$name.log" >&2
        exit 1
    fi
}

figure() {
    local value
    value=$(awk -v key="$1" '$1 == key && $2 == "=" { value = $3 } END { print value }' "$2")
    [ -n "$value" ] || { echo "error: $2 prints no $1" >&2; exit 1; }
    echo "$value"
}

# ------------------------------------------------------------------------------
# Control references: the forced levels and their settling
# ------------------------------------------------------------------------------
tail -n +2 "$root/benches/ctrl_ref.sp" > ctrl_ref.body
spice ctrl_ref ctrl_ref.body
vlo=$(figure vlo_v ctrl_ref.log)
vmid=$(figure vmid_v ctrl_ref.log)
vhi=$(figure vhi_v ctrl_ref.log)

# ------------------------------------------------------------------------------
# Ring points and the control step, two ngspice sessions
# ------------------------------------------------------------------------------
if [ "$mode" = all ]; then
    bands=$(seq 0 15)
    voltages="$vlo $vmid $vhi"
else
    centre=$1
    shift
    bands=""
    for band in $((centre - 1)) "$centre" $((centre + 1)); do
        [ "$band" -ge 0 ] && [ "$band" -le 15 ] && bands="$bands $band"
    done
    voltages="$*"
fi

bit() { awk -v code="$1" -v weight="$2" -v vdd="$vdd" 'BEGIN { print (int(code / weight) % 2) * vdd }'; }

# Run table: name, band, vctrl, stop time, step current. The six lowest bands run
# 1 ns longer, so that the slow corner still gives five cycles after 1 ns.
: > runs.txt
index=0
for band in $bands; do
    stop=$ring_run
    [ "$band" -lt 6 ] && stop=$ring_run_low
    for voltage in $voltages; do
        echo "ring_$index $band $voltage $stop 0" >> runs.txt
        echo "$band $voltage ring_$index.dat" >> points.txt
        index=$((index + 1))
    done
done

# Vlo to Vhi at the middle band (or the chosen one)
step_band=${centre:-8}
current=$(awk -v low="$vlo" -v high="$vhi" 'BEGIN { print (high - low) / 1000 }')
echo "step $step_band $vlo $step_run $current" >> runs.txt

ring_session() {
    local name=$1 cap=$2 run band voltage stop step
    shift 2
    {
        echo ".param band=0 vctrl_set=$vlo"
        echo ".include $root/benches/ring.cir"
        echo ".include $root/benches/fit_ring.cir"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        while read -r run band voltage stop step; do
            printf '%s\n' "$@" | grep -qx "$run" || continue
            echo "alter vb0 dc = $(bit "$band" 1)"
            echo "alter vb1 dc = $(bit "$band" 2)"
            echo "alter vb2 dc = $(bit "$band" 4)"
            echo "alter vb3 dc = $(bit "$band" 8)"
            echo "alter vctl dc = $voltage"
            echo "alter @istep[pulse] = [ 0 $step $step_at 20p 20p 1 2 ]"
            echo "tran $cap $stop 0 $cap"
            echo "wrdata $run.dat bufp bufn divp divn clk2 vctrl"
        done < runs.txt
        echo ".endc"
    } > "$name.body"
    rm -f "${@/%/.dat}"
    {
        echo "* $name at $corner"
        cat "$header" "$netlist" "$name.body"
        echo ".end"
    } > "$name.sp"
    /usr/bin/time -o "$name.cpu" -f "%U %S" nice -n "${FIT_NICE:-0}" ngspice -b "$name.sp" > "$name.log" 2>&1 || true
}

# Runs whose waveform is missing or stops short of its end time
unfinished() {
    local run band voltage stop step
    while read -r run band voltage stop step; do
        [ -s "$run.dat" ] && awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= 0.999 * stop) }' \
            "$run.dat" 2> /dev/null || echo "$run"
    done < runs.txt
}

# ngspice stops a few runs on a timestep failure in an HBT during the start-up kick,
# mostly at the fast corner. Those runs are repeated once at a 5 ps cap, and a second
# stop, or any other error, fails the fit.
mapfile -t all < <(cut -d' ' -f1 runs.txt)
half=$(( (${#all[@]} + 1) / 2 ))
ring_session ring_a "$ring_step" "${all[@]:0:half}" & first=$!
ring_session ring_b "$ring_step" "${all[@]:half}" & second=$!
wait "$first"
wait "$second"
mapfile -t again < <(unfinished)
if [ "${#again[@]}" -gt 0 ]; then
    echo "fit: repeating ${again[*]} at a 5 ps step cap" >&2
    ring_session ring_retry 5p "${again[@]}"
    mapfile -t lost < <(unfinished)
    if [ "${#lost[@]}" -gt 0 ]; then
        echo "error: no whole waveform for ${lost[*]}, see $PWD/ring_retry.log" >&2
        exit 1
    fi
fi
# A stopped run leaves ngspice's "incomplete or empty netlist" behind it in its
# session's log (loop bench at fast, failure note 71); it counts only where no
# run was repeated.
aftermath='no such vector'
[ "${#again[@]}" -gt 0 ] && aftermath='no such vector|incomplete or empty netlist'
for log in ring_a.log ring_b.log ring_retry.log; do
    [ -f "$log" ] || continue
    if grep -Ei '^ *error' "$log" | grep -Evi "$aftermath" | grep -q .; then
        echo "error: ngspice reported an error in $PWD/$log" >&2
        exit 1
    fi
done

# The step must have reached vctrl through the 1 kohm source resistor.
awk -v at="$step_at" -v low="$vlo" -v high="$vhi" '
    NR == 1 { next }
    $1 < at - 0.5e-9 { before = $NF }
    $1 > at + 1e-9   { after = $NF }
    END {
        if (before == "" || after == "" || (before - low)^2 > 1e-6 || (after - high)^2 > 1e-6) {
            printf "error: the control step ran from %s to %s V, not %s to %s V\n", before, after, low, high > "/dev/stderr"
            exit 1
        }
    }' step.dat

# ------------------------------------------------------------------------------
# Divider chain and filter
# ------------------------------------------------------------------------------
{
    echo ".include $root/benches/fit_divider.cir"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 15p 12n 0 15p"
    echo "wrdata divider.dat clk_p4 cnt_p4 fb_p4 clk_p5 cnt_p5 fb_p5 clk_p6 cnt_p6 fb_p6 clk_p7 cnt_p7 fb_p7"
    echo ".endc"
} > divider.body
spice divider divider.body

# Only the MSSF bench's curve and update decks: the sharing and ripple decks print
# nothing that the model reads.
: > mssf.log
for part in curve update; do
    spice "mssf_$part" "$root/benches/mssf_$part.cir"
    sed -n 's/^figure \([a-z0-9_]*\) = \(.*\)$/\1 = \2/p' "mssf_$part.log" >> mssf.log
done

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
"$bin/loopmodel" fit --corner "$corner" --vdd "$vdd" --fref "$fref" --ring points.txt \
    --from 1.0e-9 --step step.dat --step-at "$step_at" --divider divider.dat \
    --filter mssf.log --hold ctrl_ref.log --out fit.txt
echo "fit_cpu_s = $(awk '$1 ~ /^[0-9.]+$/ { total += $1 + $2 } END { print total }' ./*.cpu)"

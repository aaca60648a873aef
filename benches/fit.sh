#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# fit.sh  Ring, filter and divider runs fitted into one loop model file
# ------------------------------------------------------------------------------
# usage: benches/fit.sh OUT all
#        benches/fit.sh OUT band B V1 V2 V3 [V ...]
# Runs at the corner that signoff gives and writes OUT/fit.txt. "all" fits every
# band at Vlo, Vmid and Vhi; "band" fits band B alone at the given control
# voltages. Prints the fit figures, ring_steps_min and fit_cpu_s.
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
ring_from=1.0e-9
step_at=6e-9
step_run=12e-9

for tool in loopmodel freqmeas; do
    [ -x "$bin/$tool" ] || { echo "error: $bin/$tool is missing, run make first" >&2; exit 1; }
done
case $mode in
all)  [ $# -eq 0 ] || usage ;;
band) [ $# -ge 4 ] && [[ $1 =~ ^[0-9]+$ ]] && [ "$1" -le 15 ] || usage ;;
*)    usage ;;
esac
if [ -n "${FIT_RING_CAP:-}" ] && ! awk -v cap="$FIT_RING_CAP" 'BEGIN {
        exit !(cap ~ /^[0-9.]+[eE]-[0-9]+$/ && cap >= 1e-12 && cap <= 50e-12) }'; then
    echo "error: FIT_RING_CAP=$FIT_RING_CAP is not a cap in seconds from 1e-12 to 50e-12" >&2
    exit 2
fi

# Band mode's control voltages
if [ "$mode" = band ]; then
    band_chosen=$1
    shift
    # A voltage within 10 mV of one given before it is not run. Two points that
    # close would give the ring table a slope made of fit noise.
    band_voltages=$(printf '%s\n' "$@" | awk '
        $1 !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ {
            print "error: control voltage " $1 " is not a number" > "/dev/stderr"
            bad = 1
            exit 1
        }
        {
            for (k = 1; k <= n; ++k)
                if (($1 - kept[k])^2 < 1e-4) {
                    print "fit: " $1 " V lies within 10 mV of " kept[k] " V and is not run" > "/dev/stderr"
                    next
                }
            kept[++n] = $1 + 0
            print $1
        }
        END {
            if (bad) exit 1
            if (n < 3) { print "error: band mode needs three control voltages 10 mV or more apart" > "/dev/stderr"; exit 1 }
        }')
fi

# ------------------------------------------------------------------------------
# Ring frequency estimate
# ------------------------------------------------------------------------------
# Band 0 at Vlo and band 15 at Vhi (Hz): the settled frequencies of this fit's
# own runs on the extracted ring (make trim-map on the re-sized comb), raised by
# the 0.8 % start-up drift seen at fast. A run's estimate lies on a geometric
# comb between the two ends, and each band spans 8 % from Vlo to Vhi. A corner
# without a row fails the fit. The crossing slow_cold (make crossings) takes the
# bands bench's ends there, 1.066 and 2.836 GHz, raised the same way.
#
# Each ring run lasts ring_run, or ring_run_low in the six lowest bands, so that
# the slowest ring of the corner still gives five cycles after ring_from. The
# ring at slow_cold also starts later, so its runs are longer.
band_span=0.08
ring_run=4.5e-9
ring_run_low=5.5e-9
case $corner in
tt)        comb_low=1.368e9  comb_high=3.393e9 ;;
slow)      comb_low=1.247e9  comb_high=2.897e9 ;;
fast)      comb_low=1.557e9  comb_high=3.947e9 ;;
slow_cold) comb_low=1.075e9  comb_high=2.859e9  ring_run=6e-9  ring_run_low=8e-9 ;;
*)         echo "error: no ring frequency estimate for corner $corner" >&2; exit 1 ;;
esac

# Every ring run keeps 50 steps in a cycle at 1.05 times its estimate. Against
# the 48 ring runs and the step run at fast, the estimate fell at most 1.3 % short.
# A caller can set FIT_RING_CAP (in seconds, such as 7e-12) to run every ring
# point at the cap of its own transistor runs, because the settled frequency
# moves by about 0.1 % between caps of 5 and 11 ps. The 50-step guard below holds
# either way.
ring_cap() {
    if [ -n "${FIT_RING_CAP:-}" ]; then
        echo "$FIT_RING_CAP"
        return
    fi
    awk -v band="$1" -v voltage="$2" -v low="$vlo" -v high="$vhi" -v f0="$comb_low" \
        -v f15="$comb_high" -v span="$band_span" 'BEGIN {
        step = (f15 / (f0 * (1 + span))) ^ (1 / 15)
        place = (voltage - low) / (high - low)
        if (place < 0) place = 0
        estimate = f0 * step ^ band * (1 + span * place)
        printf "%.4g\n", 1 / (50 * 1.05 * estimate)
    }'
}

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
    bands=$band_chosen
    voltages=$band_voltages
fi

bit() { awk -v code="$1" -v weight="$2" -v vdd="$vdd" 'BEGIN { print (int(code / weight) % 2) * vdd }'; }

# Run table: name, band, vctrl, stop time, step current, step cap
: > runs.txt
index=0
for band in $bands; do
    stop=$ring_run
    [ "$band" -lt 6 ] && stop=$ring_run_low
    for voltage in $voltages; do
        echo "ring_$index $band $voltage $stop 0 $(ring_cap "$band" "$voltage")" >> runs.txt
        echo "$band $voltage ring_$index.dat" >> points.txt
        index=$((index + 1))
    done
done

# Vlo to Vhi at the middle band (or the chosen one), capped for Vhi
step_band=8
[ "$mode" = band ] && step_band=$bands
current=$(awk -v low="$vlo" -v high="$vhi" 'BEGIN { print (high - low) / 1000 }')
echo "step $step_band $vlo $step_run $current $(ring_cap "$step_band" "$vhi")" >> runs.txt

ring_session() {
    local name=$1 run band voltage stop step cap
    shift
    {
        echo ".param band=0 vctrl_set=$vlo"
        echo ".include $root/benches/ring.cir"
        echo ".include $root/benches/fit_ring.cir"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        while read -r run band voltage stop step cap; do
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
    local run band voltage stop step cap
    while read -r run band voltage stop step cap; do
        [ -s "$run.dat" ] && awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= 0.999 * stop) }' \
            "$run.dat" 2> /dev/null || echo "$run"
    done < runs.txt
}

# Fewest steps that a cycle of the run kept after 1 ns, from its shortest period
# and its cap
steps_of() {
    local run=$1 cap steps
    cap=$(awk -v run="$run" '$1 == run { print $6 }' runs.txt)
    steps=$("$bin/freqmeas" --data "$run.dat" --col1 bufp --col2 bufn --from "$ring_from" --cap "$cap" |
        awk '$1 == "steps_min" { print $3 }')
    [ -n "$steps" ] || { echo "error: no steps a cycle for $run, see $PWD/$run.dat" >&2; return 1; }
    echo "$steps"
}

fewer_than() {
    awk -v value="$1" -v limit="$2" 'BEGIN { exit !(value < limit) }'
}

# New cap for a repeated run
recap() {
    awk -v run="$1" -v cap="$2" '$1 == run { $6 = cap } { print }' runs.txt > runs.new
    mv runs.new runs.txt
}

# Sessions of equal length in steps, each run in turn from the longest going to
# the session with fewer
mapfile -t all < <(cut -d' ' -f1 runs.txt)
mapfile -t session_a < <(awk '{ print $4 / $6, $1 }' runs.txt | sort -gr |
    awk '{ if (a <= b) { a += $1; print $2 } else b += $1 }')
mapfile -t session_b < <(awk '{ print $4 / $6, $1 }' runs.txt | sort -gr |
    awk '{ if (a <= b) a += $1; else { b += $1; print $2 } }')
ring_session ring_a "${session_a[@]}" & first=$!
ring_session ring_b "${session_b[@]}" & second=$!
wait "$first"
wait "$second"

# ngspice stops a few runs on a timestep failure in an HBT during the start-up kick,
# mostly at the fast corner. Those runs are repeated once at 5 ps or 5/7 of their
# cap, whichever is less (5 ps ran every stopped 7 ps run). A run that ran faster
# than its estimate and kept fewer than 50 steps in a cycle is repeated once at a
# cap that gives 52 in its shortest cycle. A second failure, or any other error,
# fails the fit.
mapfile -t stopped < <(unfinished)
short=()
for run in "${all[@]}"; do
    [[ " ${stopped[*]} " == *" $run "* ]] && continue
    steps=$(steps_of "$run")
    if fewer_than "$steps" 50; then
        short+=("$run")
        recap "$run" "$(awk -v run="$run" -v steps="$steps" '$1 == run { printf "%.4g", $6 * steps / 52 }' runs.txt)"
    fi
done
for run in "${stopped[@]}"; do
    recap "$run" "$(awk -v run="$run" '$1 == run { cap = $6 * 5 / 7; printf "%.4g", cap < 5e-12 ? cap : 5e-12 }' runs.txt)"
done
again=("${stopped[@]}" "${short[@]}")

# A band's gain is read from the slope through its points, and the settled
# frequency moves by about 0.1 % between caps of 5 and 11 ps, which is 1 to 2 %
# of a band's slope. So in a band with a repeated run every point runs at the
# band's finest cap, and a point at another cap is run again (failure note 115).
if [ "${#again[@]}" -gt 0 ]; then
    while read -r run cap; do
        recap "$run" "$cap"
        [[ " ${again[*]} " == *" $run "* ]] || again+=("$run")
    done < <(awk -v repeated=" ${again[*]} " '
        $1 ~ /^ring_/ {
            band[$1] = $2
            cap[$1] = $6
            names[++n] = $1
            if (!($2 in finest) || $6 + 0 < finest[$2]) finest[$2] = $6 + 0
            if (index(repeated, " " $1 " ")) touched[$2] = 1
        }
        END {
            for (k = 1; k <= n; ++k) {
                b = band[names[k]]
                if ((b in touched) && (cap[names[k]] + 0 != finest[b] || index(repeated, " " names[k] " ")))
                    print names[k], cap[names[k]] + 0 == finest[b] ? cap[names[k]] : finest[b]
            }
        }' runs.txt)
fi
if [ "${#again[@]}" -gt 0 ]; then
    echo "fit: repeating ${again[*]} at a finer step cap" >&2
    ring_session ring_retry "${again[@]}"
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
[ "${#stopped[@]}" -gt 0 ] && aftermath='no such vector|incomplete or empty netlist'
for log in ring_a.log ring_b.log ring_retry.log; do
    [ -f "$log" ] || continue
    if grep -Ei '^ *error' "$log" | grep -Evi "$aftermath" | grep -q .; then
        echo "error: ngspice reported an error in $PWD/$log" >&2
        exit 1
    fi
done

# Fewest steps a cycle over every run kept
steps_min=
for run in "${all[@]}"; do
    steps=$(steps_of "$run")
    if [ -z "$steps_min" ] || fewer_than "$steps" "$steps_min"; then
        steps_min=$steps
    fi
done
echo "ring_steps_min = $steps_min"
if fewer_than "$steps_min" 50; then
    echo "error: a ring run kept $steps_min steps in a cycle, fewer than 50 (caps in $PWD/runs.txt)" >&2
    exit 1
fi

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

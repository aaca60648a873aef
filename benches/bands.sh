#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# bands.sh  Ring frequency at every band and both control limits
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
bin=${TULIP_BIN:-$root/build/bin}
for program in bandsum freqmeas; do
    [ -x "$bin/$program" ] || { echo "error: $bin/$program is missing, run make first" >&2; exit 1; }
done
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"
vdd=${SIGNOFF_VDD:?}

# ------------------------------------------------------------------------------
# Wire capacitance at its own corner
# ------------------------------------------------------------------------------
# The extraction is nominal at every corner. An argument scales every extracted
# capacitor of the vco (Cw lines) by that factor, for the kit's wire corners of
# 1.1 at slow and 0.9 at fast (make wire-corner); a netlist with none fails.
netlist=${SIGNOFF_NETLIST:?}
wire_scale=${1:-}
if [ -n "$wire_scale" ]; then
    [[ $wire_scale =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "error: bad wire scale '$wire_scale'" >&2; exit 1; }
    awk -v scale="$wire_scale" '
        /^\.subckt vco / { inside = 1 }
        /^\.ends/ { inside = 0 }
        inside && /^Cw/ && NF == 4 { $4 = sprintf("%.6g", $4 * scale); scaled++ }
        { print }
        END { if (!scaled) exit 1 }' "$netlist" > cells_wire.spice ||
        { echo "error: no extracted vco capacitor to scale in $netlist" >&2; exit 1; }
    netlist=$PWD/cells_wire.spice
    echo "wire_scale = $wire_scale"
fi

# ------------------------------------------------------------------------------
# Comb at each corner
# ------------------------------------------------------------------------------
# The comb f0 step^code span^limit (band 0 at Vlo, ratio from band to band, Vhi
# over Vlo) sizes each run's step cap and length, never a figure. Each comb is a
# log fit to the 32 Vlo and Vhi ring runs of the model bench's fit at its corner
# (extracted ring, make trim-map on the re-sized comb), raised until it lies at or
# above every run. Refit the combs whenever the ring changes. A run faster than
# its comb is repeated at a finer cap (refined_runs), so it costs its time twice.
#
#        process  res  cap  hbt  temp   vdd     f0        step    span
combs='
tt       tt       typ  typ  typ    27   1.20    1.375e9   1.0573  1.0832
slow     ss       wcs  wcs  wcs   125   1.14    1.266e9   1.0531  1.0770
fast     ff       bcs  bcs  bcs   -40   1.26    1.559e9   1.0589  1.0804
'

# A corner in the list sets its cap for 2 % over its comb. A mismatch sample moves
# the comb by about 3.4 % (one sigma), so it takes 10 % more. Conditions that match
# no row (a crossing) take the fastest comb for the cap and the slowest for the
# length, with 20 % on each.
margin_corner=1.02
margin_sample=1.10
margin_other=1.20
steps_per_cycle=50

# The ring's frequency from 3 ns lay within 0.05 % of that from 4 ns and its halves
# agreed within 0.062 % (bands 0 and 15 at both limits, tt, slow and fast).
start=3e-9
write_from=2.9e-9
periods=5

# ------------------------------------------------------------------------------
# Run list
# ------------------------------------------------------------------------------
# plan CODE LIMIT FIXED_CAP prints the run's step cap and stop time. The run lasts
# 1.5 periods more than it measures, at the slowest frequency the margin allows,
# because the first whole period may begin up to one period after the start.
declare -A fixed_caps=()
declare -A fixed_stops=()

plan() {
    awk -v code="$1" -v limit="$2" -v fixed="$3" -v start="$start" -v periods="$periods" \
        -v steps="$steps_per_cycle" -v process="${SIGNOFF_PROCESS:?}" \
        -v res="${SIGNOFF_RES:-typ}" -v cap="${SIGNOFF_CAP:-typ}" -v hbt="${SIGNOFF_HBT:-typ}" \
        -v temp="${SIGNOFF_TEMP:?}" -v vdd="$vdd" -v seed="${SIGNOFF_SEED:-}" \
        -v corner_margin="$margin_corner" -v sample_margin="$margin_sample" \
        -v other_margin="$margin_other" '
    NF == 10 {
        comb = $8 * $9 ^ code * $10 ^ limit
        if (highest == "" || comb > highest) highest = comb
        if (lowest == "" || comb < lowest) lowest = comb
        if ($2 == process && $3 == res && $4 == cap && $5 == hbt && $6 == temp + 0 &&
            $7 == vdd + 0) matched = comb
    }
    END {
        if (matched != "") {
            top = matched
            bottom = matched
            margin = corner_margin * (seed != "" ? sample_margin : 1)
        } else {
            top = highest
            bottom = lowest
            margin = other_margin * (seed != "" ? sample_margin : 1)
        }
        run_cap = 1 / (steps * margin * top)
        if (fixed > 0 && fixed < run_cap) run_cap = fixed
        printf "%.4g %.4g\n", run_cap, start + (periods + 1.5) * margin / bottom
    }' <<< "$combs"
}

# Each run starts from its operating point and is written from just before the
# start. A run listed in fixed_caps takes that cap where it is the smaller, and
# one listed in fixed_stops that stop time. Hold code 01 forces Vlo and 11 forces
# Vhi.
runs() {
    local point code limit run_cap stop bit level
    for point in "$@"; do
        code=${point%-*}
        limit=${point#*-}
        read -r run_cap stop < <(plan "$code" "$limit" "${fixed_caps[$point]:-0}")
        stop=${fixed_stops[$point]:-$stop}
        for bit in 0 1 2 3; do
            level=0
            if (( (code >> bit) & 1 )); then level=$vdd; fi
            echo "alter vb$bit dc = $level"
        done
        level=0
        if [ "$limit" = 1 ]; then level=$vdd; fi
        echo "alter vh1 dc = $level"
        echo "tran $run_cap $stop $write_from $run_cap"
        echo "wrdata band$code-$limit.dat bufp bufn"
    done
}

simulate() {
    local name=$1
    shift
    {
        echo "* bands at $SIGNOFF_CORNER"
        cat "${SIGNOFF_HEADER:?}" "$netlist" "$root/benches/bands.cir"
        echo ".control"
        echo "set noaskquit"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=12"
        echo "save bufp bufn"
        runs "$@"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    # A session whose run stopped on a timestep failure may end with a non-zero
    # status (faulted comb at fast, failure note 71); the stopped run is found
    # missing and repeated below. Any other non-zero status fails the bench.
    /usr/bin/time -o "$name.cpu" -f "%U %S" ngspice -b "$name.sp" > "$name.log" 2>&1 ||
        grep -qi 'simulation(s) aborted' "$name.log" || {
            echo "error: ngspice failed, see $PWD/$name.log" >&2
            exit 1
        }
}

missing() {
    local code limit
    for code in $(seq 0 15); do
        for limit in 0 1; do
            [ -s "band$code-$limit.dat" ] || echo "$code-$limit"
        done
    done
}

# At every kick that was tried, ngspice stopped a few runs at the fast corner on
# a timestep failure in an HBT during the kick, while no bias node moved by more
# than 0.4 mV. Those runs are repeated once at a 5 ps step cap, or their own cap
# where that is finer, which ran every such case, and a second stop fails the
# bench.
retry_cap=5e-12
again=()

repeat_stopped() {
    local name=$1
    local point
    local -a stopped lost
    mapfile -t stopped < <(missing)
    [ "${#stopped[@]}" -gt 0 ] || return 0
    echo "bands: repeating ${stopped[*]} at a 5 ps step cap" >&2
    for point in "${stopped[@]}"; do
        fixed_caps[$point]=$(awk -v own="${fixed_caps[$point]:-1}" -v most="$retry_cap" \
            'BEGIN { print (own < most ? own : most) }')
    done
    again+=("${stopped[@]}")
    simulate "$name" "${stopped[@]}"
    mapfile -t lost < <(missing)
    if [ "${#lost[@]}" -gt 0 ]; then
        echo "error: no waveform for ${lost[*]}, see $PWD/$name.log" >&2
        exit 1
    fi
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
rm -f band*-*.dat bands.txt bands_retry.* bands_refine.* bands_refine_retry.* bands_caps.txt
even=()
odd=()
for code in $(seq 0 15); do
    if (( code % 2 == 0 )); then
        even+=("$code-0" "$code-1")
    else
        odd+=("$code-0" "$code-1")
    fi
done

# Two sessions side by side, each one thread, the upper bands shared between them
simulate bands_a "${even[@]}" & first=$!
simulate bands_b "${odd[@]}" & second=$!
wait "$first" || exit 1
wait "$second" || exit 1
repeat_stopped bands_retry

# ------------------------------------------------------------------------------
# Runs too coarse or too short for their frequency
# ------------------------------------------------------------------------------
# A run faster than its comb allows, or much slower (a planted fault, a crossing),
# is repeated at a cap and length from its own frequency, so that the bench still
# gives its figures. Its first waveform is discarded.
refine=()
for code in $(seq 0 15); do
    for limit in 0 1; do
        point=$code-$limit
        read -r run_cap stop < <(plan "$code" "$limit" "${fixed_caps[$point]:-0}")
        read -r frequency counted < <("$bin/freqmeas" --data "band$point.dat" --col1 bufp \
            --col2 bufn --from "$start" |
            awk '$1 == "freq_hz" { f = $3 } $1 == "periods" { n = $3 } END { print f, n }')
        [ -n "$counted" ] || { echo "error: no frequency for run $point" >&2; exit 1; }
        read -r finer longer < <(awk -v frequency="$frequency" -v counted="$counted" \
            -v run_cap="$run_cap" -v steps="$steps_per_cycle" -v periods="$periods" \
            -v start="$start" -v margin="$margin_corner" 'BEGIN {
            finer = 1 / (frequency * run_cap) < steps ? 1 / (steps * margin * frequency) : 0
            longer = counted < periods ? start + (periods + 1.5) * margin / frequency : 0
            printf "%.4g %.4g\n", finer, longer
        }')
        [ "$finer" = 0 ] && [ "$longer" = 0 ] && continue
        [ "$finer" = 0 ] || fixed_caps[$point]=$finer
        [ "$longer" = 0 ] || fixed_stops[$point]=$longer
        refine+=("$point")
    done
done
if [ "${#refine[@]}" -gt 0 ]; then
    echo "bands: repeating ${refine[*]} at a finer step cap or for longer" >&2
    for point in "${refine[@]}"; do
        rm -f "band$point.dat"
    done
    simulate bands_refine "${refine[@]}"
    repeat_stopped bands_refine_retry
fi

# Any other ngspice error fails the bench. A stopped run leaves "no such vector
# bufp" behind it, and may leave "incomplete or empty netlist", which count only
# where a run was repeated.
logs=()
for name in bands_a bands_b bands_retry bands_refine bands_refine_retry; do
    [ -f "$name.log" ] && logs+=("$name.log")
done
aftermath='no such vector bufp'
[ "${#again[@]}" -gt 0 ] && aftermath='no such vector bufp|incomplete or empty netlist'
if grep -hEi '^error' "${logs[@]}" | grep -Evi "$aftermath" | grep -q .; then
    echo "error: ngspice reported an error, see ${logs[*]} in $PWD" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
# The cap of each waveform kept, for its steps a cycle
for code in $(seq 0 15); do
    for limit in 0 1; do
        read -r run_cap stop < <(plan "$code" "$limit" "${fixed_caps[$code-$limit]:-0}")
        echo "$code $limit $run_cap"
    done
done > bands_caps.txt

# 5 periods from the start, whose halves must agree within 0.2 % (2 % of a band)
"$bin/bandsum" --data . --from "$start" --periods "$periods" --agree-pct 0.2 \
    --table bands.txt --step-caps bands_caps.txt --min-steps "$steps_per_cycle"
echo "retried_runs = ${#again[@]}"
echo "refined_runs = ${#refine[@]}"
echo "cpu_s = $(cat bands_*.cpu 2>/dev/null | awk '{ total += $1 + $2 } END { print total }')"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# monitor.sh  Monitor count at bands 0, 8 and 15 with co-simulated logic
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
bin=${TULIP_BIN:-$root/build/bin}
[ -x "$bin/monmeas" ] || { echo "error: $bin/monmeas is missing, run make first" >&2; exit 1; }
for tool in iverilog ngspice; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
header=${SIGNOFF_HEADER:?signoff sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?signoff sets SIGNOFF_NETLIST}
corner=${SIGNOFF_CORNER:?signoff sets SIGNOFF_CORNER}
vdd=${SIGNOFF_VDD:?signoff sets SIGNOFF_VDD}
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"
started=$(date +%s.%N)

calc() { awk "BEGIN { print $* }"; }

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
bands="0 8 15"
fref=100e6
cycles=32
steps_per_cycle=50

# The ring kicked at 0.1 ns holds its frequency within 0.05 % from 3 ns (bands
# bench), so the first ref edge, which opens the window, comes at 4 ns. The
# count is latched two periods after the window closes and read 3 ns later.
ref_delay=4e-9
write_from=3.5e-9
stop=$(calc "$ref_delay + ($cycles + 2) / $fref + 3e-9")

# ------------------------------------------------------------------------------
# Step cap from the bands bench's comb
# ------------------------------------------------------------------------------
# The comb f0 step^code span^limit lies at or above every ring run of its corner,
# so a run at Vmid (limit 0.5) whose cap keeps 50 steps a cycle of the comb keeps
# them on the ring. Conditions that match no row take the fastest comb with 20 %
# more. The steps a ring cycle are checked on the run itself. At twice the steps
# (band 0 at tt) the count stayed at 227 and the expected count moved by 0.08.
combs=$(sed -n "/^combs='/,/^'/p" "$root/benches/bands.sh" | awk 'NF == 10')
[ -n "$combs" ] || { echo "error: no comb read from benches/bands.sh" >&2; exit 1; }

ring_cap() {
    awk -v code="$1" -v steps="$steps_per_cycle" -v process="${SIGNOFF_PROCESS:?}" \
        -v res="${SIGNOFF_RES:-typ}" -v cap="${SIGNOFF_CAP:-typ}" -v hbt="${SIGNOFF_HBT:-typ}" \
        -v temp="${SIGNOFF_TEMP:?}" -v vdd="$vdd" '
    NF == 10 {
        comb = $8 * $9 ^ code * $10 ^ 0.5
        if (highest == "" || comb > highest) highest = comb
        if ($2 == process && $3 == res && $4 == cap && $5 == hbt && $6 == temp + 0 &&
            $7 == vdd + 0) matched = comb
    }
    END {
        top = matched != "" ? 1.02 * matched : 1.2 * highest
        printf "%.4g\n", 1 / (steps * top)
    }' <<< "$combs"
}

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
rm -f monitor_logic.vvp band*.sp band*.log band*.dat band*.cpu band*.txt band*.failure worst.txt
iverilog -g2012 -o monitor_logic.vvp "$root/benches/monitor_logic.sv" \
    "$root/rtl/tulip_window.sv" "$root/rtl/tulip_carry_counter.sv" > logic.log 2>&1 ||
    { cat logic.log >&2; echo "error: iverilog failed" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Runs, one thread each, side by side
# ------------------------------------------------------------------------------
simulate() {
    local band=$1 run_cap=$2
    {
        echo "* monitor at $corner, band $band"
        cat "$header" "$netlist"
        echo ".param band=$band vctrl_set={vdd/2} ref_delay=$ref_delay"
        echo ".model monitor_logic d_cosim simulation=\"ivlng\" sim_args=[\"$PWD/monitor_logic.vvp\"] delay=100p"
        echo ".include $root/benches/ring.cir"
        echo ".include $root/benches/monitor.cir"
        echo ".control"
        echo "set num_threads=1"
        echo "set noaskquit"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=12"
        echo "save ref gate clk2 done count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11"
        echo "tran $run_cap $stop $write_from $run_cap"
        echo "wrdata band$band.dat ref gate clk2 done count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11"
        echo ".endc"
        echo ".end"
    } > "band$band.sp"
    # A failure is kept in band*.failure and printed by the caller, which repeats
    # a run stopped in the start-up kick first
    rm -f "band$band.failure"
    /usr/bin/time -o "band$band.cpu" -f "%U %S" ngspice -b "band$band.sp" > "band$band.log" 2>&1 || {
        echo "error: ngspice failed at band $band, see $PWD/band$band.log" > "band$band.failure"
        return 1
    }
    if grep -Ei '^error' "band$band.log" | grep -q .; then
        echo "error: ngspice reported an error at band $band, see $PWD/band$band.log" > "band$band.failure"
        return 1
    fi
    [ -s "band$band.dat" ] || { echo "error: no waveform at band $band" > "band$band.failure"; return 1; }
}

report() {
    local band
    for band in "$@"; do
        [ -s "band$band.failure" ] && cat "band$band.failure" >&2
    done
    return 0
}

declare -A caps=()
side_by_side() {
    local band status=0
    local -a jobs=()
    for band in "$@"; do
        simulate "$band" "${caps[$band]}" & jobs+=($!)
    done
    for band in "${jobs[@]}"; do
        wait "$band" || status=1
    done
    return $status
}

measure() {
    "$bin/monmeas" band --data "band$1.dat" --band "$1" --vdd "$vdd" --fref "$fref" \
        --cycles "$cycles" --cap "${caps[$1]}" > "band$1.txt"
}

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

# ngspice stops a few ring runs at the fast corner on a timestep failure in an
# HBT during the start-up kick, as the bands bench and the fit meet too. Such a
# run is repeated once at 5 ps or 5/7 of its cap, whichever is less, and its
# first run's time counts. Any other failure, or a second stop, fails the bench.
stopped_in_kick() {
    [ ! -s "band$1.dat" ] && awk '
        /[Tt]imestep too small; time = / {
            at = $0
            sub(/.*time = /, "", at)
            sub(/,.*/, "", at)
            if (at + 0 < 1e-9) found = 1
        }
        END { exit !found }' "band$1.log"
}

for band in $bands; do
    caps[$band]=$(ring_cap "$band")
done
stopped=()
if ! side_by_side $bands; then
    for band in $bands; do
        [ -s "band$band.failure" ] || continue
        stopped_in_kick "$band" || { report $bands; exit 1; }
        caps[$band]=$(awk -v cap="${caps[$band]}" 'BEGIN { finer = cap * 5 / 7; print (finer < 5e-12 ? finer : 5e-12) }')
        mv "band$band.cpu" "band$band.stopped.cpu"
        mv "band$band.log" "band$band.stopped.log"
        stopped+=("$band")
    done
    [ "${#stopped[@]}" -gt 0 ] || { echo "error: a band run failed with no record of why" >&2; exit 1; }
    echo "monitor: repeating bands ${stopped[*]}, stopped in the start-up kick, at a finer step cap" >&2
    side_by_side "${stopped[@]}" || { report "${stopped[@]}"; exit 1; }
fi

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
# A run with fewer than 50 steps in its shortest ring cycle is repeated once at a
# cap from its own frequency, and its first run's time counts too.
finer=()
for band in $bands; do
    measure "$band"
    if [ "$(calc "$(figure ring_steps_min "band$band.txt") < $steps_per_cycle")" = 1 ]; then
        caps[$band]=$(calc "1 / ($steps_per_cycle * 1.02 * 2 * $(figure freq_div2_hz "band$band.txt"))")
        mv "band$band.cpu" "band$band.coarse.cpu"
        finer+=("$band")
    fi
done
if [ "${#finer[@]}" -gt 0 ]; then
    echo "monitor: repeating bands ${finer[*]} at a finer step cap" >&2
    side_by_side "${finer[@]}" || { report "${finer[@]}"; exit 1; }
    for band in "${finer[@]}"; do
        measure "$band"
    done
fi
results=()
for band in $bands; do
    results+=("band$band.txt")
done
"$bin/monmeas" worst --bands "${bands// /,}" "${results[@]}" > worst.txt

for band in $bands; do
    sed -n -e "s/^\(count\|expected\|error\|freq_div2_hz\|ring_steps_min\) = /\1_band$band = /p" "band$band.txt"
done
cat worst.txt
for band in $bands; do
    echo "cpu_band${band}_s = $(cat band$band.*cpu | awk '{ total += $1 + $2 } END { print total }')"
done
echo "refined_runs = ${#finer[@]}"
echo "stopped_runs = ${#stopped[@]}"
echo "cpu_s = $(cat band*.cpu | awk '{ total += $1 + $2 } END { print total }')"
echo "wall_s = $(calc "$(date +%s.%N) - $started")"

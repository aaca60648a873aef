#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# bands.sh  Ring frequency at every band and both control limits
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
bin=${TULIP_BIN:-$root/build/bin}
[ -x "$bin/bandsum" ] || { echo "error: $bin/bandsum is missing, run make first" >&2; exit 1; }
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"
vdd=${SIGNOFF_VDD:?}

# Comb estimate at tt and Vmid. It sizes each run's step and length, never a figure.
comb_f0=1.42e9
comb_step=1.0558

# ------------------------------------------------------------------------------
# Run list
# ------------------------------------------------------------------------------
# Each run starts from its operating point and is written from 3.9 ns. The step
# cap gives 50 steps a cycle at 1.25 times the estimate, which covers the fast
# corner and Vhi, or takes the cap given. The run lasts 8 ns, or 11.5 periods
# past 4 ns at 0.85 times the estimate where that is longer, so that 10 whole
# periods fit. Hold code 01 forces Vlo and 11 forces Vhi.
runs() {
    local fixed_cap=$1
    shift
    local point code limit
    for point in "$@"; do
        code=${point%-*}
        limit=${point#*-}
        awk -v code="$code" -v limit="$limit" -v vdd="$vdd" -v f0="$comb_f0" -v step="$comb_step" \
            -v fixed="$fixed_cap" 'BEGIN {
            estimate = f0 * step ^ code * (0.95 + 0.1 * limit)
            cap = fixed > 0 ? fixed : 1 / (50 * 1.25 * estimate)
            stop = 4e-9 + 11.5 / (0.85 * estimate)
            if (stop < 8e-9) stop = 8e-9
            for (bit = 0; bit < 4; ++bit)
                printf "alter vb%d dc = %g\n", bit, vdd * (int(code / 2 ^ bit) % 2)
            printf "alter vh1 dc = %g\n", vdd * limit
            printf "tran %.4g %.4g 3.9e-9 %.4g\n", cap, stop, cap
            printf "wrdata band%d-%d.dat bufp bufn\n", code, limit
        }'
    done
}

simulate() {
    local name=$1
    shift
    {
        echo "* bands at $SIGNOFF_CORNER"
        cat "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "$root/benches/bands.cir"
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

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
rm -f band*-*.dat bands.txt bands_retry.*
all=()
for code in $(seq 0 15); do
    all+=("$code-0" "$code-1")
done
# Two sessions side by side, each one thread
simulate bands_a 0 "${all[@]:0:16}" & first=$!
simulate bands_b 0 "${all[@]:16}" & second=$!
wait "$first" || exit 1
wait "$second" || exit 1

# At every kick that was tried, ngspice stopped a few runs at the fast corner on
# a timestep failure in an HBT during the kick, while no bias node moved by more
# than 0.4 mV. Those runs are repeated once at a 5 ps step cap, which ran every
# such case, and a second stop fails the bench.
mapfile -t again < <(missing)
if [ "${#again[@]}" -gt 0 ]; then
    echo "bands: repeating ${again[*]} at a 5 ps step cap" >&2
    simulate bands_retry 5e-12 "${again[@]}"
    mapfile -t lost < <(missing)
    if [ "${#lost[@]}" -gt 0 ]; then
        echo "error: no waveform for ${lost[*]}, see $PWD/bands_retry.log" >&2
        exit 1
    fi
fi

# Any other ngspice error fails the bench. A stopped run leaves "no such vector
# bufp" behind it, and may leave "incomplete or empty netlist", which count only
# where no run was repeated.
logs=(bands_a.log bands_b.log)
[ -f bands_retry.log ] && logs+=(bands_retry.log)
aftermath='no such vector bufp'
[ "${#again[@]}" -gt 0 ] && aftermath='no such vector bufp|incomplete or empty netlist'
if grep -hEi '^error' "${logs[@]}" | grep -Evi "$aftermath" | grep -q .; then
    echo "error: ngspice reported an error, see ${logs[*]} in $PWD" >&2
    exit 1
fi

# 10 periods from 4 ns, whose halves must agree within 0.2 % (2 % of a band)
"$bin/bandsum" --data . --from 4e-9 --periods 10 --agree-pct 0.2 --table bands.txt
echo "retried_runs = ${#again[@]}"
echo "cpu_s = $(cat bands_a.cpu bands_b.cpu bands_retry.cpu 2>/dev/null | awk '{ total += $1 + $2 } END { print total }')"

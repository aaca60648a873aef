#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh  Block benches at the crossings of the ranges
# ------------------------------------------------------------------------------
# usage: crossings.sh CONFIG OUT (make crossings)
set -uo pipefail

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
# A missed row makes signoff sim exit 1 as a crash does, so the status is kept
# and the summary tells the two apart from the figures and rows printed.
if [ "${1:-}" = --run ]; then
    config=$2
    out=$3
    bench=$4
    crossing=$5
    mkdir -p "$out/$bench"
    start=$(date +%s)
    OMP_NUM_THREADS=1 signoff sim "$config" "$bench" --corner "$crossing" --samples 0 \
        --out "$out/$bench/$crossing" -j 1 > "$out/$bench/$crossing.log" 2>&1
    status=$?
    echo "$status $(( $(date +%s) - start ))" > "$out/$bench/$crossing.status"
    echo "$bench at $crossing: exit $status after $(( $(date +%s) - start )) s"
    exit 0
fi

config=${1:?configuration}
out=${2:?output folder}
crossings=${CROSSINGS:?name the crossings}
benches=${CROSSING_BENCHES:?name the block benches}
ring_benches=${CROSSING_RING_BENCHES-}
model_at=${CROSSING_MODEL_AT-}
self=$(realpath "$0")
mkdir -p "$out"

# ------------------------------------------------------------------------------
# Ring benches, one at a time
# ------------------------------------------------------------------------------
# The bands bench runs two ngspice sessions side by side, so it takes both slots.
for bench in $ring_benches; do
    for crossing in $crossings; do
        bash "$self" --run "$config" "$out" "$bench" "$crossing"
    done
done

# ------------------------------------------------------------------------------
# Loop model, at the crossings named for it, one at a time
# ------------------------------------------------------------------------------
# Its fit runs two ngspice sessions as the bands bench does. It has a ring
# frequency estimate only at the crossings that benches/fit.sh lists.
for crossing in $model_at; do
    bash "$self" --run "$config" "$out" model "$crossing"
done

# ------------------------------------------------------------------------------
# Block benches, two at a time
# ------------------------------------------------------------------------------
for bench in $benches; do
    for crossing in $crossings; do
        echo "$bench $crossing"
    done
done | xargs -P 2 -n 2 bash "$self" --run "$config" "$out"

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
model=()
[ -n "$model_at" ] && model=(--bench-crossings "model=${model_at// /,}")
python3 "$(dirname "$self")/crossings_summary.py" --config "$config" --out "$out" \
    --crossings $crossings --benches $ring_benches $benches "${model[@]}"

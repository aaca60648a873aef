#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# plots.sh  Datasheet figures from named run folders
# ------------------------------------------------------------------------------
# Usage: doc/plots.sh KIND=FOLDER ...
#   bands=FOLDER  a bands bench folder at one corner (bands.txt, header.spice)
#   loop=FOLDER   a loop bench folder at one corner (step.txt, model_step.txt,
#                 locked.dat, header.spice)
#   layout=GDS    the drawn vco cell (make layout writes build/layout/vco.gds)
# Every PNG in doc/img is made here, from the folder named on the command line.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/doc/img
[ "$#" -gt 0 ] || { echo "usage: doc/plots.sh bands=FOLDER loop=FOLDER" >&2; exit 1; }
command -v gnuplot > /dev/null || { echo "error: gnuplot is missing (apt-get install gnuplot-nox)" >&2; exit 1; }
mkdir -p "$out"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

need() {
    [ -s "$1" ] || { echo "error: $1 is missing or empty" >&2; exit 1; }
}

param() {
    local value
    value=$(awk -v name="$2" '$1 == ".param" { split($2, pair, "="); if (pair[1] == name) { print pair[2]; exit } }' "$1")
    [ -n "$value" ] || { echo "error: no .param $2 in $1" >&2; exit 1; }
    echo "$value"
}

corner() {
    local name
    name=$(awk 'NR == 1 && $1 == "*" { print $2 }' "$1")
    [ -n "$name" ] || { echo "error: no corner name on the first line of $1" >&2; exit 1; }
    echo "$name"
}

# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------
# The bands bench forces vctrl to the ctrl_ref taps, which sit at 0.395 and
# 0.605 of vdd. The ring follows the log of a current ratio, so each band is a
# straight line on a log axis between its two measured points.

tuning_curves() {
    local folder=$1 vdd name
    need "$folder/bands.txt"
    need "$folder/header.spice"
    vdd=$(param "$folder/header.spice" vdd)
    name=$(corner "$folder/header.spice")

    awk -v vdd="$vdd" '
        NF != 3 || $1 !~ /^[0-9]+$/ || $2 <= 0 || $3 <= $2 { bad = 1; exit }
        { printf "%g %g %d\n%g %g %d\n\n\n", 0.395 * vdd, $2 / 1e9, $1, 0.605 * vdd, $3 / 1e9, $1; rows++ }
        END { if (bad || rows != 16) exit 1 }' "$folder/bands.txt" > "$scratch/bands.dat" || {
        echo "error: $folder/bands.txt does not hold 16 bands of code, f at Vlo, f at Vhi" >&2
        exit 1
    }

    gnuplot <<PLOT
set terminal pngcairo size 640,480 font ",10"
set output "$out/tuning_curves.png"
set xlabel "vctrl (V)"
set ylabel "ring frequency (GHz)"
set logscale y
set yrange [1.3:3.4]
set ytics (1.4, 1.6, 1.8, 2.0, 2.4, 2.8, 3.2)
set xrange [$(awk -v v="$vdd" 'BEGIN { print 0.37 * v }'):$(awk -v v="$vdd" 'BEGIN { print 0.66 * v }')]
set grid
set key off
set title "Band tuning at $name, bands bench (schematic)"
set for [f in "1.6 2.0 2.4 2.8"] arrow from graph 0, first f to graph 1, first f nohead dt 2 lc rgb "gray40"
plot "$scratch/bands.dat" using 1:2 with linespoints lw 1.5 pt 7 ps 0.5 lc rgb "navy", \
     "" using (\$1 + 0.004):2:(sprintf("%d", \$3)) every 2::1 with labels left font ",7"
PLOT
    echo "wrote $out/tuning_curves.png from $folder"
}

# ------------------------------------------------------------------------------
# Phase step and lock transient of the loop bench
# ------------------------------------------------------------------------------
# The step figure sets the transistor response (half the difference of the
# mirrored step runs) beside the model's answer to the same step from the same
# fit. The lock figure gives the fb offset at each ref edge of the locked run and
# vctrl over it.

loop_figures() {
    local folder=$1 name vdd periods
    for file in step.txt model_step.txt locked.dat header.spice; do need "$folder/$file"; done
    name=$(corner "$folder/header.spice")
    vdd=$(param "$folder/header.spice" vdd)

    awk -F' = ' '$1 ~ /^err_[0-9]+_ps$/ { k = substr($1, 5) + 0; print k, $2 }' "$folder/step.txt" |
        sort -n > "$scratch/step.dat"
    awk -F' = ' '$1 ~ /^err_[0-9]+_ps$/ { k = substr($1, 5) + 0; print k, $2 }' "$folder/model_step.txt" |
        sort -n > "$scratch/model.dat"
    [ -s "$scratch/step.dat" ] && [ -s "$scratch/model.dat" ] ||
        { echo "error: $folder holds no err_k_ps lines of the step runs and the model" >&2; exit 1; }

    gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "$out/phase_step.png"
set xlabel "reference period after the step"
set ylabel "fb phase error (ps)"
set grid
set key bottom right
set title "Phase step of 0.02 of a period at $name: loop bench (schematic) and loop model"
plot "$scratch/step.dat" using 1:2 with linespoints lw 1.5 pt 7 lc rgb "navy" title "transistors, mirrored step runs", \
     "$scratch/model.dat" using 1:2 with linespoints lw 1.5 pt 6 dt 2 lc rgb "dark-red" title "model, same fit"
PLOT
    echo "wrote $out/phase_step.png from $folder"

    # every whole reference period of the run: the longest count that loopmeas accepts
    for periods in $(seq 40 -1 20); do
        "$root/build/bin/loopmeas" step --data "$folder/locked.dat" --fref 100e6 --n 28 --vdd "$vdd" \
            --lock-ps 0 --periods "$periods" > "$scratch/offset.txt" 2> /dev/null && break
        rm -f "$scratch/offset.txt"
    done
    [ -s "$scratch/offset.txt" ] || { echo "error: $folder/locked.dat holds fewer than 20 reference periods" >&2; exit 1; }
    awk -F' = ' '$1 ~ /^err_[0-9]+_ps$/ { k = substr($1, 5) + 0; print k, $2 }' "$scratch/offset.txt" |
        sort -n > "$scratch/offset.dat"
    # vctrl as the slave holds it, 0.3 ns before each ref edge
    awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
        NR == 1 { for (i = 1; i <= NF; ++i) { if ($i == "vctrl") c = i; if ($i == "ref") r = i }
                  if (!c || !r) exit 1; next }
        { t[NR] = $1; v[NR] = $c
          if (NR > 2 && last < half && $r >= half) {
              for (k = NR; k > 2 && t[k] > $1 - 0.3e-9; --k) ;
              printf "%g %g\n", $1 * 1e9, v[k] * 1e3 }
          last = $r }' "$folder/locked.dat" > "$scratch/vctrl.dat" ||
        { echo "error: $folder/locked.dat has no vctrl or ref column" >&2; exit 1; }
    [ -s "$scratch/offset.dat" ] || { echo "error: no fb offsets in $folder/locked.dat" >&2; exit 1; }

    gnuplot <<PLOT
set terminal pngcairo size 640,480 font ",10"
set output "$out/lock_transient.png"
set multiplot layout 2,1 title "Locked run at $name, loop bench (schematic, 7 ps cap)"
set grid
set key off
set ylabel "fb after ref (ps)"
set xlabel "reference period"
plot "$scratch/offset.dat" using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "navy"
set ylabel "held vctrl (mV)"
set xlabel "time of the ref edge (ns)"
plot "$scratch/vctrl.dat" using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "dark-green"
unset multiplot
PLOT
    echo "wrote $out/lock_transient.png from $folder"
}

# ------------------------------------------------------------------------------
# Figures by kind
# ------------------------------------------------------------------------------

for pair in "$@"; do
    kind=${pair%%=*}
    folder=${pair#*=}
    if [ "$kind" = layout ]; then
        need "$folder"
        "${PYTHON_EXE:-python3}" "$root/layout/png.py" "$folder" "$out/vco_layout.png"
        echo "wrote $out/vco_layout.png from $folder"
        continue
    fi
    [ "$kind" != "$pair" ] && [ -d "$folder" ] || { echo "error: $pair is not KIND=FOLDER" >&2; exit 1; }
    case $kind in
        bands) tuning_curves "$folder" ;;
        loop)  loop_figures "$folder" ;;
        *)     echo "error: no figure is made from a $kind folder" >&2; exit 1 ;;
    esac
done

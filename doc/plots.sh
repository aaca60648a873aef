#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# plots.sh  Datasheet figures from named run folders
# ------------------------------------------------------------------------------
# Usage: doc/plots.sh KIND=FOLDER ...
#   bands=FOLDER  a bands bench folder at one corner (bands.txt, header.spice)
# Every PNG in doc/img is made here, from the folder named on the command line.
set -euo pipefail

out=$(dirname "$0")/img
[ "$#" -gt 0 ] || { echo "usage: doc/plots.sh bands=FOLDER" >&2; exit 1; }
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
# Figures by kind
# ------------------------------------------------------------------------------

for pair in "$@"; do
    kind=${pair%%=*}
    folder=${pair#*=}
    [ "$kind" != "$pair" ] && [ -d "$folder" ] || { echo "error: $pair is not KIND=FOLDER" >&2; exit 1; }
    case $kind in
        bands) tuning_curves "$folder" ;;
        *)     echo "error: no figure is made from a $kind folder" >&2; exit 1 ;;
    esac
done

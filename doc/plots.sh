#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# plots.sh  Datasheet plots from bands and loop runs
# ------------------------------------------------------------------------------
# Usage: doc/plots.sh BANDS_RUN_FOLDER LOOP_RUN_FOLDER
# The folders are signoff run folders holding bands.txt and loop.dat.
set -euo pipefail

bands=${1:?bands run folder}
loop=${2:?loop run folder}
out=$(dirname "$0")/img
mkdir -p "$out"
command -v gnuplot > /dev/null || { echo "error: gnuplot is missing (apt-get install gnuplot-nox)" >&2; exit 1; }
[ -f "$bands/bands.txt" ] || { echo "error: $bands/bands.txt is missing" >&2; exit 1; }
[ -f "$loop/loop.dat" ] || { echo "error: $loop/loop.dat is missing" >&2; exit 1; }
vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print; exit }' "$loop/header.spice")

# Tuning curves, each band from Vlo to Vhi
awk -v vdd="$vdd" '{ printf "%g %g\n%g %g\n\n", 0.15 * vdd, $2 / 1e9, 0.85 * vdd, $3 / 1e9 }' \
    "$bands/bands.txt" > "$out/.bands.tmp"
gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "$out/tuning_curves.png"
set xlabel "vctrl (V)"
set ylabel "ring frequency (GHz)"
set grid
set key off
set title "Band tuning, $(basename "$bands") (schematic)"
set for [f in "1.6 2.0 2.4 2.8"] arrow from graph 0, first f to graph 1, first f nohead dt 2 lc rgb "gray40"
plot "$out/.bands.tmp" with linespoints lw 1.5 pt 7 ps 0.5
PLOT

# Lock transient: vctrl and the fb lag behind ref
awk -v half="$(awk "BEGIN { print $vdd / 2 }")" '
    NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; next }
    {
        t = $col["time"]; r = $col["ref"]; f = $col["fb"]
        if (NR > 2 && rp < half && r >= half) last_ref = tp + (half - rp) * (t - tp) / (r - rp)
        if (NR > 2 && fp < half && f >= half && last_ref > 0) {
            edge = tp + (half - fp) * (t - tp) / (f - fp)
            printf "%g %g %g\n", edge * 1e9, (edge - last_ref) * 1e9, $col["vctrl"]
        }
        tp = t; rp = r; fp = f
    }' "$loop/loop.dat" > "$out/.lock.tmp"
gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "$out/lock_transient.png"
set xlabel "time (ns)"
set ylabel "fb lag behind ref (ns)"
set y2label "vctrl at the fb edge (V)"
set ytics nomirror
set y2tics
set grid
set title "Lock at 2.8 GHz, $(basename "$loop") (schematic, transistor loop)"
plot "$out/.lock.tmp" using 1:2 with linespoints pt 7 ps 0.5 title "fb lag", \
     "" using 1:3 axes x1y2 with linespoints pt 5 ps 0.5 title "vctrl"
PLOT
rm -f "$out/.bands.tmp" "$out/.lock.tmp"

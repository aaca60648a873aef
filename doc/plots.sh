#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# plots.sh  Datasheet figures from named run folders
# ------------------------------------------------------------------------------
# Usage: doc/plots.sh KIND=FOLDER ...
#   bands=FOLDER   a bands bench folder at one corner (bands.txt, header.spice)
#   loop=FOLDER    a loop bench folder at one corner (step.txt, model_step.txt,
#                  header.spice)
#   fit=FOLDER     a model bench fit folder (fit.txt), once a corner
#   settle=FOLDER  a loop bench folder (settle.dat, settle.txt, header.spice),
#                  once a corner
#   noise=FOLDER   a loop bench folder (jitter_spectrum.txt, jitter.txt,
#                  header.spice)
#   layout=GDS     the drawn vco cell (make layout writes build/layout/vco.gds)
# Every PNG in doc/img is made here, from the folder named on the command line.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/doc/img
[ "$#" -gt 0 ] || { echo "usage: doc/plots.sh bands=FOLDER loop=FOLDER fit=FOLDER settle=FOLDER" >&2; exit 1; }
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

colour() {
    case $1 in
        tt)   echo navy ;;
        slow) echo dark-red ;;
        fast) echo dark-green ;;
        *)    echo gray30 ;;
    esac
}

figure() {
    local value
    value=$(awk -F' = ' -v name="$1" '$1 == name { print $2; exit }' "$2")
    [ -n "$value" ] || { echo "error: no $1 in $2" >&2; exit 1; }
    echo "$value"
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
# Phase step of the loop bench
# ------------------------------------------------------------------------------
# The transistor response (half the difference of the mirrored step runs) is set
# beside the model's answer to the same step from the same fit.

loop_figures() {
    local folder=$1 name
    for file in step.txt model_step.txt header.spice; do need "$folder/$file"; done
    name=$(corner "$folder/header.spice")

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
}

# ------------------------------------------------------------------------------
# Phase noise by source
# ------------------------------------------------------------------------------
# Closed-loop single-sideband phase noise at 2.8 GHz, one column a source, as
# loopmodel jitter wrote it in the loop bench

noise_figure() {
    local folder=$1 name jitter columns
    for file in jitter_spectrum.txt jitter.txt header.spice; do need "$folder/$file"; done
    name=$(corner "$folder/header.spice")
    jitter=$(figure jitter_ps "$folder/jitter.txt")
    columns=$(awk 'NR == 1 { print NF; exit }' "$folder/jitter_spectrum.txt")

    gnuplot <<PLOT
set terminal pngcairo size 760,420 font ",10"
set output "$out/phase_noise.png"
set logscale x
set format x "10^{%T}"
set xlabel "offset from 2.8 GHz (Hz)"
set ylabel "L (dBc/Hz)"
set yrange [-170:*]
set grid
set key outside right font ",8" noenhanced
set title "Phase noise by source at $name, estimate (loop bench, extracted ring), $jitter ps rms"
plot for [column = 2:$columns] "$folder/jitter_spectrum.txt" using 1:column with lines \
     lw (column == $columns ? 2.5 : 1.2) title columnheader(column)
PLOT
    echo "wrote $out/phase_noise.png from $folder"
}

# ------------------------------------------------------------------------------
# Acquisition and settling
# ------------------------------------------------------------------------------
# The model side runs the longest move, N 16 to 28, through the Verilated logic
# around each fit at ring scale 1. The bench side gives the fb phase at each ref
# edge of the settling run, less the lock offset that loopmeas settle read from
# the same run.

fits=()
settles=()

acquisition_figure() {
    local index folder name lock vdd settled offset trace edges
    local model="" marks="" bench="" settle_marks="" corners="" models=""
    [ "${#fits[@]}" -gt 0 ] && [ "${#settles[@]}" -gt 0 ] ||
        { echo "error: the lock figure needs fit=FOLDER and settle=FOLDER" >&2; exit 1; }
    [ -x "$root/build/bin/locktime" ] || { echo "error: build/bin/locktime is missing (make model)" >&2; exit 1; }

    for index in "${!fits[@]}"; do
        folder=${fits[$index]}
        trace=$scratch/acquisition_$index.txt
        need "$folder/fit.txt"
        "$root/build/bin/locktime" --fit "$folder/fit.txt" --trace "$trace" --divide-change 16 28 ||
            { echo "error: no lock from N 16 to 28 on $folder/fit.txt" >&2; exit 1; }
        name=$(awk -F' = ' '$1 == "corner" { print $2; exit }' "$folder/fit.txt")
        lock=$(awk '$2 == "lock_us" { print $4; exit }' "$trace")
        [ -n "$name" ] && [ -n "$lock" ] || { echo "error: $trace names no corner or lock time" >&2; exit 1; }
        model+="\"$trace\" using 1:COLUMN with steps lw 1.5 lc rgb \"$(colour "$name")\" title \"$name, locked at $lock us\", "
        marks+="set arrow from first $lock, graph 0 to first $lock, graph 1 nohead dt 2 lc rgb \"$(colour "$name")\""$'\n'
        models+=" $name"
    done
    models=$(echo $models | sed 's/ /, /g; s/\(.*\), /\1 and /')

    for index in "${!settles[@]}"; do
        folder=${settles[$index]}
        edges=$scratch/settle_$index.dat
        for file in settle.dat settle.txt header.spice; do need "$folder/$file"; done
        name=$(corner "$folder/header.spice")
        vdd=$(param "$folder/header.spice" vdd)
        settled=$(figure settled_ns "$folder/settle.txt")
        offset=$(figure lock_offset_ps "$folder/settle.txt")

        # fb against the ref edge of its own period, both at mid-supply
        awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" -v lock="$offset" '
            NR == 1 { for (i = 1; i <= NF; ++i) { if ($i == "ref") r = i; if ($i == "fb") f = i }
                      if (!r || !f) exit 1; next }
            NF < 3 { exit 1 }
            NR > 2 && last_ref < half && $r >= half { ref[++refs] = t + (half - last_ref) * ($1 - t) / ($r - last_ref) }
            NR > 2 && last_fb < half && $f >= half { fb[++fbs] = t + (half - last_fb) * ($1 - t) / ($f - last_fb) }
            { t = $1; last_ref = $r; last_fb = $f }
            END {
                if (refs < 10) exit 1
                j = 1
                for (k = 1; k < refs; ++k) {
                    while (j <= fbs && fb[j] < ref[k]) ++j
                    if (j > fbs || fb[j] >= ref[k + 1]) exit 1
                    printf "%.4f %.4f\n", ref[k] * 1e9, (fb[j] - ref[k]) * 1e12 - lock
                }
            }' "$folder/settle.dat" > "$edges" ||
            { echo "error: $folder/settle.dat has no ref and fb columns with an fb edge every period" >&2; exit 1; }

        # The edges must be the ones that loopmeas counted and settle where it read the lock.
        [ "$(wc -l < "$edges")" = "$(figure periods "$folder/settle.txt")" ] &&
            tail -n 8 "$edges" | awk '{ sum += $2 } END { exit !(sum / NR < 0.5 && sum / NR > -0.5) }' ||
            { echo "error: the fb edges of $folder/settle.dat disagree with $folder/settle.txt" >&2; exit 1; }
        settled=$(printf "%.0f" "$settled")
        bench+="\"$edges\" using 1:2 with linespoints lw 1.5 pt 7 ps 0.5 lc rgb \"$(colour "$name")\" title \"$name, settled at $settled ns\", "
        settle_marks+="set arrow from first $settled, graph 0 to first $settled, graph 1 nohead dt 2 lc rgb \"$(colour "$name")\""$'\n'
        corners+="${corners:+ and }$name"
    done

    gnuplot <<PLOT
set terminal pngcairo size 960,540 font ",9"
set output "$out/lock_transient.png"
set multiplot title "Acquisition of N 16 to 28 and settling, dashed at lock and at settling"
set grid
set lmargin 9
set rmargin 2
set offsets 0, 0, graph 0.05, graph 0.05
$marks
set size 0.56,0.47
set origin 0,0.46
set key off
set title "loop model with the Verilated logic, fits at $models"
set xlabel ""
set format x ""
set ylabel "band code"
set yrange [0:16]
set ytics 0,2,16
plot ${model//COLUMN/2}
set size 0.56,0.47
set origin 0,0
set key bottom right
set title ""
set format x "%g"
set xlabel "time after the divide write (us)"
set ylabel "ring frequency error (MHz)"
set autoscale y
set ytics autofreq
plot ${model//COLUMN/3}
unset arrow
$settle_marks
set size 0.44,0.93
set origin 0.56,0
set key top right
set title "settling runs of the loop bench (schematic) at $corners"
set xlabel "time of the ref edge (ns)"
set ylabel "fb phase error (ps)"
plot ${bench}
unset multiplot
PLOT
    echo "wrote $out/lock_transient.png from ${fits[*]} ${settles[*]}"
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
        bands)  tuning_curves "$folder" ;;
        loop)   loop_figures "$folder" ;;
        noise)  noise_figure "$folder" ;;
        fit)    fits+=("$folder") ;;
        settle) settles+=("$folder") ;;
        *)      echo "error: no figure is made from a $kind folder" >&2; exit 1 ;;
    esac
done

if [ "${#fits[@]}" -gt 0 ] || [ "${#settles[@]}" -gt 0 ]; then
    acquisition_figure
fi

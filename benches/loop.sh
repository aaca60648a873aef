#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop.sh  Loop bench at 2.8 GHz: settling, step and locked runs
# ------------------------------------------------------------------------------
# Runs under signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR come from it). With no argument it runs the two-run scheme. "whole"
# runs every block on transistors from the preset, "behavioural" replaces every
# cell by its stand-in and "mixed CELL..." every cell not named. Only lines of
# the form "name = number" are figures, so progress lines carry no equals sign.
set -euo pipefail

mode=${1:-scheme}
shift || true
swapped=" $* "
root=$PWD
bin=$root/build/bin
work=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?signoff sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?signoff sets SIGNOFF_NETLIST}
corner=${SIGNOFF_CORNER:?signoff sets SIGNOFF_CORNER}
vdd=${SIGNOFF_VDD:?signoff sets SIGNOFF_VDD}
vcc=${SIGNOFF_VCC:?signoff sets SIGNOFF_VCC}
started=$(date +%s.%N)

# ------------------------------------------------------------------------------
# Setting and run lengths
# ------------------------------------------------------------------------------
fref=100e6
divide=28                 # P = 7, both select pins high in loop.cir
target=$(awk "BEGIN { print $divide * $fref }")
period=$(awk "BEGIN { print 1 / $fref }")
trim=4                    # middle slave code until the trim map is read here

# The settling test needs the settled time and its span after it. The latest
# settled time seen was 292 ns (loop bench at slow, schematic, commit 731f4cf),
# so the run stops about four periods after that test could first hold there,
# and a run that has not settled by then fails.
start_error=0.05          # settling run, of a reference period, fb late
settle_cap=7p
settle_ns=410
settle_band_ps=0.5        # fb phase spread that counts as settled
settle_span=8             # over this many reference periods

# The warm-up's own drift is vctrl sagging in hold, which the restarts preset
# away. At fixed vctrl, a 160 ns warm-up deck run alone at fast (schematic,
# commit 33bfaab) showed no trend beyond 40 ppm of window noise from 10 ns after
# the kick, and the slow ring deck with keepers settled from 70 ns (failure note
# 60), so 100 ns leaves 30 ns over the slower of the two.
warm_ns=100               # open-loop transistor run that the transistor runs start from
warm_cap=7p               # every transistor run keeps this cap, so each starts at its steady state

step_ui=0.02              # reference later by this share of a period
step_periods=10

# The locked run gives 6 periods to the start from the stand-in's lock phase, which
# settled in 7 to 8 at the fast corner (fb offset 7 ps, dominant pole near 0.75 a
# period), then measures 20. Its 7 ps cap is checked against 3.5 ps in failure note 64.
locked_periods=26
measured=20

# The detector's ten-stage input lines and output stage pass an fb edge to the
# master about 1.1 ns late at the slow corner (settling run at slow). A
# transistor run that starts from an operating point would lose an edge still
# in flight, so t = 0 keeps this far behind the fb falling edge.
detector_lag=1.3e-9

whole_ns=500
whole_cap=1.8p

cells="bias vco v2i ctrl_ref xor_pd mssf nonoverlap cml_div2 cml2cmos prog_counter
       tspc_div2 out_buffer monitor_fe"
ring_side="bias vco v2i cml_div2 cml2cmos prog_counter tspc_div2 out_buffer monitor_fe"
phase_side="vco out_buffer cml_div2 cml2cmos prog_counter tspc_div2 monitor_fe"

for tool in loopmeas freqmeas loopmodel; do
    [ -x "$bin/$tool" ] || { echo "error: $bin/$tool is missing, run make first" >&2; exit 1; }
done
cd "$work"
rm -f ./*.dat ./*.cpu
# A run still going when the bench stops on an error is stopped with it
trap 'kill $(jobs -p) 2> /dev/null || true' EXIT

calc() { awk "BEGIN { printf \"%.10g\", ($1) }"; }
figure() {
    local value
    value=$(awk -F' = ' -v key="$1" '$1 == key { value = $2 } END { print value }' "$2")
    [ -n "$value" ] || { echo "error: $2 gives no $1" >&2; exit 1; }
    echo "$value"
}
cpu_of() {
    local file total=0
    for file in "$@"; do
        [ -f "$file" ] || { echo "error: no CPU time in $file" >&2; return 1; }
        total=$(awk -v sum="$total" '{ sum += $1 + $2 } END { printf "%.1f", sum }' "$file")
    done
    echo "$total"
}

# ------------------------------------------------------------------------------
# Deck assembly and runs
# ------------------------------------------------------------------------------
# Cells as signoff gives them, or stand-ins for the behavioural modes
deck_cells() {
    local name
    case $mode in
    behavioural)
        for name in $cells; do cat "$root/benches/behavioural/$name.sp"; done ;;
    mixed)
        for name in $cells; do
            if [[ $swapped == *" $name "* ]]; then
                awk -v cell="$name" 'tolower($1) == ".subckt" && $2 == cell { on = 1 } on { print }
                                     on && tolower($1) == ".ends" { on = 0 }' "$netlist"
            else
                cat "$root/benches/behavioural/$name.sp"
            fi
        done ;;
    *)
        cat "$netlist" ;;
    esac
}

# spice NAME LINE... writes NAME.sp around the given lines and runs it. KLU gives
# the same waveforms as the default solver here in three quarters of the time, but
# with band-bank keepers tried at tt it found no operating point for the warm-up
# (singular matrix at an rppd node), where the default solver found it at once. A
# run whose operating point fails under KLU is therefore repeated once with the
# default solver, and both attempts count in its CPU time (failure note 62).
# A caller may name the solvers to try in "solvers".
spice() {
    local name=$1 solver status
    shift
    rm -f "$name.klu.cpu"
    for solver in ${solvers:-klu default}; do
        {
            echo "* $name at $corner"
            cat "$header"
            [ "$solver" = klu ] && echo ".option klu"
            deck_cells
            printf '%s\n' "$@"
            echo ".end"
        } > "$name.sp"
        status=0
        /usr/bin/time -o "$name.cpu" -f "%U %S" ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?
        if [ "$solver" = klu ] &&
           grep -Eqi 'operating point could not be simulated|transient op failed' "$name.log"; then
            mv "$name.cpu" "$name.klu.cpu"
            mv "$name.log" "$name.klu.log"
            echo "ngspice found no operating point for $name under KLU, repeated with the default solver"
            continue
        fi
        break
    done
    if [ -f "$name.klu.cpu" ]; then
        cat "$name.klu.cpu" >> "$name.cpu"
        rm -f "$name.klu.cpu"
    fi
    if [ "$status" -ne 0 ]; then
        echo "error: ngspice failed on $name, see $work/$name.log" >&2
        return 1
    fi
    if grep -Eqi '^error|timestep too small|simulation\(s\) aborted|no simulations run' "$name.log"; then
        echo "error: ngspice reported an error in $name, see $work/$name.log" >&2
        return 1
    fi
}

# Commands side by side, each one thread; any failing fails the bench once all
# have ended
side_by_side() {
    local command job failed=0
    local -a jobs=()
    for command in "$@"; do
        eval "$command" & jobs+=($!)
    done
    for job in "${jobs[@]}"; do
        wait "$job" || failed=1
    done
    [ "$failed" = 0 ] || exit 1
}

# ------------------------------------------------------------------------------
# Ring alone at one band and control voltage, 50 steps a cycle
# ------------------------------------------------------------------------------
# ring_run BAND VCTRL LENGTH_NS, measured over its second half. As in the bands
# bench and the fit, a run that ngspice stops (at the fast corner, on a timestep
# failure in an HBT during the start kick) is repeated once at a 5 ps step cap,
# and a second stop fails the bench.
ring_run() {
    local name=ring_b$1_v$2 cap
    for cap in 7p 5p; do
        if spice "$name" \
            ".param band=$1 vctrl_set=$2" \
            ".include $root/benches/ring.cir" \
            ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
            "tran $cap $3n 0 $cap" "wrdata $name.dat bufp bufn" ".endc" 2> "$name.err"; then
            break
        fi
        [ "$cap" = 7p ] || { cat "$name.err" >&2; return 1; }
        mv "$name.cpu" "$name.stopped.cpu"
        echo "ring run $name stopped, repeated at a 5 ps step cap"
    done
    figure freq_hz <("$bin/freqmeas" --data "$name.dat" --col1 bufp --col2 bufn --from "$(calc "$3 / 2")e-9") > "$name.hz"
}

# ------------------------------------------------------------------------------
# Closed-loop cores
# ------------------------------------------------------------------------------
# The settling core is pll_core with the ring and the divider chain replaced by
# the fitted phase-domain stand-in. A bias or tuning output that fed a removed
# cell is loaded by 15 kohm, about the mirror input that it drove.
settle_core() {
    awk -v drop=" $phase_side " '
        function flush() {
            if (held == "") return
            count = split(held, token, " ")
            cell = ""
            for (i = count; i > 1; --i) if (token[i] !~ /=/) { cell = token[i]; last = i - 1; break }
            if (inside && toupper(substr(token[1], 1, 1)) == "X" && cell !~ /^(cparasitic|cap_cmim|rppd|rsil)$/) {
                for (i = 2; i <= last; ++i) {
                    if (index(drop, " " cell " ")) removed[token[i]] = 1
                    else kept[token[i]] = 1
                }
                if (index(drop, " " cell " ")) { held = ""; return }
            }
            print held
            held = ""
        }
        /^\+/ { held = held " " substr($0, 2); next }
        { flush() }
        tolower($1) == ".subckt" && $2 == "pll_core" { inside = 1 }
        tolower($1) == ".ends" && inside {
            for (net in removed)
                if (net in kept && net !~ /^(vdd|vcc|vss|fb)$/)
                    printf "Rterm_%s %s vss 15k\n", net, net
            print "Xring vdd vss vctrl fb ring_phase f0={ring_f0} f1={ring_f1} f2={ring_f2}"
            print "+ vc={ring_vc} n={divide} fref={fref} delay={ring_delay} phase0={ring_phase0}"
            inside = 0
        }
        { held = $0 }
        END { flush() }' "$root/spice/pll_core.sp"
}

# The ring starts from a kick at the node that the ring bench kicks, inside xpll.
kick_line() {
    awk '$1 == "Ikick" { $2 = "xpll." $2; print; found = 1 } END { exit !found }' \
        "$root/benches/ring.cir" || { echo "error: benches/ring.cir has no Ikick line" >&2; exit 1; }
}

# Every ring-side node of the warm-up at one time, as initial conditions: the
# nodes inside the ring-side cells, the nets that join only those cells, and the
# outputs. The filter side is left to the operating point, and vctrl, vmaster
# and vmid come from the settled state. The first line names the grid time
# taken, which the ring's phase follows.
snapshot() {
    local table=$1 at=$2 keep
    keep=$(awk -v side=" $ring_side " '
        toupper(substr($1, 1, 1)) == "X" && $NF !~ /^(cparasitic|cap_cmim|rppd|rsil)$/ {
            ring = index(side, " " $NF " ") > 0
            if (ring) printf " xpll.%s.", tolower($1)
            for (i = 2; i < NF; ++i) if (ring) inner[$i] = 1; else outer[$i] = 1
        }
        END {
            for (net in inner) if (!(net in outer) && net !~ /^(vdd|vcc|vss)$/) printf " =xpll.%s", net
            printf " =outp =outn\n"
        }' "$root/spice/pll_core.sp")
    awk -v at="$at" -v keep="$keep" '
        NR == 1 { for (i = 1; i <= NF; ++i) name[i] = $i; next }
        { gap = $1 - at; if (gap < 0) gap = -gap; if (best == "" || gap < best) { best = gap; row = $0 } }
        END {
            count = split(row, value, " ")
            printf "* snapshot at %s s\n", value[1]
            split(keep, wanted, " ")
            for (i = 2; i <= count; ++i) {
                if (name[i] ~ /#/) continue
                for (w in wanted) {
                    exact = substr(wanted[w], 1, 1) == "="
                    if ((exact && name[i] == substr(wanted[w], 2)) || (!exact && index(name[i], wanted[w]) == 1)) {
                        printf ".ic v(%s)=%s\n", name[i], value[i]
                        break
                    }
                }
            }
        }' "$table"
}

loop_deck_lines() {
    printf '%s\n' \
        ".param band=$band trim=$trim fref=$fref divide=$divide" \
        ".param vctrl0=$1 vmaster0=$2 ref_delay=$3" \
        ".include $root/benches/loop.cir"
}

# ------------------------------------------------------------------------------
# Band search at Vmid, as the logic rounds it
# ------------------------------------------------------------------------------
band_search() {
    local vmid bit trial freq
    vmid=$(calc "$vdd / 2")
    band=0
    for bit in 8 4 2 1; do
        trial=$((band | bit))
        ring_run "$trial" "$vmid" 5
        freq=$(cat "ring_b${trial}_v$vmid.hz")
        echo "band search: band $trial runs at $freq Hz at Vmid"
        if awk "BEGIN { exit !($freq <= $target * (1 + 1 / 32)) }"; then
            band=$trial
        fi
    done
    echo "band = $band"

    # First estimate of the lock point from two points 60 mV either side of Vmid
    low=$(calc "$vmid - 0.06")
    high=$(calc "$vmid + 0.06")
    side_by_side "ring_run $band $low 8" "ring_run $band $high 8"
    local f_low f_high
    f_low=$(cat "ring_b${band}_v$low.hz")
    f_high=$(cat "ring_b${band}_v$high.hz")
    estimate=$(calc "$low + ($target - $f_low) * ($high - $low) / ($f_high - $f_low)")
    echo "lock estimate: $estimate V from $f_low and $f_high Hz"
}

# ------------------------------------------------------------------------------
# Forced control levels
# ------------------------------------------------------------------------------
# The control reference deck as the fit runs it, for the band's points at Vlo,
# Vmid and Vhi
control_levels() {
    spice ctrl_ref "$(tail -n +2 "$root/benches/ctrl_ref.sp" | grep -vix '\.end')"
}
read_levels() {
    read -r level_low level_mid level_high <<< "$(awk '
        $2 == "=" { value[$1] = $3 }
        END {
            if (!("vlo_v" in value && "vmid_v" in value && "vhi_v" in value)) exit 1
            print value["vlo_v"], value["vmid_v"], value["vhi_v"]
        }' ctrl_ref.log)" || { echo "error: ctrl_ref.log gives no vlo_v, vmid_v and vhi_v" >&2; exit 1; }
}

# ------------------------------------------------------------------------------
# Fits at this corner, and the fitted lock point
# ------------------------------------------------------------------------------
# split_fit FIT VOLTAGES keeps the ring points at the given control voltages and
# every other line of the fit.
split_fit() {
    awk -v wanted="$2" '
        BEGIN { count = split(wanted, voltage, " ") }
        $1 ~ /^ring_b[0-9]+_p[0-9]+_(v|hz)$/ {
            key = $1; sub(/_(v|hz)$/, "", key)
            if ($1 ~ /_v$/) at[key] = $3
            ring[NR] = key; line[NR] = $0; next
        }
        { line[NR] = $0 }
        END {
            # the point nearest each wanted voltage, within the 10 mV under which the
            # fit runs only the first of two voltages
            for (i = 1; i <= count; ++i) {
                best = ""
                for (key in at) {
                    gap = (at[key] - voltage[i])^2
                    if (gap <= 1e-4 && (best == "" || gap < nearest)) { best = key; nearest = gap }
                }
                if (best != "") chosen[best] = 1
            }
            for (n = 1; n <= NR; ++n) {
                if ((n in ring) && !(ring[n] in chosen)) continue
                print line[n]
            }
        }' "$1"
}

# The chosen band's three points give a quadratic. Its root at the target is the
# lock point, and its slope there is the band gain of the spur.
read_fit() {
    local fit=$1 line
    line=$(awk -F' = ' -v band="$band" -v target="$target" '
        $1 ~ "^ring_b" band "_p[0-9]+_v$" { key = $1; sub(/_v$/, "", key); v[key] = $2 }
        $1 ~ "^ring_b" band "_p[0-9]+_hz$" { key = $1; sub(/_hz$/, "", key); f[key] = $2 }
        END {
            n = 0
            for (key in v) if (key in f) { ++n; x[n] = v[key]; y[n] = f[key] }
            if (n < 3) { print "error: fewer than three ring points of band " band > "/dev/stderr"; exit 1 }
            # three points nearest the target, then Newton on the quadratic through them
            for (i = 1; i <= n; ++i) for (j = i + 1; j <= n; ++j)
                if ((y[j] - target)^2 < (y[i] - target)^2) { t = x[i]; x[i] = x[j]; x[j] = t; t = y[i]; y[i] = y[j]; y[j] = t }
            c = (x[1] + x[2] + x[3]) / 3
            d1 = (y[2] - y[1]) / (x[2] - x[1]); d2 = (y[3] - y[2]) / (x[3] - x[2])
            f2 = (d2 - d1) / (x[3] - x[1])
            f1 = d1 - f2 * (x[1] + x[2] - 2 * c)
            f0 = y[1] - f1 * (x[1] - c) - f2 * (x[1] - c)^2
            u = (x[1] - c)
            for (k = 0; k < 20; ++k) u -= (f0 + f1 * u + f2 * u * u - target) / (f1 + 2 * f2 * u)
            lo = x[1]; hi = x[1]
            for (i = 2; i <= 3; ++i) { if (x[i] < lo) lo = x[i]; if (x[i] > hi) hi = x[i] }
            if (c + u < lo - 0.02 || c + u > hi + 0.02) {
                printf "error: the lock point %.4f V lies outside the fitted points %.4f to %.4f V\n", c + u, lo, hi > "/dev/stderr"; exit 1
            }
            printf "%.10g %.10g %.10g %.10g %.10g %.10g\n", f0, f1, f2, c, c + u, f1 + 2 * f2 * u
        }' "$fit")
    read -r ring_f0 ring_f1 ring_f2 ring_vc vlock kv <<< "$line"

    ring_delay=$(calc "$(figure div_rise_p7_ns "$fit") * 1e-9")

    # Lock phase from the sampled detector curve, 0.05 pi to 0.95 pi in steps of 0.1 pi
    line=$(awk -F' = ' -v v="$vlock" '
        $1 ~ /^vs_p[0-9][0-9]$/ { p = substr($1, 5) / 100; curve[p] = $2; ++n }
        END {
            if (n != 10) { print "error: the fit holds " n " points of the sampled curve, not 10" > "/dev/stderr"; exit 1 }
            for (k = 0; k < 9; ++k) {
                a = 0.05 + 0.1 * k; b = a + 0.1
                if ((curve[a] - v) * (curve[b] - v) <= 0 && curve[a] != curve[b]) {
                    slope = (curve[b] - curve[a]) / (b - a)
                    # phase in units of pi, reported in reference periods
                    printf "%.10g %.10g\n", (a + (v - curve[a]) / slope) / 2, 2 * slope
                    exit 0
                }
            }
            print "error: vctrl " v " V lies outside the sampled curve" > "/dev/stderr"; exit 1
        }' "$fit")
    read -r lock_ui kpd_per_ui <<< "$line"
    echo "fitted lock point: $vlock V, band gain $(calc "$kv / 1e6") MHz/V, lock phase $lock_ui of a period"
}

# ------------------------------------------------------------------------------
# Settling run: fitted ring and dividers, every other block on transistors
# ------------------------------------------------------------------------------
settling_run() {
    local first_fb=6e-9 delay phase0
    delay=$(calc "$first_fb - ($lock_ui + $start_error) * $period")
    phase0=$(calc "6.283185307 * ($fref * $ring_delay - $target / $divide * $first_fb)")
    echo "$delay" > settle_delay.txt
    settle_core > settle_core.sp
    spice settle \
        "$(loop_deck_lines "$vlock" "$vlock" "$delay")" \
        ".param ring_f0=$ring_f0 ring_f1=$ring_f1 ring_f2=$ring_f2 ring_vc=$ring_vc" \
        ".param ring_delay=$ring_delay ring_phase0=$phase0" \
        ".include $root/benches/behavioural/ring_phase.sp" \
        ".include settle_core.sp" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save ref fb vctrl vmaster xpll.vmid" \
        "tran 10p ${settle_ns}n 0 $settle_cap" \
        "let vmid = xpll.vmid" \
        "wrdata settle.dat ref fb vctrl vmaster vmid" ".endc"
}

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
# Open loop from a kick at the first lock estimate, long enough for the ring's
# slow nodes; its last 24 ns of every node are kept for the restarts.
warmup_run() {
    spice warmup \
        "$(loop_deck_lines "$estimate" "$estimate" 1n)" \
        ".include $root/spice/pll_core.sp" \
        "$(kick_line)" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "alter ven dc=0" \
        "tran 25p ${warm_ns}n $((warm_ns - 24))n $warm_cap" \
        "let vmid = xpll.vmid" \
        "wrdata warmup.dat ref fb outp outn vctrl vmid" \
        "linearize" "wrdata warmup_nodes.dat all" ".endc"
}

# restart NAME CAP LENGTH_S VCTRL VMASTER VMID REF_DELAY SNAPSHOT runs the closed
# loop from a snapshot of the ring side, with the filter side's slow nodes preset
restart() {
    local name=$1 cap=$2 length=$3
    spice "$name" \
        "$(loop_deck_lines "$4" "$5" "$7")" \
        ".include $root/spice/pll_core.sp" \
        ".include $8" \
        ".ic v(xpll.vmid)=$6" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save ref fb outp outn vctrl vmaster xpll.vmid vvdd#branch vvcc#branch" \
        "tran 10p $length 0 $cap" \
        "let ivdd = i(vvdd)" "let ivcc = i(vvcc)" "let vmid = xpll.vmid" \
        "wrdata $name.dat ref fb outp outn vctrl vmaster vmid ivdd ivcc" ".endc"
}

# Every transistor run restarts from the warm-up's snapshot with the same presets.
# step_run NAME SHARE: the reference moved later by SHARE of a period
step_run() {
    restart "$1" "$warm_cap" "$(calc "$run_ref + ($step_periods + 0.6) * $period")" \
        "$run_vctrl" "$run_vmaster" "$run_vmid" "$(calc "$run_ref + $2 * $period")" \
        snapshot_warm.ic
}
locked_run() {
    restart locked "$warm_cap" "$(calc "$run_ref + ($locked_periods + 0.3) * $period")" \
        "$run_vctrl" "$run_vmaster" "$run_vmid" "$run_ref" snapshot_warm.ic
}

# ------------------------------------------------------------------------------
# Noise runs for the jitter estimate
# ------------------------------------------------------------------------------
# The ring deck at the band and first lock estimate takes short charge kicks at a
# load node, then a current step into itune, ilatch and one tail of each kind. A
# second run kicks a follower's emitter. A kick's phase shift is read from the
# crossings around it, so the kicks need only be spread over the cycle.
isf_kicks=24              # spread over one cycle at a load node
follower_kicks=40         # a follower's ISF has peaks a tenth of a cycle wide
follower_charge=1e-15     # 2 fC at a follower's peak read 26 % high at twice the charge (slow)
isf_checks=4              # repeated at twice the charge
isf_charge=2e-15
isf_settle_ns=6
isf_window=7              # ring cycles from one kick to the next
isf_cap=1.8p
pin_step=1e-6             # into itune and ilatch
tail_step=10e-6           # into t1 and l1, which move the ring about 70 times less than a pin
pin_window_ns=8

isf_node() {
    awk '$1 == "Ikick" { print $2; found = 1 } END { exit !found }' "$root/benches/ring.cir" ||
        { echo "error: benches/ring.cir has no Ikick line" >&2; exit 1; }
}

# Kick and step times as "kick TIME CHARGE" and "step PIN TIME CURRENT" lines.
# isf_schedule KICKS CHARGE STEPS: with STEPS = steps, the pin and tail steps follow the kicks.
isf_schedule() {
    awk -v kicks="$1" -v checks="$isf_checks" -v charge="$2" \
        -v settle="$isf_settle_ns" -v window="$isf_window" -v cycle="$(calc "1 / $target")" \
        -v step="$pin_step" -v tail="$tail_step" -v pin_window="$pin_window_ns" -v steps="$3" 'BEGIN {
            at = settle * 1e-9
            for (k = 0; k < kicks + checks; ++k) {
                share = k < kicks ? k / kicks : (k - kicks) / checks
                printf "kick %.6e %.4e\n", at + share * cycle, (k < kicks ? 1 : 2) * charge
                at += window * cycle
            }
            if (steps == "steps") {
                at += 0.5 * pin_window * 1e-9
                printf "step itune %.6e %.4e\n", at, step
                printf "step ilatch %.6e %.4e\n", at + pin_window * 1e-9, step
                printf "step t1 %.6e %.4e\n", at + 2 * pin_window * 1e-9, tail
                printf "step l1 %.6e %.4e\n", at + 3 * pin_window * 1e-9, tail
                at += 4 * pin_window * 1e-9
            } else {
                at += 2 * window * cycle
            }
            printf "end %.6e\n", at
        }'
}

# Each kick is a 4 ps triangle carrying its charge. Tails sit inside the vco.
isf_sources() {
    awk -v node="$1" '
        $1 == "kick" { t = $2; peak = $3 / 2e-12
                       kick = kick sprintf(" %.6e 0 %.6e %.6e %.6e 0", t - 2e-12, t, peak, t + 2e-12) }
        $1 == "step" { at = $2 == "itune" || $2 == "ilatch" ? $2 : "xvco." $2
                       printf "I%s 0 %s pwl(0 0 %.6e 0 %.6e %.4e)\n", $2, at, $3, $3 + 50e-12, $4 }
        END { printf "Iisf 0 %s pwl(0 0%s)\n", node, kick }' "$2"
}

# isf_run NAME NODE KICKS CHARGE STEPS
isf_run() {
    isf_schedule "$3" "$4" "$5" > "$1_schedule.txt" || return 1
    spice "$1" \
        ".param band=$band vctrl_set=$estimate" \
        ".include $root/benches/ring.cir" \
        "$(isf_sources "$2" "$1_schedule.txt")" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save bufp bufn" \
        "tran $isf_cap $(awk '$1 == "end" { print $2 }' "$1_schedule.txt") 0 $isf_cap" \
        "wrdata $1.dat bufp bufn" ".endc"
}

# The ring deck for .noise takes Vmid from the control reference, as the loop
# does, so the reference's own noise reaches the V2I. vctrl keeps the bench's
# source, whose noise the estimate prints apart.
noise_ring_deck() {
    awk '$1 == "Vmid" || $1 == "Rmid" { next }
         { print }
         END { print "Xcref vdd 0 0 0 vmid cref_master vctrl ctrl_ref" }' "$root/benches/ring.cir" > ring_noise.cir
}

# .noise at the operating point, where every pair of the ring is balanced as at
# its crossings: at each load and follower node and each tail into a test source
# there, and at the mirror gates from the tuning pins' sources, one gate and the
# two against each other. KLU breaks .noise, so these decks keep the default
# solver.
ring_nodes="a1p a1n a2p a2n a3p a3n e1p e1n e2p e2n e3p e3n"
tail_nodes="t1 t2 t3 l1 l2 l3"
noise_ring_run() {
    local node lines=() analyses=() plot=1
    noise_ring_deck
    mkdir -p noise
    lines+=("Iitune 0 itune dc 0 ac 1" "Iilatch 0 ilatch dc 0 ac 1")
    for node in $ring_nodes $tail_nodes; do
        lines+=("Inoise_$node 0 xvco.$node dc 0 ac 1")
        if [[ $node == [ae]* ]]; then
            analyses+=("noise v(xvco.$node) Inoise_$node dec 10 1e3 1e10 1" "setplot noise$plot" "wrdata noise/noise_$node.dat all")
        else
            analyses+=("noise v(xvco.$node) Inoise_$node dec 10 1e3 1e9 1" "setplot noise$plot" "wrdata noise/noise_$node.dat all")
        fi
        plot=$((plot + 2))
    done
    analyses+=("noise v(xvco.mb) Iitune dec 10 1e3 1e9 1" "setplot noise$plot" "wrdata noise/noise_gate_tune.dat all")
    plot=$((plot + 2))
    analyses+=("noise v(xvco.ma) Iilatch dec 10 1e3 1e9 1" "setplot noise$plot" "wrdata noise/noise_gate_latch.dat all")
    plot=$((plot + 2))
    analyses+=("noise v(xvco.mb,xvco.ma) Iitune dec 10 1e3 1e9 1" "setplot noise$plot" "wrdata noise/noise_gate_both.dat all")
    solvers=default spice noise_ring \
        ".param band=$band vctrl_set=$estimate" \
        ".include ring_noise.cir" \
        "${lines[@]}" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "${analyses[@]}" ".endc"
}

# The capacitance that each switch opening holds, from the filter with the
# detector at a static level and the loop's trim code: the master alone with phi1
# closed, master and slave with phi2 closed. Im(Y) / w at 1 MHz is that
# capacitance whatever resistance charges it.
filter_hold_run() {
    local state node phi1 phi2
    for state in phi1 phi2; do
        phi1=0; phi2=0; node=vctrl
        [ "$state" = phi1 ] && { phi1='{vdd}'; node=vmaster; }
        [ "$state" = phi2 ] && phi2='{vdd}'
        solvers=default spice "hold_$state" \
            "Vvdd vdd 0 {vdd}" "Vref ref 0 0" "Vfb fb 0 0" "Vmid vmid 0 {vdd/2}" \
            "Xpd vdd 0 ref fb xo xor_pd" \
            "Vphi1 phi1 0 $phi1" "Vphi1b phi1b 0 {vdd-$phi1}" "Vphi2 phi2 0 $phi2" "Vphi2b phi2b 0 {vdd-$phi2}" \
            "Vrst rst 0 0" "Vrstb rstb 0 {vdd}" \
            ".param trim=$trim" "Vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}" \
            "Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}" "Vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}" \
            "Xmssf vdd 0 xo phi1 phi1b phi2 phi2b rst rstb vmid t0 t1 t2 vmaster vctrl mssf" \
            "Itest 0 $node dc 0 ac 1" \
            ".control" "set num_threads=1" "ac lin 1 1e6 1e6" \
            "let held = imag(1 / v($node)) / (2 * pi * 1e6)" "print held" ".endc" || return 1
        awk '$1 == "held" && $2 == "=" { print $3; found = 1 } END { exit !found }' "hold_$state.log" \
            > "hold_$state.txt" || { echo "error: hold_$state.log gives no held capacitance" >&2; return 1; }
    done
}

# The two kicked runs go side by side, one thread each.
noise_runs() {
    local node load_job follower_job status=0
    node=$(isf_node) || return 1
    isf_run isf_a "$node" "$isf_kicks" "$isf_charge" steps & load_job=$!
    isf_run isf_e xvco.e1n "$follower_kicks" "$follower_charge" kicks & follower_job=$!
    wait "$load_job" || status=1
    wait "$follower_job" || status=1
    [ "$status" = 0 ] && noise_ring_run && filter_hold_run
}

# Jitter estimate through the model's loop at the lock point (figures of
# model_wide.txt), every device of the IP in one source
jitter_estimate() {
    "$bin/loopmodel" jitter --isf-a isf_a.dat --schedule-a isf_a_schedule.txt \
        --isf-e isf_e.dat --schedule-e isf_e_schedule.txt --runs noise \
        --vco-netlist "$netlist" --vco-instance xvco \
        --ip xvco --ip xv2i --ip xbias --ip xcref --ip xbuf --ip xdiv --ip xconv \
        --gate-source "v2i_filters=xv2i.xrpf,xv2i.xrcf,xv2i.xrdf,xv2i.xcpf,xv2i.xccf,xv2i.xcdf:all" \
        --gate-source "v2i_reference=xv2i.xmrb,xv2i.xmb,xv2i.xma,xv2i.xrs,xv2i.xmd:all" \
        --gate-source "v2i_steering=xv2i.xmpd,xv2i.xmcd,xv2i.xmp1,xv2i.xmp2,xv2i.xmpn,xv2i.xmp3,xv2i.xmc1,xv2i.xmc2,xv2i.xmcn,xv2i.xmc3:all" \
        --gate-source "v2i_tails=xv2i.xm1,xv2i.xm2:all" \
        --gate-source "v2i_pair=xv2i.xminl,xv2i.xmint,xv2i.xrdeg:all" \
        --gate-source "bias=xbias:all" --gate-source "vmid=xcref:all" \
        --load-source "buffer=xbuf:all@a3p" --load-source "dividers=xdiv,xconv:all@a2p" \
        --bench-source "bench=rctl,rb0,rb1,rb2,rb3:all" \
        --held-master "$(cat hold_phi1.txt)" --held-slave "$(cat hold_phi2.txt)" \
        --temperature "$(awk 'tolower($1) == ".temp" { print $2 }' "$header")" \
        --k "$(figure k model_wide.txt)" --update "$(figure update model_wide.txt)" \
        --latency "$(figure latency_periods model_wide.txt)" --fref "$fref" --n "$divide" \
        --kpd-per-ui "$kpd_per_ui" --from 1e4 --to 50e6 \
        --pin-before 3e-9 --pin-settle 4e-9 --pin-after "$(calc "$pin_window_ns - 4")e-9" \
        --out jitter_spectrum.txt > jitter.txt 2> jitter.log
}

# ------------------------------------------------------------------------------
# Two-run scheme
# ------------------------------------------------------------------------------
scheme() {
    local levels_job
    control_levels & levels_job=$!
    band_search
    wait "$levels_job" || exit 1
    read_levels

    # The band is fitted about the first estimate for the stand-in and the model's
    # step answer, and at Vlo, Vmid and Vhi as the model bench fits it for the
    # model's K and latency. The warm-up at the first estimate runs beside the fits
    # and then the settling run, which needs the fitted stand-in.
    local local_points
    local_points="$(calc "$estimate - 0.03") $estimate $(calc "$estimate + 0.03")"
    fit_step() {
        (cd "$root" && benches/fit.sh "$work/fit" band "$band" \
            "$level_low" "$level_mid" "$level_high" $local_points) > fit.log 2>&1 ||
            { echo "error: benches/fit.sh failed, see $work/fit.log" >&2; return 1; }
    }
    # The noise runs follow the warm-up in its slot, beside the settling run, and
    # are waited for only when their figures are printed.
    local noise_job
    rm -f warmup.done
    { warmup_run && touch warmup.done && noise_runs; } & noise_job=$!
    fit_step
    split_fit fit/fit.txt "$local_points" > fit_local.txt
    split_fit fit/fit.txt "$level_low $level_mid $level_high" > fit_wide.txt
    read_fit fit_local.txt
    settling_run
    until [ -e warmup.done ]; do
        kill -0 "$noise_job" 2> /dev/null || { [ -e warmup.done ] || exit 1; }
        sleep 1
    done

    # Warm-up figures at its end, and the restart point. The transistor runs start
    # in the quiet stretch from the detector's answer to the fb falling edge to the
    # next ref edge, so nothing switches or is in flight at t = 0, and the first fb
    # edge follows fb_after. They start in its middle, or earlier where the middle
    # would leave the step run that moves the reference earlier less than 0.1 ns
    # before its first ref edge (tt on the stand-in ring, failure note 71).
    "$bin/loopmeas" warmup --data warmup.dat --vdd "$vdd" --from "$((warm_ns - 22))e-9" \
        --gain "$(calc "$kv / $target")" > warmup.txt
    local f_warm v_warm vmid_warm fb_after quiet
    f_warm=$(figure freq_hz warmup.txt)
    v_warm=$(figure vctrl_v warmup.txt)
    vmid_warm=$(figure vmid_v warmup.txt)
    quiet=$(calc "(0.5 - $lock_ui) * $period - $detector_lag")
    local lead
    lead=$(calc "$step_ui * $period + 0.1e-9")
    [ "$(calc "$quiet > 0.3e-9 && $quiet > $lead")" = 1 ] ||
        { echo "error: at a lock phase of $lock_ui of a period the quiet stretch is $quiet s" >&2; exit 1; }
    lead=$(calc "$quiet / 2 > $lead ? $quiet / 2 : $lead")
    fb_after=$(calc "$lock_ui * $period + $lead")
    echo "quiet stretch: $(calc "$quiet * 1e9") ns, runs start $(calc "$lead * 1e9") ns before a ref edge"
    snapshot warmup_nodes.dat "$(calc "$(figure fb_last_s warmup.txt) - $fb_after")" > snapshot_warm.ic
    [ "$(wc -l < snapshot_warm.ic)" -gt 1 ] || { echo "error: the warm-up gave no ring-side nodes" >&2; exit 1; }
    local fb_start
    fb_start=$(calc "$(figure fb_last_s warmup.txt) - $(awk 'NR == 1 { print $4 }' snapshot_warm.ic)")
    echo "warm-up: $f_warm Hz at $v_warm V"

    # Settled figures at the restart point
    "$bin/loopmeas" settle --data settle.dat --fref "$fref" --vdd "$vdd" --band-ps "$settle_band_ps" \
        --span "$settle_span" --before-ref "$(calc "$fb_after - $lock_ui * $period")" > settle.txt
    lock_ps=$(figure lock_offset_ps settle.txt)
    settled_vctrl=$(figure vctrl_lock_v settle.txt)
    local vmid_lock ref_lag
    vmid_lock=$(figure vmid_lock_v settle.txt)

    # The lock offset is read at the ref pin, whose mid-level crossing lags the
    # source's delay by its edge and load.
    ref_lag=$(calc "$(figure first_edge_s <("$bin/freqmeas" --data settle.dat --col1 ref)) - $(cat settle_delay.txt)")

    # Presets: the transistor lock point at the warm-up's step cap from the local
    # slope, with the V2I's reference moved from the open loop's vmid to the
    # settled one, and the ref edge where the settled phase puts the first fb
    # edge. The phase moves with vctrl along the sampled curve, and the fb edge
    # moves with the frequency change from t = 0.
    run_vctrl=$(calc "$v_warm + ($target - $f_warm) / $kv + $vmid_lock - $vmid_warm")
    run_lock=$(calc "$lock_ps + ($run_vctrl - $settled_vctrl) / $kpd_per_ui * $period * 1e12")
    run_ref=$(calc "$fb_start * (1 - ($target - $f_warm) / $target) - $run_lock * 1e-12 - $ref_lag")
    [ "$(calc "$run_ref - $step_ui * $period > 0.05e-9")" = 1 ] ||
        { echo "error: the transistor runs' first ref edge falls at $run_ref s, too early for the step runs" >&2; exit 1; }

    # The master and the reset level at t = 0 as the settled run has them that long
    # before a ref edge, the master moved with the lock point
    "$bin/loopmeas" settle --data settle.dat --fref "$fref" --vdd "$vdd" --band-ps "$settle_band_ps" \
        --span "$settle_span" --before-ref "$run_ref" > settle_start.txt
    run_vmaster=$(calc "$(figure vmaster_at_v settle_start.txt) + $run_vctrl - $settled_vctrl")
    run_vmid=$(figure vmid_at_v settle_start.txt)

    side_by_side "step_run step_later $step_ui" "step_run step_earlier -$step_ui" locked_run

    # Model answer to the same step from the same fit, and the model's K and latency
    # at the lock point from the fit at Vlo, Vmid and Vhi
    local model_ok=1 wide_ok=1 gain_ok=1
    "$bin/loopmodel" step --fit fit_local.txt --band "$band" --trim "$trim" --divide 7 \
        --step-ui "$step_ui" --periods "$step_periods" --vctrl "$run_vctrl" > model_step.txt 2> model_step.log ||
        { model_ok=0; echo "error: loopmodel step failed, see $work/model_step.log" >&2; }
    "$bin/loopmodel" step --fit fit_wide.txt --band "$band" --trim "$trim" --divide 7 \
        --step-ui "$step_ui" --periods "$step_periods" --vctrl "$run_vctrl" > model_wide.txt 2> model_wide.log ||
        { wide_ok=0; echo "error: loopmodel step on the fit at Vlo, Vmid and Vhi failed, see $work/model_wide.log" >&2; }

    # Figures
    local -a step_options=(--data step_later.dat --mirror step_earlier.dat --fref "$fref"
                           --n "$divide" --vdd "$vdd" --lock-ps "$run_lock" --periods "$step_periods"
                           --step-ui "$step_ui")
    if [ $model_ok = 1 ]; then
        "$bin/loopmeas" step "${step_options[@]}" --model model_step.txt > step.txt
    else
        "$bin/loopmeas" step "${step_options[@]}" > step.txt
    fi
    # The latency is compared with what the same fit reads from the model's own
    # mirrored step, not with the centre of the model's open-loop taps. The master
    # samples just after the ref edge from the previous period's fb edges, which the
    # fitted loop cannot express, so the fit reads 0.05 to 0.13 period short of the
    # taps' centre on the model alone (fit_wide.txt of the clean-clone run of 7a2ebea).
    if [ $wide_ok = 1 ]; then
        "$bin/loopmeas" step "${step_options[@]}" --update "$(figure update model_wide.txt)" \
            --model-k "$(figure k model_wide.txt)" --model-latency "$(figure latency_fitted_periods model_wide.txt)" \
            > step_gain.txt 2> step_gain.log ||
            { gain_ok=0; echo "error: no K and latency fitted to the step runs, see $work/step_gain.log" >&2; }
    fi
    "$bin/loopmeas" locked --data locked.dat --fref "$fref" --n "$divide" --last "$measured" \
        --kv "$kv" --vdd "$vdd" --vcc "$vcc" --preset "$run_vctrl" > locked.txt

    # Jitter estimate through the model's loop at the lock point
    local noise_ok=1
    wait "$noise_job" || { noise_ok=0; echo "error: the noise runs failed, see $work/isf_*.log and $work/noise_*.log" >&2; }
    if [ $noise_ok = 1 ] && [ $wide_ok = 1 ]; then
        jitter_estimate ||
            { noise_ok=0; echo "error: loopmodel jitter failed, see $work/jitter.log" >&2; }
    else
        noise_ok=0
    fi

    echo "band = $band"
    echo "trim = $trim"
    echo "kv_mhz_per_v = $(calc "$kv / 1e6")"
    echo "vctrl_fitted_v = $vlock"
    echo "start_error_ui = $(figure start_error_ui settle.txt)"
    echo "settled_ns = $(figure settled_ns settle.txt)"
    echo "settle_margin_ns = $(calc "$settle_ns - $(figure settled_ns settle.txt) - $settle_span * $period * 1e9")"
    echo "settled_spread_ps = $(figure lock_spread_ps settle.txt)"
    echo "settled_vctrl_v = $settled_vctrl"
    echo "settled_vmid_v = $vmid_lock"
    echo "warm_freq_hz = $f_warm"
    echo "warm_drift_ppm = $(figure drift_ppm warmup.txt)"
    echo "warm_ring_drift_ppm = $(figure ring_drift_ppm warmup.txt)"
    echo "preset_vctrl_v = $run_vctrl"
    sed -e 's/^/step_/' -e 's/^step_model_error_pct/model_error_pct/' step.txt
    if [ $model_ok = 1 ]; then
        grep -E '^(err_[0-9]+_ps|cycles_[0-9]+|vctrl_offset_mv) = ' model_step.txt | sed 's/^/model_/'
    fi
    if [ $wide_ok = 1 ]; then
        grep -E '^(vctrl_model_v|k|latency_periods|k_fitted|latency_fitted_periods|update) = ' model_wide.txt | sed 's/^/model_wide_/'
    fi
    if [ $wide_ok = 1 ] && [ $gain_ok = 1 ]; then
        grep -E '^(k|latency|fit_rms_pct) = ' step_gain.txt | sed 's/^/step_/'
        grep -E '^(k_error_pct|latency_error_periods) = ' step_gain.txt
    fi
    cat locked.txt
    if [ $noise_ok = 1 ]; then
        cat jitter.txt
    fi

    # The fit script counts its own runs, the MSSF bench's among them.
    local cpu_fit cpu_warmup cpu_settle cpu_step cpu_locked cpu_noise
    cpu_fit=$(calc "$(cpu_of ring_*.cpu ctrl_ref.cpu) + $(figure fit_cpu_s fit.log)")
    cpu_warmup=$(cpu_of warmup.cpu)
    cpu_settle=$(cpu_of settle.cpu)
    cpu_step=$(cpu_of step_later.cpu step_earlier.cpu)
    cpu_locked=$(cpu_of locked.cpu)
    cpu_noise=$(cpu_of $(ls isf_a.cpu isf_e.cpu noise_ring.cpu hold_phi1.cpu hold_phi2.cpu 2> /dev/null))
    echo "cpu_fit_s = $cpu_fit"
    echo "cpu_warmup_s = $cpu_warmup"
    echo "cpu_settle_s = $cpu_settle"
    echo "cpu_step_s = $cpu_step"
    echo "cpu_locked_s = $cpu_locked"
    echo "cpu_noise_s = $cpu_noise"
    echo "cpu_s = $(calc "$cpu_fit + $cpu_warmup + $cpu_settle + $cpu_step + $cpu_locked + $cpu_noise")"
}

# ------------------------------------------------------------------------------
# Whole loop on transistors, or with stand-ins, from the preset
# ------------------------------------------------------------------------------
whole() {
    if [ "$mode" = whole ]; then
        band_search
        (cd "$root" && benches/fit.sh "$work/fit" band "$band" \
            "$(calc "$estimate - 0.03")" "$estimate" "$(calc "$estimate + 0.03")") > fit.log 2>&1 ||
            { echo "error: benches/fit.sh failed, see $work/fit.log" >&2; exit 1; }
        read_fit fit/fit.txt
    else
        # Stand-in ring with the constants of the first landing at tt, band 11
        band=11
        kv=$(calc "0.122 * $target")
        vlock=$(calc "0.6 + log($target / (1.34e9 * 1.0688^11)) / 0.122")
        lock_ui=$(calc "$vlock / $vdd / 2")
    fi

    # The first ref edge is placed before an fb edge that the loop run really has.
    # The open run is the loop run with the reference held low past its end, so
    # both follow the same path up to that ref edge. An fb edge taken later and
    # moved back by whole periods missed the ring's and the dividers' start-up and
    # put the start about 0.55 of a period off at the fast corner.
    local params="" kick="* stand-in ring"
    if [ "$mode" != whole ]; then
        params=".param v2i_rdeg=10k vco_f0=1.34e9 vco_step=1.0688 vco_s=0.122"
    fi
    if [ "$mode" = whole ] || [[ $swapped == *" vco "* ]]; then kick=$(kick_line); fi
    spice open "$(loop_deck_lines "$vlock" "$vlock" 1)" "$params" \
        ".include $root/spice/pll_core.sp" "$kick" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 10p 36n 0 $whole_cap" "wrdata open.dat fb" ".endc"
    local lead first_fb delay
    lead=$(calc "($lock_ui + $start_error) * $period")
    first_fb=$(figure first_edge_s <("$bin/freqmeas" --data open.dat --col1 fb --from "$(calc "$lead + 1e-9")"))
    delay=$(calc "$first_fb - $lead")
    echo "first fb edge of the open run at $(calc "$first_fb * 1e9") ns, first ref edge at $(calc "$delay * 1e9") ns"

    spice loop "$(loop_deck_lines "$vlock" "$vlock" "$delay")" "$params" \
        ".include $root/spice/pll_core.sp" "$kick" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save ref fb outp outn vctrl vmaster vvdd#branch vvcc#branch" \
        "tran 10p ${whole_ns}n 0 $whole_cap" \
        "let ivdd = i(vvdd)" "let ivcc = i(vvcc)" \
        "wrdata loop.dat ref fb outp outn vctrl vmaster ivdd ivcc" ".endc"

    echo "band = $band"
    echo "kv_mhz_per_v = $(calc "$kv / 1e6")"
    echo "vctrl_preset_v = $vlock"
    # Whether the fb phase settled is a figure of this run, not a failure of the bench
    if "$bin/loopmeas" settle --data loop.dat --fref "$fref" --vdd "$vdd" --band-ps "$settle_band_ps" \
           --span "$settle_span" --before-ref 1e-9 > settle.txt 2> settle.err; then
        echo "settled = 1"
        grep -E '^(start_error_ui|settled_ns|lock_spread_ps) = ' settle.txt
    else
        echo "settled = 0"
        echo "note: $(cat settle.err)" >&2
    fi
    "$bin/loopmeas" locked --data loop.dat --fref "$fref" --n "$divide" --last "$measured" \
        --kv "$kv" --vdd "$vdd" --vcc "$vcc"
    local cpu
    cpu=$(cpu_of ./*.cpu)
    [ -f fit.log ] && cpu=$(calc "$cpu + $(figure fit_cpu_s fit.log)")
    echo "cpu_s = $cpu"
}

# ------------------------------------------------------------------------------
# Jitter estimate alone: band, fit at Vlo, Vmid and Vhi, noise runs
# ------------------------------------------------------------------------------
noise_only() {
    local levels_job
    control_levels & levels_job=$!
    band_search
    wait "$levels_job" || exit 1
    read_levels
    (cd "$root" && benches/fit.sh "$work/fit" band "$band" "$level_low" "$level_mid" "$level_high") \
        > fit.log 2>&1 || { echo "error: benches/fit.sh failed, see $work/fit.log" >&2; exit 1; }
    read_fit fit/fit.txt
    "$bin/loopmodel" step --fit fit/fit.txt --band "$band" --trim "$trim" --divide 7 \
        --step-ui "$step_ui" --periods "$step_periods" --vctrl "$vlock" > model_wide.txt 2> model_wide.log ||
        { echo "error: loopmodel step failed, see $work/model_wide.log" >&2; exit 1; }
    noise_runs || { echo "error: the noise runs failed, see $work/isf_*.log and $work/noise_*.log" >&2; exit 1; }
    jitter_estimate || { cat jitter.log >&2; echo "error: loopmodel jitter failed, see $work/jitter.log" >&2; exit 1; }
    echo "band = $band"
    grep -E '^(k|latency_periods|update) = ' model_wide.txt | sed 's/^/model_wide_/'
    cat jitter.txt
    echo "cpu_noise_s = $(cpu_of isf_a.cpu isf_e.cpu noise_ring.cpu hold_phi1.cpu hold_phi2.cpu)"
    echo "cpu_s = $(calc "$(cpu_of ./*.cpu) + $(figure fit_cpu_s fit.log)")"
}

case $mode in
scheme)                  scheme ;;
noise)                   noise_only ;;
whole|behavioural|mixed) whole ;;
*) echo "error: unknown mode '$mode'" >&2; exit 2 ;;
esac
echo "wall_s = $(calc "$(date +%s.%N) - $started")"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop.sh  Closed-loop run at 2.8 GHz and its figures
# ------------------------------------------------------------------------------
# Runs under signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR come from it. With "behavioural" the stand-ins replace every cell,
# and with "mixed CELL..." they replace every cell not named.
set -euo pipefail

mode=${1:-transistor}
shift || true
swapped=" $* "
root=$PWD
bin=$root/build/bin
work=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?signoff sets SIGNOFF_HEADER}
vdd=${SIGNOFF_VDD:?}
vcc=${SIGNOFF_VCC:?}

fref=100e6
divide=28
target=$(awk "BEGIN { print $divide * $fref }")
run_ns=500
step_ps=1.8
trim=0

for tool in loopmeas freqmeas; do
    [ -x "$bin/$tool" ] || { echo "error: $bin/$tool is missing, run make first" >&2; exit 1; }
done
cd "$work"

# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------
cells() {
    local file name
    case $mode in
    behavioural)
        cat "$root"/benches/behavioural/*.sp ;;
    mixed)
        for file in "$root"/benches/behavioural/*.sp; do
            name=$(basename "$file" .sp)
            if [[ $swapped == *" $name "* ]]; then
                awk -v cell="$name" 'tolower($1) == ".subckt" && $2 == cell { on = 1 } on { print }
                                     on && tolower($1) == ".ends" { on = 0 }' "${SIGNOFF_NETLIST:?}"
            else
                cat "$file"
            fi
        done ;;
    *)
        cat "${SIGNOFF_NETLIST:?signoff sets SIGNOFF_NETLIST}" ;;
    esac
}

spice() {
    local name=$1
    shift
    {
        echo "* $name at $SIGNOFF_CORNER"
        cat "$header"
        cells
        printf '%s\n' "$@"
        echo ".end"
    } > "$name.sp"
    if ! /usr/bin/time -o "$name.cpu" -f "%U %S" ngspice -b "$name.sp" > "$name.log" 2>&1; then
        echo "error: ngspice failed on $name, see $work/$name.log" >&2
        exit 1
    fi
    if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' "$name.log"; then
        echo "error: ngspice reported an error in $name, see $work/$name.log" >&2
        exit 1
    fi
}

# ------------------------------------------------------------------------------
# Ring alone at one band and control voltage
# ------------------------------------------------------------------------------
ring_freq() {
    local band=$1 control=$2 name=ring_b$1_v$2
    spice "$name" \
        ".param band=$band vctrl_set=$control" \
        ".include $root/benches/ring.cir" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p 8n 0 2p" "wrdata $name.dat bufp bufn" ".endc"
    "$bin/freqmeas" --data "$name.dat" --col1 bufp --col2 bufn --from 4e-9 | awk -F' = ' '$1 == "freq_hz" { print $2 }'
}

if [ "$mode" != transistor ]; then
    # Stand-in ring fitted to the transistor ring at tt: band 11 centre and gain
    band=11
    gain=$(awk "BEGIN { print 0.122 * $target }")
    vctrl0=$(awk "BEGIN { print 0.6 + log($target / (1.34e9 * 1.0688^11)) / 0.122 }")
else
    # Band search at Vmid, rounding to the nearest band
    vmid=$(awk "BEGIN { print $vdd / 2 }")
    band=0
    for bit in 8 4 2 1; do
        trial=$((band | bit))
        freq=$(ring_freq "$trial" "$vmid")
        echo "search band $trial: $freq Hz"
        if awk "BEGIN { exit !($freq <= $target * 1.032) }"; then
            band=$trial
        fi
    done

    # Band gain and predicted lock point
    low=$(awk "BEGIN { print $vdd * 0.40 }")
    high=$(awk "BEGIN { print $vdd * 0.60 }")
    f_low=$(ring_freq "$band" "$low")
    f_high=$(ring_freq "$band" "$high")
    gain=$(awk "BEGIN { print ($f_high - $f_low) / ($high - $low) }")
    vctrl0=$(awk "BEGIN { v = $low + ($target - $f_low) / $gain; lo = 0.15 * $vdd; hi = 0.85 * $vdd;
                         print (v < lo ? lo : (v > hi ? hi : v)) }")
fi
echo "band = $band"
echo "kv_mhz_per_v = $(awk "BEGIN { print $gain / 1e6 }")"
echo "vctrl_preset = $vctrl0"

# ------------------------------------------------------------------------------
# Reference phase: fb lags by the lock phase plus 0.05 of a period
# ------------------------------------------------------------------------------
loop_params=".param band=$band trim=$trim vctrl0=$vctrl0 fref=$fref"
kick="* stand-in ring"
if [ "$mode" = transistor ] || [[ $swapped == *" vco "* ]]; then
    # The balanced ring would stay at its operating point without a kick. A 100 ps
    # pulse at t = 0 starts it. An initial condition on the ring nodes in its place
    # stopped the operating point at the fast corner.
    kick="Ikick 0 xpll.xvco.a1n pulse(0 1m 0 10p 10p 100p 1)"
fi
if [ "$mode" != transistor ]; then
    loop_params="$loop_params v2i_rdeg=10k vco_f0=1.34e9 vco_step=1.0688 vco_s=0.122"
fi
spice loop_open \
    "$loop_params ref_delay=1n" \
    ".include $root/spice/pll_core.sp" \
    ".include $root/benches/loop.cir" "$kick" \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    "alter ven dc=0" \
    "tran 1p 36n 0 ${step_ps}p" "wrdata loop_open.dat fb" ".endc"
first_fb=$("$bin/freqmeas" --data loop_open.dat --col1 fb --from 12e-9 | awk -F' = ' '$1 == "first_edge_s" { print $2 }')
ref_delay=$(awk "BEGIN { period = 1 / $fref; lag = (3.14159265 * $vctrl0 / $vdd) / 6.28318531 + 0.05;
                        t = $first_fb - lag * period; while (t > period + 1e-9) t -= period; print t }")
echo "ref_delay_ns = $(awk "BEGIN { print $ref_delay * 1e9 }")"

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
start=$(date +%s.%N)
spice loop \
    "$loop_params ref_delay=$ref_delay" \
    ".include $root/spice/pll_core.sp" \
    ".include $root/benches/loop.cir" "$kick" \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    "save ref fb outp outn vctrl vmaster vvdd#branch vvcc#branch" \
    "tran 1p ${run_ns}n 0 ${step_ps}p" \
    "let ivdd = i(vvdd)" "let ivcc = i(vvcc)" \
    "wrdata loop.dat ref fb outp outn vctrl vmaster ivdd ivcc" ".endc"
echo "cpu_s = $(awk '{ print $1 + $2 }' loop.cpu)"
echo "wall_s = $(awk "BEGIN { print $(date +%s.%N) - $start }")"

"$bin/loopmeas" locked --data loop.dat --fref "$fref" --n "$divide" --last 20 --kv "$gain" --vdd "$vdd" --vcc "$vcc"

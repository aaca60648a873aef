#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# vco_drawn.sh  Largest Vce and frequency of the drawn ring alone
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"

# ------------------------------------------------------------------------------
# Tail currents at Vlo and Vhi
# ------------------------------------------------------------------------------
# itune and ilatch at Vlo, then at Vhi, in uA, from the v2i bench of
# signoff/tulip_span.toml (schematic), run on this revision's V2I with the tuning path at
# four times the first build's current. Its loads are the ring's pin resistor and
# input diode.
case ${SIGNOFF_CORNER:?} in
    tt)   currents="160.19 171.26 176.54 154.13" ;;
    slow) currents="120.86 96.48 133.89 82.90" ;;
    fast) currents="228.54 272.18 248.55 251.09" ;;
    *)    echo "error: no tail currents for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
read -r tune_lo latch_lo tune_hi latch_hi <<< "$currents"

# ------------------------------------------------------------------------------
# Vce probes
# ------------------------------------------------------------------------------
# A device counts while its base-emitter voltage is over 0.7 V at 27 C.
probes() {
    local on="0.7-0.0018*(temper-27)" s i a b
    for s in 1 2 3; do
        i=$(( s == 1 ? 3 : s - 1 ))
        if [ "$s" = 1 ]; then a=n; b=p; else a=p; b=n; fi
        cat <<PROBE
BQ${s}a vq${s}a 0 v = (v(xvco.c${s}n)-v(xvco.t${s}))*(v(xvco.e${i}${a})-v(xvco.t${s}) > $on)
BQ${s}b vq${s}b 0 v = (v(xvco.c${s}p)-v(xvco.t${s}))*(v(xvco.e${i}${b})-v(xvco.t${s}) > $on)
BH${s}p vh${s}p 0 v = (v(xvco.a${s}p)-v(xvco.c${s}p))*(v(xvco.a${s}p)-v(xvco.c${s}p) > $on)
BH${s}n vh${s}n 0 v = (v(xvco.a${s}n)-v(xvco.c${s}n))*(v(xvco.a${s}n)-v(xvco.c${s}n) > $on)
BL${s}a vl${s}a 0 v = (v(xvco.c${s}n)-v(xvco.l${s}))*(v(xvco.e${s}p)-v(xvco.l${s}) > $on)
BL${s}b vl${s}b 0 v = (v(xvco.c${s}p)-v(xvco.l${s}))*(v(xvco.e${s}n)-v(xvco.l${s}) > $on)
BF${s}p vf${s}p 0 v = (v(vcc)-v(xvco.e${s}p))*(v(xvco.a${s}p)-v(xvco.e${s}p) > $on)
BF${s}n vf${s}n 0 v = (v(vcc)-v(xvco.e${s}n))*(v(xvco.a${s}n)-v(xvco.e${s}n) > $on)
PROBE
    done
    cat <<PROBE
BObp vobp 0 v = (v(vcc)-v(bufp))*(v(xvco.a3p)-v(bufp) > $on)
BObn vobn 0 v = (v(vcc)-v(bufn))*(v(xvco.a3n)-v(bufn) > $on)
BOdp vodp 0 v = (v(vcc)-v(divp))*(v(xvco.a2p)-v(divp) > $on)
BOdn vodn 0 v = (v(vcc)-v(divn))*(v(xvco.a2n)-v(divn) > $on)
PROBE
    local all="0" node
    for node in q1a q1b h1p h1n l1a l1b f1p f1n q2a q2b h2p h2n l2a l2b f2p f2n \
                q3a q3b h3p h3n l3a l3b f3p f3n obp obn odp odn; do
        all="max($all,v(v$node))"
    done
    echo "Bvce vce_all 0 v = $all"
}

# ------------------------------------------------------------------------------
# Runs: band 15 at Vlo and Vhi, band 0 at Vhi
# ------------------------------------------------------------------------------
# Each run measures 10 periods from 4 ns at 5 ps steps. Every run has its own
# measure names, so a failed measure leaves no stale value behind.
run() {
    local k=$1 code=$2 tune=$3 latch=$4 bit
    echo "alter iit dc = ${tune}u"
    echo "alter iil dc = ${latch}u"
    for bit in 0 1 2 3; do
        echo "alter vb$bit dc = $(awk -v c="$code" -v b="$bit" -v v="${SIGNOFF_VDD:?}" 'BEGIN { print v * (int(c / 2 ^ b) % 2) }')"
    done
    cat <<RUN
tran 5p 14n 0 5p
meas tran ta$k when v(bufp)=v(bufn) rise=1 td=4n
meas tran tb$k when v(bufp)=v(bufn) rise=11 td=4n
meas tran vce$k max v(vce_all) from=4n to=14n
meas tran supply$k avg i(vcc) from=4n to=14n
let ring = 10/(tb$k-ta$k)
set f$k = "\$&ring"
set vce$k = "\$&vce$k"
set supply$k = "\$&supply$k"
RUN
}

deck() {
    local netlist=$1
    echo "* drawn ring at $SIGNOFF_CORNER"
    cat "${SIGNOFF_HEADER:?}" "$netlist" "$root/benches/vco_drawn.cir"
    probes
    echo ".control"
    echo "set noaskquit"
    echo "option numdgt=10"
    run 0 15 "$tune_lo" "$latch_lo"
    run 1 15 "$tune_hi" "$latch_hi"
    run 2 0 "$tune_hi" "$latch_hi"
    cat <<DECK
let f_lo_ghz = {\$f0}*1e-9
let f_hi_ghz = {\$f1}*1e-9
let f_band0_ghz = {\$f2}*1e-9
let vce_max_v = max(max({\$vce0}, {\$vce1}), {\$vce2})
let power_mw = -min(min({\$supply0}, {\$supply1}), {\$supply2})*${SIGNOFF_VCC:?}*1e3
print f_lo_ghz f_hi_ghz f_band0_ghz vce_max_v power_mw
rusage time
.endc
.end
DECK
}

simulate() {
    local name=$1
    ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "error: ngspice failed, see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
    if grep -q "^Error\|^error" "$name.log"; then
        echo "error: ngspice reported an error, see $SIGNOFF_DIR/$name.log" >&2
        exit 1
    fi
}

deck "${SIGNOFF_NETLIST:?}" > run.sp
simulate run

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
value() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [ -n "$value" ] || { echo "error: $2 holds no $1" >&2; exit 1; }
    echo "$value"
}
for name in f_lo_ghz f_hi_ghz f_band0_ghz vce_max_v power_mw; do
    echo "$name = $(value "$name" run.log)"
done
awk '/^Total analysis time/ { gsub(/ /, "", $0); split($0, part, "="); total += part[2] }
     END { print "cpu_s = " total }' run.log

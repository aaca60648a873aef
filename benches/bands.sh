#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# bands.sh  Ring frequency at every band and both control limits
# ------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
bin=$root/build/bin
[ -x "$bin/bandsum" ] || { echo "error: $bin/bandsum is missing, run make first" >&2; exit 1; }
cd "${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}"

{
    echo "* bands at $SIGNOFF_CORNER"
    cat "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "$root/benches/bands.cir"
    echo ".end"
} > bands.sp
rm -f bands.txt
/usr/bin/time -o bands.cpu -f "%U %S" ngspice -b bands.sp > bands.log 2>&1 || {
    echo "error: ngspice failed, see $PWD/bands.log" >&2
    exit 1
}
if grep -Eqi '^error|timestep too small|simulation\(s\) aborted|meas.*failed|measure.*fail' bands.log; then
    echo "error: ngspice reported an error, see $PWD/bands.log" >&2
    exit 1
fi

"$bin/bandsum" bands.txt
echo "cpu_s = $(awk '{ print $1 + $2 }' bands.cpu)"

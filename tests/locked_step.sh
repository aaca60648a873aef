#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# locked_step.sh  Tests of benches/locked_step.sh on a stand-in simulator
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/locked_step
scratch=$PWD/build/locked_step_test
failures=0

rm -rf "$scratch"
mkdir -p "$scratch/bin" "$scratch/runs"

# ------------------------------------------------------------------------------
# Waveforms and the stand-in simulator
# ------------------------------------------------------------------------------
# ref at 100 MHz, fb 1 ns behind it, the output at 2.8 GHz, and vctrl at 0.6 V
# with the given ripple in volts at the reference rate, 40 samples a nanosecond
waveform() {
    awk -v ripple="$1" 'BEGIN {
        pi = 3.141592653589793
        print "time ref fb outp outn vctrl vmaster vmid ivdd ivcc"
        for (i = 0; i <= 8800; ++i) {
            t = i * 25e-12
            ref = i % 400 < 200 ? 1.2 : 0
            fb = (i + 360) % 400 < 200 ? 1.2 : 0
            out = 0.2 * sin(2 * pi * 2.8e9 * t)
            printf "%.10e %g %g %.10e %.10e %.10e 0.6 0.6 -0.01 -0.01\n",
                   t, ref, fb, 2.3 + out, 2.3 - out, 0.6 + ripple * sin(2 * pi * 1e8 * t)
        }
    }'
}
waveform 0.001 > "$scratch/coarse.dat"
waveform 0.002 > "$scratch/fine.dat"

# Writes fine.dat, or its first ROWS lines, under the name in the deck's wrdata
# line, after checking the cap
cat > "$scratch/bin/ngspice" << EOF
#!/usr/bin/env bash
deck=\$2
grep -qx 'tran 10p 2.2e-07 0 1.8p' "\$deck" || { echo "wrong tran line"; exit 1; }
head -n "\${ROWS:-999999}" "$scratch/fine.dat" > "\$(awk '\$1 == "wrdata" { print \$2 }' "\$deck")"
EOF
chmod +x "$scratch/bin/ngspice"

# case NAME: a loop bench folder from the case files, with locked.txt as the
# bench would have measured it
case_folder() {
    local folder=$scratch/runs/$1
    mkdir -p "$folder"
    cp "$cases"/{locked.sp,command.log,locked.cpu,snapshot_warm.ic} "$folder/"
    cp "$scratch/coarse.dat" "$folder/locked.dat"
    build/bin/loopmeas locked --data "$folder/locked.dat" --fref 100e6 --n 28 --last 20 \
        --kv 1e9 --vdd 1.2 --vcc 2.5 --preset 0.6 > "$folder/locked.txt"
}

run() {
    PATH=$scratch/bin:$PATH SPICEINIT=$cases/spiceinit LOCKED_STEP_WORK=$scratch/work \
        bash benches/locked_step.sh "$scratch/runs" "$@" > "$scratch/output.txt" 2>&1
}

refuse() {
    local name=$1
    shift
    if run "$@"; then
        echo "FAIL $name: passed"; failures=$((failures + 1))
    else
        echo "ok   $name: refused"
    fi
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Ripple of 1 mV in the folder and 2 mV in the rerun, in that column order,
# and CPU time summed over both lines of locked.cpu
case_folder test_good
if run test_good &&
   awk '$1 == "ripple_mv" { ripple = ($2 - 1)^2 < 1e-4 && ($3 - 2)^2 < 1e-4 }
        $1 == "cpu_s" { cpu = $2 == 12.5 && $3 ~ /^[0-9.]+$/ }
        $1 == "figure" { header = $2 == "7p" && $4 == "1.8p" }
        END { exit !(ripple && cpu && header) }' "$scratch/output.txt"; then
    echo "ok   test_good: both columns"
else
    echo "FAIL test_good:"; cat "$scratch/output.txt"; failures=$((failures + 1))
fi

refuse missing_folder test_absent

case_folder test_no_command
rm "$scratch/runs/test_no_command/command.log"
refuse missing_command_log test_no_command

case_folder test_no_preset
sed -i '/preset_vctrl_v/d' "$scratch/runs/test_no_preset/command.log"
refuse missing_preset test_no_preset

# A doubled kv moves the spur, so the folder's own figures are not met again
case_folder test_wrong_kv
sed -i 's/kv_mhz_per_v = 1000/kv_mhz_per_v = 2000/' "$scratch/runs/test_wrong_kv/command.log"
refuse wrong_kv test_wrong_kv

case_folder test_two_tran
sed -i 's/^tran .*/&\n&/' "$scratch/runs/test_two_tran/locked.sp"
refuse two_tran_lines test_two_tran

case_folder test_no_vcc
sed -i '/^\.param vcc/d' "$scratch/runs/test_no_vcc/locked.sp"
refuse missing_vcc test_no_vcc

case_folder test_garbled_cpu
echo "none" > "$scratch/runs/test_garbled_cpu/locked.cpu"
refuse garbled_cpu test_garbled_cpu

# A rerun that stops early still holds 20 periods, so only its end shows it
case_folder test_short_run
ROWS=8000 refuse short_run test_short_run

# One bad corner fails the run beside a good one
refuse one_bad_corner test_good test_no_command

[ $failures = 0 ] || { echo "$failures locked step test(s) failed"; exit 1; }

# ------------------------------------------------------------------------------
# tuning_sweep.awk  Tune-to-latch ratio and slope times vdd from v2i runs
# ------------------------------------------------------------------------------
# Reads the lines that `signoff sim ... v2i --at` prints, e.g.
#   v2i tt temp=-40.0: ..., ratio_mid=0.90042, ...
#   v2i tt vdd=1.14: ..., slope_mid=0.84072, ...
# and prints one line a corner. Every corner named in CORNERS must have runs at
# -40, 27 and 125 C and at vdd 1.14 and 1.26 V.

function fail(message) {
    print "error: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function field(line, name,    parts, count, k, pair) {
    count = split(line, parts, /, /)
    for (k = 1; k <= count; ++k) {
        split(parts[k], pair, "=")
        if (pair[1] == name) {
            if (pair[2] !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/)
                fail("garbled " name " in: " line)
            return pair[2] + 0
        }
    }
    fail("no " name " in: " line)
}

/^v2i [a-z_]+ (temp|vdd)=[-+0-9.]+: / {
    corner = $2
    split($3, setting, "=")
    sub(/:$/, "", setting[2])
    body = $0
    sub(/^[^:]*: /, "", body)
    if (setting[1] == "temp") {
        key = corner SUBSEP (setting[2] + 0)
        if (key in ratio)
            fail("two runs of " corner " at " setting[2] " C")
        ratio[key] = field(body, "ratio_mid")
    } else {
        key = corner SUBSEP sprintf("%.2f", setting[2])
        if (key in slope_vdd)
            fail("two runs of " corner " at vdd " setting[2] " V")
        slope_vdd[key] = field(body, "slope_mid") * setting[2]
    }
    next
}

/^v2i / { fail("unparsed line: " $0) }

END {
    if (failed)
        exit 1
    count = split(CORNERS, names, " ")
    if (count == 0)
        fail("no corners named")
    split("-40 27 125", temperatures, " ")
    for (k = 1; k <= count; ++k) {
        c = names[k]
        for (t = 1; t <= 3; ++t)
            if (!((c SUBSEP (temperatures[t] + 0)) in ratio))
                fail("no run of " c " at " temperatures[t] " C")
        if (!((c SUBSEP "1.14") in slope_vdd) || !((c SUBSEP "1.26") in slope_vdd))
            fail("no run of " c " at vdd 1.14 and 1.26 V")
    }

    printf "%-6s %8s %8s %8s %12s %12s %8s\n", "corner", "r_m40", "r_27", "r_125", "svdd_1.14", "svdd_1.26", "rise_pct"
    for (k = 1; k <= count; ++k) {
        c = names[k]
        low = slope_vdd[c SUBSEP "1.14"]
        high = slope_vdd[c SUBSEP "1.26"]
        printf "%-6s %8.4f %8.4f %8.4f %12.4f %12.4f %8.2f\n", c, ratio[c SUBSEP (temperatures[1] + 0)],
               ratio[c SUBSEP (temperatures[2] + 0)], ratio[c SUBSEP (temperatures[3] + 0)], low, high,
               100 * (high - low) / low
    }
}

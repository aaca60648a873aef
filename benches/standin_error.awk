# ------------------------------------------------------------------------------
# standin_error.awk  Signed largest frequency error of the ring stand-in, in %
# ------------------------------------------------------------------------------
# Reads lines "NAME DRAWN STANDIN", both frequencies in one unit, and prints
# 100 (STANDIN / DRAWN - 1) of the largest size, with its sign. A line that is
# not three fields with two positive numbers, or no line at all, is an error.

function number(text) {
    return text ~ /^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ && text + 0 > 0
}

{
    if (NF != 3 || !number($2) || !number($3)) {
        printf "error: line %d is not NAME DRAWN STANDIN: %s\n", NR, $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    error = 100 * ($3 / $2 - 1)
    size = error < 0 ? -error : error
    if (NR == 1 || size > worst_size) {
        worst = error
        worst_size = size
    }
}

END {
    if (failed)
        exit 1
    if (NR == 0) {
        print "error: no frequencies" > "/dev/stderr"
        exit 1
    }
    printf "%.6g\n", worst
}

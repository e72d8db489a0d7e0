# lowest of one line of slacks, one a corner
# OpenSTA gives 1e30 where no path is constrained, so a huge value fails too.
{
    if (NF != corners) exit 1
    for (i = 1; i <= NF; i++) {
        if ($i !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ || $i + 0 > 1e6) exit 1
        if (i == 1 || $i + 0 < low) low = $i + 0
    }
    printf "%.4f\n", low
    found = 1
}
END {
    if (!found) exit 1
}

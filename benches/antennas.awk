# A line of the checker that does not read as a count fails, so a changed
# message cannot leave an earlier count standing.
/ANT-0002/ {
    if ($0 !~ /^\[INFO ANT-0002\] Found [0-9]+ net violations\.$/) {
        garbled = 1
        exit 1
    }
    count = $4
    found = 1
}
END {
    if (garbled || !found) exit 1
    print count + 0
}

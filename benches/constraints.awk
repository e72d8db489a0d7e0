# A pattern that matches no port, pin, cell, net or clock only warns, and
# check_setup reports ports without delays and unconstrained endpoints the
# same way, so every one of them fails the run.
/^\[WARNING STA-[0-9]+\] .*(not found|no valid objects)/ {
    print
    problems++
}
/^Warning: There (is|are) [0-9]+ / {
    print
    problems++
}
END {
    if (problems) exit 1
}

# the one figure line NAME = N of a log, a whole number
figure() {
    local count value
    count=$(grep -c "^$1 = " "$2" || true)
    value=$(grep -oP "^$1 = \K[0-9]+$" "$2" || true)
    [[ $count == 1 && $value =~ ^[0-9]+$ ]] || return 1
    echo "$value"
}

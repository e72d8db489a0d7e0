#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
logs=${SIGNOFF_DIR:-$work}
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
design=vga_control
results=$work/results/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
flow_logs=$work/logs/ihp-sg13g2/$design/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

source "$root/benches/figure.sh"

# flow
rm -rf "$work"/{objects,results,reports,logs}/ihp-sg13g2/$design
mkdir -p "$work" "$logs"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > "$logs/flow.log" 2>&1 || fail "the flow stopped, see $logs/flow.log"

for file in "$results/6_final.odb" "$results/6_final.spef" "$flow_logs/1_synth.log" "$flow_logs/5_2_route.log"; do
    [[ -s $file ]] || fail "missing $file"
done
for file in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
    [[ -f $file ]] || fail "missing $file"
done

# constraints
# Only the first step to read constraint.sdc warns of a pattern that matches
# nothing, because the later steps read the constraints written back from it.
# Every log of the flow is searched, and each timing session's log below.
check_constraints() {
    awk -f "$root/benches/constraints.awk" "$@" > "$logs/constraints.log" \
        || fail "constraints that match nothing or leave paths untimed: $(tr '\n' ' ' < "$logs/constraints.log")"
}

check_constraints "$flow_logs"/*.log

# routing violations
# The router logs a count after each pass, the last for the final route, and
# writes the final route's violations to its report; the two must agree.
route_violations=$(grep -oP 'Number of violations = \K[0-9]+' "$flow_logs/5_2_route.log" | tail -n 1 || true)
[[ $route_violations =~ ^[0-9]+$ ]] || fail "no violation count in $flow_logs/5_2_route.log"
reported=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
(( reported == route_violations )) || fail "the route log counts $route_violations violations, its report $reported"

# antennas, from the check after the last detailed route
antenna_violations=$(awk -f "$root/benches/antennas.awk" "$flow_logs/5_2_route.log") \
    || fail "no antenna count in $flow_logs/5_2_route.log"
(( antenna_violations == 0 )) || [[ -s $reports/drt_antennas.log ]] \
    || fail "the route log counts $antenna_violations antenna violations, $reports/drt_antennas.log is empty"

# timing, one corner a session, on the flow's own extraction
cat > "$logs/sta.tcl" <<'EOF'
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
set cleared [all_registers -async_pins]
puts "async_pins = [llength $cleared]"
foreach {delay check} {max recovery min removal} {
    puts "${check}_endpoints = [llength [find_timing_paths -to $cleared -path_delay $delay -group_path_count 1000]]"
    puts "enable_${check}_endpoints = [llength [find_timing_paths -from [get_ports enable] -to $cleared \
        -path_delay $delay -group_path_count 1000]]"
}
EOF

setup=
hold=
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    LIBERTY=$stdcells/sg13g2_stdcell_$corner.lib ODB=$results/6_final.odb SDC=$root/flow/constraint.sdc \
        SPEF=$results/6_final.spef openroad -no_init -no_splash -threads 1 -exit "$logs/sta.tcl" \
        > "$logs/sta_$corner.log" 2>&1 || fail "timing at $corner stopped, see $logs/sta_$corner.log"
    ! grep -q '^\[ERROR' "$logs/sta_$corner.log" || fail "errors in $logs/sta_$corner.log"
    grep -q '^Found 0 unannotated drivers' "$logs/sta_$corner.log" \
        && grep -q '^Found 0 partially unannotated drivers' "$logs/sta_$corner.log" \
        || fail "nets without parasitics at $corner, see $logs/sta_$corner.log"
    check_constraints "$logs/sta_$corner.log"

    # Every asynchronous pin must have a recovery and a removal check, and
    # enable's release must reach some of them, or its release goes untimed.
    log=$logs/sta_$corner.log
    pins=$(figure async_pins "$log") || fail "no count of asynchronous pins in $log"
    (( pins > 0 )) || fail "no asynchronous pins at $corner"
    for check in recovery removal; do
        timed=$(figure ${check}_endpoints "$log") || fail "no count of $check checks in $log"
        (( timed == pins )) || fail "$check checks on $timed of $pins asynchronous pins at $corner"
        timed=$(figure enable_${check}_endpoints "$log") || fail "no count of enable's $check checks in $log"
        (( timed > 0 )) || fail "enable's release has no $check check at $corner"
    done
    setup+=" $(grep -oP '^setup_slack_ns = \K\S+' "$logs/sta_$corner.log" || true)"
    hold+=" $(grep -oP '^hold_slack_ns = \K\S+' "$logs/sta_$corner.log" || true)"
done

# worst over corners
worst() {
    awk -v corners=2 -f "$root/benches/worst.awk" <<< "$1"
}

setup_slack=$(worst "$setup") || fail "setup slack not read:$setup"
hold_slack=$(worst "$hold") || fail "hold slack not read:$hold"

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_violations"

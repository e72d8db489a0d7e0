#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
rtl=("$root/rtl/vga_control.sv" "$root/rtl/vga_channel_model.sv")
channel_tb=$root/tb/vga_channel_tb.sv
reset_tb=$root/tb/vga_reset_tb.sv

fail() {
    echo "logic: $*" >&2
    exit 1
}

source "$root/benches/figure.sh"

trap 'kill $(jobs -p) 2> /dev/null || true' EXIT

mkdir -p "$work"
cd "$work"
rm -f channel.vvp reset.vvp channel.log reset.log verilator_channel.log lint_*.log verilator/channel_tb

# lint
for module in vga_control vga_channel_model; do
    verilator --lint-only --timing -Wall --top-module $module "$root/rtl/$module.sv" > "lint_$module.log" 2>&1 \
        || fail "verilator lint of $module failed, see $work/lint_$module.log"
done

# icarus, both benches side by side
# iverilog reports constructs it cannot build with 'sorry' and still exits 0,
# so any line it prints stops the bench.
iverilog -g2012 -Wall -I "$root/tb" -o channel.vvp "${rtl[@]}" "$channel_tb" > compile_channel.log 2>&1 \
    || fail "iverilog stopped on the channel bench, see $work/compile_channel.log"
iverilog -g2012 -Wall -I "$root/tb" -o reset.vvp "${rtl[@]}" "$reset_tb" > compile_reset.log 2>&1 \
    || fail "iverilog stopped on the reset bench, see $work/compile_reset.log"
[[ ! -s compile_channel.log && ! -s compile_reset.log ]] || fail "iverilog warned, see $work/compile_*.log"

vvp -n channel.vvp > channel.log 2>&1 &
channel_run=$!
vvp -n reset.vvp > reset.log 2>&1 &
reset_run=$!

# verilator, the channel bench again
# Flops start at ones rather than zeros, so that reset's falling edge reaches
# the controller's internal reset at power-up, as it does from unknown in Icarus.
verilator --binary --timing --no-sched-zero-delay --x-initial unique -j 2 -I"$root/tb" --top-module vga_channel_tb \
    -Mdir verilator -o channel_tb "${rtl[@]}" "$channel_tb" > verilator_build.log 2>&1 \
    || fail "verilator could not build the channel bench, see $work/verilator_build.log"
verilator/channel_tb +verilator+rand+reset+1 > verilator_channel.log 2>&1 \
    || fail "the channel bench stopped in verilator, see $work/verilator_channel.log"

wait $channel_run || fail "the channel bench stopped in icarus, see $work/channel.log"
wait $reset_run || fail "the reset bench stopped in icarus, see $work/reset.log"

# figures
failures=0
for log in channel.log verilator_channel.log; do
    checks=$(figure checks $log) || fail "no check count in $work/$log"
    (( checks > 0 )) || fail "no checks ran in $work/$log"
    count=$(figure failures $log) || fail "no failure count in $work/$log"
    failures=$(( failures + count ))
    grep '^FAIL' $log | head -n 20 | sed "s/^/${log%.log}: /" >&2 || true
done

samples=$(figure samples reset.log) || fail "no sample count in $work/reset.log"
(( samples > 0 )) || fail "the reset bench took no samples, see $work/reset.log"
reset_unknowns=$(figure reset_unknowns reset.log) || fail "no unknown count in $work/reset.log"
grep '^UNKNOWN' reset.log | head -n 20 >&2 || true

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"

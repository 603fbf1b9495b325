#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  test logic through the stock flow, then gate level
# ----------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?must name the OpenROAD flow folder}"
: "${PDK_ROOT:?must name the folder that holds ihp-sg13g2}"

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/flow
results=$build/results/ihp-sg13g2/caepa60_test/base
reports=$build/reports/ihp-sg13g2/caepa60_test/base
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "error: $*" >&2
    exit 1
}

# Prints a log's figure after checking that it is there exactly once
figure() {
    local log=$1 name=$2 pattern=$3 count
    count=$(grep -cE "^$name = $pattern\$" "$log" || true)
    [ "$count" -eq 1 ] || fail "$log holds $count readable lines for $name"
    grep -E "^$name = $pattern\$" "$log"
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# The flow's own output goes to a log, because its lines must not be taken
# for the bench's figures.

rm -rf "$build"
mkdir -p "$build"
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        PROJECT_ROOT="$root" \
        WORK_HOME="$build" \
        finish > "$build/flow.log" 2>&1; then
    tail -n 40 "$build/flow.log" >&2
    fail "the flow stopped, its log is build/flow/flow.log"
fi

figures=$reports/figures.txt
[ -f "$figures" ] || fail "the flow left no $figures"
grep -v " = " "$figures"
figure "$figures" violations     '[0-9]+'
figure "$figures" setup_slack_ns '-?[0-9]+\.[0-9]+'
figure "$figures" hold_slack_ns  '-?[0-9]+\.[0-9]+'
for corner in slow fast; do
    figure "$figures" "tap_sel_delay_${corner}_ns" '[0-9]+\.[0-9]+'
    figure "$figures" "flag_delay_${corner}_ns"    '[0-9]+\.[0-9]+'
done

# ----------------------------------------------------------------------------
# Gate-level bench
# ----------------------------------------------------------------------------
# The self-checking bench runs on the final netlist with the kit's cell
# models at zero delay: the models' specify delays are all zero, and Icarus
# leaves specify blocks out unless asked.

gate=$build/gate
mkdir -p "$gate"
iverilog -g2012 -s caepa60_test_tb -o "$gate/caepa60_test_tb.vvp" \
    "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" \
    "$results/6_final.v" "$root/rtl/caepa60_test_tb.sv" \
    > "$gate/compile.log" 2>&1 \
    || { cat "$gate/compile.log" >&2; fail "the gate-level bench did not compile"; }

status=0
vvp -n "$gate/caepa60_test_tb.vvp" > "$gate/bench.log" 2>&1 || status=$?
grep -E "^(FAIL|UNKNOWN|error)" "$gate/bench.log" || true
[ "$status" -eq 0 ] || fail "the gate-level bench exited with status $status"

for name in failures unknown_outputs; do
    figure "$gate/bench.log" "$name" '[0-9]+' | sed "s/^/gate_/"
done

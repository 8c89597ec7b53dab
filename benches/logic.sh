#!/usr/bin/env bash
# Mode controller's Icarus benches, compiled from the sources into $SIGNOFF_DIR
set -euo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"

run_bench() {
    local bench=$1 figure=$2
    iverilog -g2012 -Wall -o "$work/$bench.vvp" -s "$bench" rtl/mode_control.sv "benches/logic/$bench.sv"
    vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"

    # vvp exits 0 when a bench stops early on $finish, so a missing figure fails here
    if ! grep -Eq "^$figure = [0-9]+\$" "$work/$bench.log"; then
        echo "$bench printed no $figure" >&2
        exit 1
    fi
}

run_bench mode_control_tb failures
run_bench mode_control_reset_tb unknown_outputs

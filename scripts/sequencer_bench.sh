#!/usr/bin/env bash
# Test sequencer in Icarus: the testbench around the macro model and the reset test.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$out"

rtl=$root/rtl/test_sequencer.sv
model=$root/model/lna_model.sv

# vvp exits 0 after most run-time errors, so the summary line decides
status=0
run() {
    local bench=$1 figure=$2
    shift 2
    if ! iverilog -g2012 -Wall -o "$out/$bench.vvp" -s "$bench" "$@"; then
        echo "sequencer_bench: $bench does not compile" >&2
        status=1
        return
    fi
    (cd "$out" && vvp -n "$bench.vvp") > "$out/$bench.log" 2>&1 || status=1
    grep -v '\$finish called' "$out/$bench.log" || true
    if ! grep -Eq "^$figure = [0-9]+\$" "$out/$bench.log"; then
        echo "sequencer_bench: no '$figure' line from $bench" >&2
        status=1
    fi
}

# the model's stage modules are found in its folder
run test_sequencer_tb failures "$rtl" "$model" -y "$root/model" -Y .sv "$root/tb/test_sequencer_tb.sv"
run test_sequencer_reset_tb reset_unknowns "$rtl" "$root/tb/test_sequencer_reset_tb.sv"
exit $status

#!/usr/bin/env bash
# Icarus benches of the sequencer: prints failures and unknown_outputs
set -euo pipefail
export LC_ALL=C

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/rtl}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

# Each bench prints exactly one result line, which must be there once.
run_bench() {
    local name=$1 testbench=$2 result=$3 lines
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" \
            rtl/zapthermo_sequencer.sv rtl/zapthermo_clock_gate.sv "$testbench" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "$name: compile failed" >&2
        return 1
    fi
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        cat "$out/$name.log" >&2
        echo "$name: simulation failed" >&2
        return 1
    fi
    lines=$(grep -E "^$result = [0-9]+\$" "$out/$name.log" || true)
    if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        cat "$out/$name.log" >&2
        echo "$name: no single '$result = N' line" >&2
        return 1
    fi
    printf '%s\n' "$lines"
}

run_bench sequencer_tb rtl/tb/zapthermo_sequencer_tb.sv failures
run_bench sequencer_reset_tb rtl/tb/zapthermo_sequencer_reset_tb.sv unknown_outputs

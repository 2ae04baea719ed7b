#!/usr/bin/env bash
# ============================================================================
# icarus_bench.sh  sequencer testbench in Icarus, one figure
# ============================================================================
# Usage: icarus_bench.sh TESTBENCH FIGURE, with benches/sequencer/TESTBENCH.sv
# printing "FIGURE = N" once, at its end.
set -euo pipefail

bench=$1
figure=$2
run=$SIGNOFF_DIR
log=$run/$bench.log

# ---- compile ----------------------------------------------------------------
iverilog -g2012 -Wall -o "$run/$bench.vvp" \
    rtl/coeladder_seq.sv model/coeladder_analog_model.sv "benches/sequencer/$bench.sv"

# ---- run --------------------------------------------------------------------
# A failed run prints its tail without the figure line.
vvp -n "$run/$bench.vvp" > "$log" 2>&1 || { grep -v "^$figure = " "$log" | tail -20; exit 1; }
grep -v "^$figure = " "$log" || true

# ---- figure -----------------------------------------------------------------
# The figure is printed only when the testbench reached its end.
count=$(grep -c -E "^$figure = [0-9]+\$" "$log" || true)
if [ "$count" -ne 1 ]; then
    echo "icarus_bench.sh: expected one $figure line in $log, found $count"
    exit 1
fi
grep -E "^$figure = [0-9]+\$" "$log"

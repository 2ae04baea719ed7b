#!/usr/bin/env bash
# ============================================================================
# sequencer.sh  self-checking sequencer bench in Icarus
# ============================================================================
set -euo pipefail

run=$SIGNOFF_DIR
log=$run/sequencer_tb.log

# ---- compile ----------------------------------------------------------------
iverilog -g2012 -Wall -o "$run/sequencer_tb.vvp" \
    rtl/coeladder_seq.sv model/coeladder_analog_model.sv benches/sequencer/sequencer_tb.sv

# ---- run --------------------------------------------------------------------
vvp -n "$run/sequencer_tb.vvp" > "$log" 2>&1 || { tail -20 "$log"; exit 1; }
grep -v '^failures = ' "$log" || true

# ---- figure -----------------------------------------------------------------
# The figure is printed only when the testbench reached its end.
count=$(grep -c -E '^failures = [0-9]+$' "$log" || true)
if [ "$count" -ne 1 ]; then
    echo "sequencer.sh: expected one failures line in $log, found $count"
    exit 1
fi
grep -E '^failures = [0-9]+$' "$log"

#!/usr/bin/env bash
# ============================================================================
# sequencer_reset.sh  sequencer reset test in Icarus
# ============================================================================
set -euo pipefail

run=$SIGNOFF_DIR
log=$run/reset_tb.log

# ---- compile ----------------------------------------------------------------
iverilog -g2012 -Wall -o "$run/reset_tb.vvp" \
    rtl/coeladder_seq.sv model/coeladder_analog_model.sv benches/sequencer/reset_tb.sv

# ---- run --------------------------------------------------------------------
vvp -n "$run/reset_tb.vvp" > "$log" 2>&1 || { tail -20 "$log"; exit 1; }
grep -v '^unknown_outputs = ' "$log" || true

# ---- figure -----------------------------------------------------------------
# The figure is printed only when the test reached its end.
count=$(grep -c -E '^unknown_outputs = [0-9]+$' "$log" || true)
if [ "$count" -ne 1 ]; then
    echo "sequencer_reset.sh: expected one unknown_outputs line in $log, found $count"
    exit 1
fi
grep -E '^unknown_outputs = [0-9]+$' "$log"

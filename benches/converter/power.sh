#!/usr/bin/env bash
# ============================================================================
# power.sh  analog and reference power bench at one corner
# ============================================================================
set -euo pipefail

source benches/common/command_deck.sh

# ---- deck -----------------------------------------------------------------
converter_files
deck converter/power

# ---- sequencer, beside the analog run ---------------------------------------
bash benches/sequencer/sequencer_power.sh "$run/sequencer" > "$run/sequencer_power.log" 2>&1 &
sequencer_job=$!

# ---- analog run -------------------------------------------------------------
simulate power || exit 1
wait $sequencer_job \
    || { tail -20 "$run/sequencer_power.log"; echo "power.sh: sequencer power failed"; exit 1; }
sequencer=$(grep -E '^sequencer_uw = [0-9]+\.[0-9]+$' "$run/sequencer_power.log" | awk '{print $3}') || true
[ -n "$sequencer" ] || { echo "power.sh: sequencer_uw missing from sequencer_power.log"; exit 1; }
cd "$run"

for figure in analog_uw reference_uw analog_reference_uw; do
    line=$(grep -E "^$figure +=" power.log) || { echo "power.sh: $figure missing from power.log"; exit 1; }
    echo "$line" | awk '{print $1 " = " $3}'
done
analog_reference=$(grep -E "^analog_reference_uw +=" power.log | awk '{print $3}')
awk -v value="$analog_reference" 'BEGIN {exit !(value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/)}' \
    || { echo "power.sh: analog_reference_uw '$analog_reference' is not a number"; exit 1; }

echo "sequencer_uw = $sequencer"
awk -v a="$analog_reference" -v s="$sequencer" 'BEGIN {printf "total_uw = %.4f\n", a + s}'

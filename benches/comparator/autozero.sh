#!/usr/bin/env bash
# ============================================================================
# autozero.sh  auto-zero loop gain of the preamp at one corner
# ============================================================================
set -euo pipefail

source benches/common/command_deck.sh

# ---- cells with the loop broken at the gates ----------------------------------
# vx joins the top plate, the switch and the pair's gates inside the cell, so
# the break needs a copy of the preamp whose gates have a port of their own.
python3 "$root/benches/comparator/preamp_break.py" --fingers 4 \
    "$SIGNOFF_NETLIST" "$run/cells_break.spice" \
    || { echo "autozero.sh: the preamp could not be broken at its gates"; exit 1; }

# ---- loop ---------------------------------------------------------------------
SIGNOFF_NETLIST=$run/cells_break.spice deck comparator/autozero
simulate autozero || { echo "autozero.sh: the autozero run failed"; exit 1; }

# ---- figures ------------------------------------------------------------------
for figure in single_db single_peak_db gain_db ph_dc ugf_hz ph_ugf pm_deg; do
    value=$(awk -v name="$figure" '$1 == name && $2 == "=" {print $3}' "$run/autozero.log" | tail -1)
    awk -v value="$value" 'BEGIN {exit !(value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/)}' \
        || { echo "autozero.sh: $figure '$value' in autozero.log is not a number"; exit 1; }
    echo "$figure = $value"
done

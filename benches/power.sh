#!/usr/bin/env bash
# ============================================================================
# power.sh  analog and reference power bench at one corner
# ============================================================================
set -euo pipefail

root=$PWD
run=$SIGNOFF_DIR

# ---- deck -----------------------------------------------------------------
# ngspice lowers the case of a d_cosim path, so the sequencer is linked
# into the run folder under a lower-case name.
ln -sf "$root/build/sim/coeladder_seq.vvp" "$run/coeladder_seq.vvp"
sed 's|\$ROOT/build/sim/coeladder_seq.vvp|./coeladder_seq.vvp|' \
    "$root/benches/sequencer_fixture.spice" > "$run/sequencer_fixture.spice"
grep -v -i '^\.include' "$root/cells/coeladder_analog.spice" > "$run/coeladder_analog_top.spice"
cp "$root/benches/supplies.spice" "$root/benches/converter.spice" "$run/"

{
    sed -n 1p "$root/benches/power.sp"
    cat "$SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    sed 1d "$root/benches/power.sp"
} > "$run/power.sp"

# ---- sequencer ------------------------------------------------------------
bash benches/sequencer_power.sh "$run/sequencer" > "$run/sequencer_power.log" 2>&1 \
    || { tail -20 "$run/sequencer_power.log"; echo "power.sh: sequencer power failed"; exit 1; }
sequencer=$(grep -E '^sequencer_uw = [0-9]+\.[0-9]+$' "$run/sequencer_power.log" | awk '{print $3}') || true
[ -n "$sequencer" ] || { echo "power.sh: sequencer_uw missing from sequencer_power.log"; exit 1; }

# ---- run ------------------------------------------------------------------
cd "$run"
ngspice -b power.sp > power.log 2>&1 || { tail -20 power.log; exit 1; }
if grep -E -q '^(Error|ERROR)|error:|Timestep too small|aborted' power.log; then
    grep -E '^(Error|ERROR)|error:|Timestep too small|aborted' power.log | head -5
    exit 1
fi

for figure in analog_uw reference_uw analog_reference_uw; do
    line=$(grep -E "^$figure +=" power.log) || { echo "power.sh: $figure missing from power.log"; exit 1; }
    echo "$line" | awk '{print $1 " = " $3}'
done
analog_reference=$(grep -E "^analog_reference_uw +=" power.log | awk '{print $3}')
awk -v value="$analog_reference" 'BEGIN {exit !(value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/)}' \
    || { echo "power.sh: analog_reference_uw '$analog_reference' is not a number"; exit 1; }

echo "sequencer_uw = $sequencer"
awk -v a="$analog_reference" -v s="$sequencer" 'BEGIN {printf "total_uw = %.4f\n", a + s}'

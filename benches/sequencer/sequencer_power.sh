#!/usr/bin/env bash
# ============================================================================
# sequencer_power.sh  routed sequencer power from back-to-back conversions
# ============================================================================
set -euo pipefail

root=$PWD
run=${1:-${SIGNOFF_DIR:-$root/build/sequencer_power}}
result=$root/build/flow/results/ihp-sg13g2/coeladder_seq/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
conversions=12
mkdir -p "$run"

fail() { echo "sequencer_power.sh: $*"; exit 1; }

for file in "$result/6_final.v" "$result/6_final.spef" "$root/model/coeladder_analog_model.sv"; do
    [ -s "$file" ] || fail "$file is missing or empty"
done

# ---- gate-level simulation --------------------------------------------------
# The cell models' specify blocks are not supported by Icarus and are left
# out, so the routed netlist runs with zero delays.
iverilog -g2012 -o "$run/sequencer_power.vvp" \
    "$root/benches/sequencer/sequencer_power_tb.sv" \
    "$root/model/coeladder_analog_model.sv" \
    "$result/6_final.v" \
    "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v" \
    > "$run/iverilog.log" 2>&1 || { grep -v 'sorry: ifnone' "$run/iverilog.log" | tail -20; fail "iverilog failed"; }

(cd "$run" && vvp -n sequencer_power.vvp +conversions=$conversions +vcd=sequencer.vcd) \
    > "$run/vvp.log" 2>&1 || { tail -20 "$run/vvp.log"; fail "vvp failed"; }

done_count=$(grep -E '^conversions = [0-9]+$' "$run/vvp.log" | awk '{print $3}') || true
errors=$(grep -E '^code_errors = [0-9]+$' "$run/vvp.log" | awk '{print $3}') || true
[ -n "$done_count" ] && [ -n "$errors" ] || fail "no conversion count in $run/vvp.log"
[ "$done_count" -ge 8 ] || fail "only $done_count conversions in the activity window"
[ "$errors" -eq 0 ] || { grep '^code ' "$run/vvp.log" | head; fail "$errors wrong codes from the routed netlist"; }
[ -s "$run/sequencer.vcd" ] || fail "no VCD written"

# ---- power ------------------------------------------------------------------
FLOW_RESULT=$result FLOW_LIBERTY=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
FLOW_SDC=$root/flow/constraint.sdc VCD_FILE=$run/sequencer.vcd VCD_SCOPE=sequencer_power_tb/sequencer \
    sta -no_init -no_splash -exit "$root/benches/sequencer/sequencer_power.tcl" > "$run/sta_power.log" 2>&1 \
    || { tail -20 "$run/sta_power.log"; fail "sta stopped"; }
if grep -E -q '^(Error|\[ERROR)|^Warning|\[WARNING' "$run/sta_power.log"; then
    grep -E '^(Error|\[ERROR)|^Warning|\[WARNING' "$run/sta_power.log" | head -5
    fail "sta warned or failed, see $run/sta_power.log"
fi

annotated=$(grep -E '^activity_annotated_pins = [0-9]+$' "$run/sta_power.log" | awk '{print $3}') || true
unannotated=$(grep -E '^activity_unannotated_pins = [0-9]+$' "$run/sta_power.log" | awk '{print $3}') || true
[ -n "$annotated" ] && [ "$annotated" -gt 0 ] || fail "no pin took its activity from the VCD"
[ "$unannotated" = 0 ] || fail "$unannotated pins without activity from the VCD"

echo "sequencer_conversions = $done_count"
for figure in sequencer_internal_uw sequencer_switching_uw sequencer_leakage_uw sequencer_uw; do
    line=$(grep -E "^$figure = [0-9]+\.[0-9]+$" "$run/sta_power.log") || fail "$figure missing from sta_power.log"
    echo "$line"
done

#!/usr/bin/env bash
# ============================================================================
# sequencer_flow.sh  route violations and slack of the routed sequencer
# ============================================================================
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:-$root/build/sequencer_flow}
result=$root/build/flow/results/ihp-sg13g2/coeladder_seq/base
reports=$root/build/flow/reports/ihp-sg13g2/coeladder_seq/base
logs=$root/build/flow/logs/ihp-sg13g2/coeladder_seq/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
mkdir -p "$run"

fail() { echo "sequencer_flow.sh: $*"; exit 1; }

for file in "$result/6_final.v" "$result/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "$file is missing or empty; run flow/run.sh first"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"

# ---- route violations -------------------------------------------------------
# The router's last count, checked against its own report, and the antenna
# check that follows it.
drc=$(grep -E 'DRT-0199\]  +Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 \
      | sed -E 's/.*= ([0-9]+).*/\1/') || true
[ -n "$drc" ] || fail "no violation count in $logs/5_2_route.log"
drc_report=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$drc" -eq "$drc_report" ] || fail "route log counts $drc violations, its report $drc_report"

antenna=$(grep -E 'ANT-0002\] Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -1 \
          | sed -E 's/.*Found ([0-9]+) net.*/\1/') || true
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.log"

# ---- slack at each corner ---------------------------------------------------
setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$run/sta_$corner.log
    FLOW_RESULT=$result FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/benches/sequencer/sequencer_flow.tcl" > "$log" 2>&1 \
        || { tail -20 "$log"; fail "sta stopped at the $corner corner"; }
    if grep -E -q '^(Error|\[ERROR)|^Warning|\[WARNING' "$log"; then
        grep -E '^(Error|\[ERROR)|^Warning|\[WARNING' "$log" | head -5
        fail "sta warned or failed at the $corner corner, see $log"
    fi

    # Every loaded net must carry the route's parasitics.
    bare=$(grep -E '^unannotated_loaded_drivers = [0-9]+$' "$log" | awk '{print $3}') || true
    [ -n "$bare" ] || fail "no parasitic annotation count at $corner, see $log"
    [ "$bare" -eq 0 ] || fail "$bare loaded nets without parasitics at $corner, see $log"

    for check in setup hold; do
        value=$(grep -E "^${corner}_${check}_slack_ns = -?[0-9]+\.[0-9]+$" "$log" | awk '{print $3}') || true
        [ -n "$value" ] || fail "no $check slack at $corner (no constrained path?)"
        echo "${corner}_${check}_slack_ns = $value"
        case $check in
            setup) setup=$(awk -v a="$setup" -v b="$value" 'BEGIN {print (a == "" || b < a) ? b : a}') ;;
            hold)  hold=$(awk -v a="$hold" -v b="$value" 'BEGIN {print (a == "" || b < a) ? b : a}') ;;
        esac
    done
done

# The figures are printed only once every corner has been read.
echo "route_drc = $drc"
echo "antenna_nets = $antenna"
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

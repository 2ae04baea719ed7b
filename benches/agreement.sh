#!/usr/bin/env bash
# ============================================================================
# agreement.sh  model codes against transistor codes, eight levels
# ============================================================================
set -euo pipefail

source benches/model_params.sh
model_parameters

codes=(2 37 73 110 128 165 201 253)

# ---- transistors ------------------------------------------------------------
ln -sf "$root/build/sim/coeladder_seq.vvp" "$run/coeladder_seq.vvp"
sed 's|\$ROOT/build/sim/coeladder_seq.vvp|./coeladder_seq.vvp|' \
    "$root/benches/sequencer_fixture.spice" > "$run/sequencer_fixture.spice"
grep -v -i '^\.include' "$root/cells/coeladder_analog.spice" > "$run/coeladder_analog_top.spice"
cp "$root/benches/converter.spice" "$run/"
{
    sed -n 1p "$root/benches/agreement.sp"
    cat "$SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    sed 1d "$root/benches/agreement.sp"
} > "$run/agreement.sp"
simulate agreement || { echo "agreement.sh: the transistor run failed"; exit 1; }

# ---- model ------------------------------------------------------------------
printf '%s\n' "${codes[@]}" > "$run/levels.txt"
"$root/build/model/Vmodel_tb" +parameters="$run/model.params" +mode=levels +levels="$run/levels.txt" \
    +out="$run" +vref="${SIGNOFF_VREF:-1.0}" > "$run/model_tb.log" 2>&1 \
    || { tail -5 "$run/model_tb.log"; echo "agreement.sh: the model run failed"; exit 1; }

# ---- comparison -------------------------------------------------------------
python3 "$root/benches/agreement.py" "$run/agreement.log" "$run/levels.codes" "${codes[@]}"

#!/usr/bin/env bash
# ============================================================================
# agreement.sh  model codes against transistor codes
# ============================================================================
set -euo pipefail

source benches/model/model_params.sh

# ---- levels (LSB) ---------------------------------------------------------------
# The eight first-conversion code centres, and a quarter LSB either side of
# the 128 carry, where a model weight error under half an LSB shows.
levels=(2 37 / 73 110 / 128 165 / 201 253 / 127.25 127.75)
carry=(127.25 127.75)

# ---- transistors, beside the model's block runs -------------------------------
model_parameters > "$run/model_params.log" 2>&1 &
parameters=$!
sequence "${levels[@]}" > "$run/transistor.codes" \
    || { cat "$run/transistor.codes"; echo "agreement.sh: the transistor run failed"; exit 1; }
wait $parameters || { cat "$run/model_params.log"; exit 1; }

# ---- model ------------------------------------------------------------------
printf '%s\n' "${levels[@]}" | grep -v '^/$' > "$run/levels.txt"
"$root/build/model/Vmodel_tb" +parameters="$run/model.params" +mode=levels +levels="$run/levels.txt" \
    +out="$run" +vref="${SIGNOFF_VREF:-1.0}" > "$run/model_tb.log" 2>&1 \
    || { tail -5 "$run/model_tb.log"; echo "agreement.sh: the model run failed"; exit 1; }

# ---- comparison -------------------------------------------------------------
python3 "$root/benches/model/agreement.py" "$run/transistor.codes" "$run/levels.codes" "${carry[@]}"

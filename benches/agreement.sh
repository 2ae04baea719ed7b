#!/usr/bin/env bash
# ============================================================================
# agreement.sh  model codes against transistor codes, eight levels
# ============================================================================
set -euo pipefail

source benches/model_params.sh
model_parameters

codes=(2 37 73 110 128 165 201 253)

# ---- transistors ------------------------------------------------------------
converter_files
deck agreement
simulate agreement || { echo "agreement.sh: the transistor run failed"; exit 1; }

# ---- model ------------------------------------------------------------------
printf '%s\n' "${codes[@]}" > "$run/levels.txt"
"$root/build/model/Vmodel_tb" +parameters="$run/model.params" +mode=levels +levels="$run/levels.txt" \
    +out="$run" +vref="${SIGNOFF_VREF:-1.0}" > "$run/model_tb.log" 2>&1 \
    || { tail -5 "$run/model_tb.log"; echo "agreement.sh: the model run failed"; exit 1; }

# ---- comparison -------------------------------------------------------------
python3 "$root/benches/agreement.py" "$run/agreement.log" "$run/levels.codes" "${codes[@]}"

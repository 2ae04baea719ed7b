#!/usr/bin/env bash
# ============================================================================
# model.sh  model linearity and SNDR over 200 mismatch draws
# ============================================================================
set -euo pipefail

source benches/model/model_params.sh
model_parameters

# ---- draws ------------------------------------------------------------------
# One simulator process runs every draw: a slow ramp of 64 points a code
# without noise for the static transfer, then a coherent full-scale sine
# with the comparator noise estimate.
( take_slot && "$root/build/model/Vmodel_tb" +parameters="$run/model.params" +mode=draws \
    +out="$run" +draws=200 +ramp_points=16384 +sine_points=1024 +sine_cycles=127 +seed=1 \
    +vref="${SIGNOFF_VREF:-1.0}" > "$run/model_tb.log" 2>&1 ) \
    || { tail -5 "$run/model_tb.log"; echo "model.sh: the model run failed"; exit 1; }

# ---- figures ----------------------------------------------------------------
export OPENBLAS_NUM_THREADS=1
python3 -m meas.linearity "$run/ramp.codes" --table "$run/linearity.csv"
python3 -m meas.spectrum "$run/sine.codes" --table "$run/spectrum.csv"

awk -v vref="${SIGNOFF_VREF:-1.0}" '
     $1 == "noise_frozen_v"   { printf "noise_frozen_uv = %.4g\n", 1e6 * $2 }
     $1 == "noise_decision_v" { printf "noise_decision_uv = %.4g\n", 1e6 * $2 }
     $1 == "offset_v"         { printf "offset_uv = %.4g\n", 1e6 * $2 }
     $1 == "ladder_load_s"    { load = $2 }
     $1 == "ref_source_ohm"   { source = $2 }
     END { printf "ref_step_mv = %.4g\n", 1e3 * source * load * vref }' "$run/model.params"

#!/usr/bin/env bash
# ============================================================================
# model_params.sh  block runs that set the model's parameters
# ============================================================================
# Sourced by model.sh and agreement.sh inside a signoff command bench. Runs
# the weights, offset and noise decks at the corner of the run on the cells
# that signoff supplies, and writes $SIGNOFF_DIR/model.params.

source benches/common/command_deck.sh

model_parameters() {
    ln -sf "$root/build/sim/offset_search.vvp" "$run/offset_search.vvp"
    cp "$root/benches/common/supplies.spice" "$run/"

    for path in dac/weights comparator/offset comparator/noise; do
        deck $path
        simulate ${path##*/} || { echo "model_params.sh: the ${path##*/} run failed"; return 1; }
    done

    python3 "$root/benches/model/model_params.py" "$run" > "$run/model.params" \
        || { echo "model_params.sh: no parameters"; return 1; }
}

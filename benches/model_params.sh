#!/usr/bin/env bash
# ============================================================================
# model_params.sh  block runs that set the model's parameters
# ============================================================================
# Sourced by model.sh and agreement.sh inside a signoff command bench. Runs
# the weights, offset and noise decks at the corner of the run on the cells
# that signoff supplies, and writes $SIGNOFF_DIR/model.params.

source benches/command_deck.sh

model_parameters() {
    ln -sf "$root/build/sim/offset_search.vvp" "$run/offset_search.vvp"
    cp "$root/benches/supplies.spice" "$run/"

    for name in weights offset noise; do
        deck $name
        simulate $name || { echo "model_params.sh: the $name run failed"; return 1; }
    done

    python3 "$root/benches/model_params.py" "$run" > "$run/model.params" \
        || { echo "model_params.sh: no parameters"; return 1; }
}

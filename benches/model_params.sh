#!/usr/bin/env bash
# ============================================================================
# model_params.sh  block runs that set the model's parameters
# ============================================================================
# Sourced by model.sh and agreement.sh inside a signoff command bench. Runs
# the weights, offset and noise decks at the corner of the run on the cells
# that signoff supplies, and writes $SIGNOFF_DIR/model.params.

root=$PWD
run=$SIGNOFF_DIR

# ---- deck assembly ----------------------------------------------------------
# The deck's title line, signoff's header and cells, then the deck less its
# own cell includes. ngspice lowers the case of a d_cosim path, so a
# co-simulated module is linked into the run folder.
deck() {
    local name=$1
    {
        sed -n 1p "$root/benches/$name.sp"
        cat "$SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        sed 1d "$root/benches/$name.sp" \
            | grep -v -i '^\.include cells/' \
            | sed -e 's|^\.include benches/|.include |' \
                  -e 's|\$ROOT/build/sim/offset_search.vvp|./offset_search.vvp|'
    } > "$run/$name.sp"
}

simulate() {
    local name=$1
    ( cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1 ) || { tail -20 "$run/$name.log"; return 1; }
    if grep -E -q '^(Error|ERROR)|error:|Timestep too small|aborted' "$run/$name.log"; then
        grep -E '^(Error|ERROR)|error:|Timestep too small|aborted' "$run/$name.log" | head -5
        return 1
    fi
}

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

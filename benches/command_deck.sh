#!/usr/bin/env bash
# ============================================================================
# command_deck.sh  deck assembly and runs for the command benches
# ============================================================================
# Sourced inside a signoff command bench, from the project's root. ngspice
# lowers the case of a d_cosim path, so each co-simulated module is linked
# into the run folder under a lower-case name.

root=$PWD
run=$SIGNOFF_DIR

# ---- deck assembly ----------------------------------------------------------
# The deck's title line, signoff's header and cells, then the deck less its
# own cell includes.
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

# ---- whole-converter includes -------------------------------------------------
# The sequencer fixture, the analog top without its cell includes, the
# supplies and the converter harness, beside the deck.
converter_files() {
    ln -sf "$root/build/sim/coeladder_seq.vvp" "$run/coeladder_seq.vvp"
    sed 's|\$ROOT/build/sim/coeladder_seq.vvp|./coeladder_seq.vvp|' \
        "$root/benches/sequencer_fixture.spice" > "$run/sequencer_fixture.spice"
    grep -v -i '^\.include' "$root/cells/coeladder_analog.spice" > "$run/coeladder_analog_top.spice"
    cp "$root/benches/supplies.spice" "$root/benches/converter.spice" "$run/"
}

# ---- run ----------------------------------------------------------------------
simulate() {
    local name=$1
    ( cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1 ) || { tail -20 "$run/$name.log"; return 1; }
    if grep -E -q '^(Error|ERROR)|error:|Timestep too small|aborted' "$run/$name.log"; then
        grep -E '^(Error|ERROR)|error:|Timestep too small|aborted' "$run/$name.log" | head -5
        return 1
    fi
}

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
# own cell includes, in the run folder or the one given. A deck is named by
# its group and name (converter/power), and lands as NAME.sp.
deck() {
    local path=$1 dir=${2:-$run}
    local name=${path##*/}
    {
        sed -n 1p "$root/benches/$path.sp"
        cat "$SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        sed 1d "$root/benches/$path.sp" \
            | grep -v -i '^\.include cells/' \
            | sed -e 's|^\.include benches/[a-z_]*/|.include |' \
                  -e 's|\$ROOT/build/sim/offset_search.vvp|./offset_search.vvp|'
    } > "$dir/$name.sp"
}

# ---- whole-converter includes -------------------------------------------------
# The sequencer fixture, the analog top without its cell includes, the
# supplies and the converter harness, beside the deck.
converter_files() {
    local dir=${1:-$run}
    ln -sf "$root/build/sim/coeladder_seq.vvp" "$dir/coeladder_seq.vvp"
    sed 's|\$ROOT/build/sim/coeladder_seq.vvp|./coeladder_seq.vvp|' \
        "$root/benches/converter/sequencer_fixture.spice" > "$dir/sequencer_fixture.spice"
    grep -v -i '^\.include' "$root/cells/coeladder_analog.spice" > "$dir/coeladder_analog_top.spice"
    cp "$root/benches/common/supplies.spice" "$root/benches/converter/converter.spice" \
       "$root/benches/converter/output_word.spice" "$dir/"
}

# ---- simulator slots ------------------------------------------------------------
# The command benches start their parts side by side, and signoff runs the
# benches of three corners at once, so without a limit the parts of convert
# and agreement alone ask for more than twenty cores. Each simulation takes
# one of as many lock files as there are cores, shared by every bench run
# from this root, and holds it until its subshell exits. signoff sets
# OMP_NUM_THREADS=1, which nproc obeys, so the cores are read from getconf.
slots=${COELADDER_SLOTS:-$(getconf _NPROCESSORS_ONLN)}
slot_dir="$root/build/slots"

take_slot() {
    local index
    mkdir -p "$slot_dir"
    while :; do
        for ((index = 0; index < slots; index++)); do
            exec {slot_fd}> "$slot_dir/$index"
            flock -n "$slot_fd" && return 0
            exec {slot_fd}>&-
        done
        sleep 1
    done
}

# ---- run ----------------------------------------------------------------------
simulate() {
    local name=$1 dir=${2:-$run}
    ( take_slot && cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1 ) \
        || { tail -20 "$dir/$name.log"; return 1; }
    if grep -E -q '^(Error|ERROR)|error:|Timestep too small|aborted' "$dir/$name.log"; then
        grep -E '^(Error|ERROR)|error:|Timestep too small|aborted' "$dir/$name.log" | head -5
        return 1
    fi
}

# ---- back-to-back conversions in parts ------------------------------------------
# The level list (in LSB of vref/256) is cut into parts at each "/". Each
# part converts its levels back-to-back from power-down in a folder of its
# own, and the parts run side by side, so that no simulation of a long
# sequence holds up the sign-off alone. sequence.py then reads the words
# of every part in the list's order.
sequence() {
    local part=0 dir pids=() status=0 part_levels=()
    local -a all=("$@" /)
    for token in "${all[@]}"; do
        if [ "$token" != / ]; then
            part_levels+=("$token")
            continue
        fi
        [ ${#part_levels[@]} -ge 1 ] && [ ${#part_levels[@]} -le 4 ] \
            || { echo "command_deck.sh: a part holds ${#part_levels[@]} levels, not 1 to 4"; return 1; }
        dir="$run/part$part"
        mkdir -p "$dir"
        converter_files "$dir"
        deck converter/sequence "$dir"
        levels_include "${part_levels[@]}" > "$dir/levels.spice"
        simulate sequence "$dir" &
        pids+=($!)
        part=$((part + 1))
        part_levels=()
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || status=1
    done
    [ $status -eq 0 ] || { echo "command_deck.sh: a part of the sequence failed"; return 1; }
    python3 "$root/benches/converter/sequence.py" "$run" "$@"
}

# count, then level0 to level3, the last level repeated
levels_include() {
    local count=$# last=${!#} index=0
    echo ".param count=$count"
    for level in "$@"; do
        echo ".param level$index=$level"
        index=$((index + 1))
    done
    for ((; index < 4; index++)); do
        echo ".param level$index=$last"
    done
}

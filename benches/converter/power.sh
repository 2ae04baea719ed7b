#!/usr/bin/env bash
# ============================================================================
# power.sh  analog and reference power bench at one corner
# ============================================================================
set -euo pipefail

source benches/common/command_deck.sh

# ---- parts ------------------------------------------------------------------
# Each part runs from power-up and averages its conversions 1 and 2. The
# second part's ramp is two conversions ahead, so its conversions 0 to 2
# convert the levels that conversions 2 to 4 would in one long run, and the
# two windows together cover conversions 1 to 4 of that run.
start=19u
stop=51u
shifts=(0 32u)

# ---- background jobs ----------------------------------------------------------
# Every job is stopped with its children on any exit, so a failed part
# leaves neither the other part nor the sequencer's run behind.
jobs_started=()

descendants() {
    local child
    for child in $(ps -o pid= --ppid "$1" 2>/dev/null); do
        descendants "$child"
        echo "$child"
    done
}

stop_jobs() {
    local job family
    for job in "${jobs_started[@]}"; do
        family=$(descendants "$job")
        kill "$job" $family 2>/dev/null || true
    done
    for job in "${jobs_started[@]}"; do
        wait "$job" 2>/dev/null || true
    done
    jobs_started=()
}
trap stop_jobs EXIT
trap 'exit 1' HUP INT TERM

# ---- decks --------------------------------------------------------------------
for part in "${!shifts[@]}"; do
    dir=$run/part$part
    mkdir -p "$dir"
    converter_files "$dir"
    deck converter/power "$dir"
    echo ".param shift=${shifts[$part]} start=$start stop=$stop" > "$dir/part.spice"
done

# ---- sequencer, beside the analog runs ----------------------------------------
bash benches/sequencer/sequencer_power.sh "$run/sequencer" > "$run/sequencer_power.log" 2>&1 &
sequencer_job=$!
jobs_started+=("$sequencer_job")

# ---- analog runs --------------------------------------------------------------
part_jobs=()
for part in "${!shifts[@]}"; do
    simulate power "$run/part$part" &
    part_jobs+=($!)
    jobs_started+=($!)
done
# Parts are waited for in the order they end, so a failed one stops the
# bench at once.
running=("${part_jobs[@]}")
while [ ${#running[@]} -gt 0 ]; do
    wait -n -p finished "${running[@]}" || { echo "power.sh: a part of the transient failed"; exit 1; }
    remaining=()
    for job in "${running[@]}"; do
        [ "$job" = "$finished" ] || remaining+=("$job")
    done
    running=("${remaining[@]}")
done

wait "$sequencer_job" \
    || { tail -20 "$run/sequencer_power.log"; echo "power.sh: sequencer power failed"; exit 1; }
jobs_started=()
sequencer=$(grep -E '^sequencer_uw = [0-9]+\.[0-9]+$' "$run/sequencer_power.log" | awk '{print $3}') || true
[ -n "$sequencer" ] || { echo "power.sh: sequencer_uw missing from sequencer_power.log"; exit 1; }

# ---- figures ------------------------------------------------------------------
# A failed measure, or a window that the transient did not reach (ngspice
# then averages over what it has and can read 0), fails the bench.
for part in "${!shifts[@]}"; do
    log=$run/part$part/power.log
    if grep -q -i 'failed' "$log"; then
        grep -i 'failed' "$log" | head -5
        echo "power.sh: a measure failed in part $part"
        exit 1
    fi
done

awk -v start="$start" -v stop="$stop" -v parts="${#shifts[@]}" -v sequencer="$sequencer" '
    function seconds(text) {
        sub(/u$/, "e-6", text)
        return text + 0
    }
    function number(text) {
        return text ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/
    }
    BEGIN {
        split("analog_uw reference_uw analog_reference_uw", names, " ")
        for (item = 1; item <= 3; item++)
            figure[names[item]] = 1
        first = seconds(start)
        last = seconds(stop)
    }
    FNR == 1 { part++ }
    $1 == "idd" || $1 == "iref" {
        if ($4 != "from=" || $6 != "to=" || !number($5) || !number($7) \
            || $5 - first > 1e-9 || first - $5 > 1e-9 || $7 - last > 1e-9 || last - $7 > 1e-9) {
            printf "power.sh: part %d averages %s over %s to %s, not %s to %s\n", \
                part - 1, $1, $5, $7, start, stop
            bad = 1
        }
        windows[part]++
    }
    $2 == "=" && ($1 in figure) {
        if (!number($3)) {
            printf "power.sh: part %d reads %s = %s\n", part - 1, $1, $3
            bad = 1
        }
        sum[$1] += $3
        count[$1]++
    }
    END {
        if (part != parts) {
            printf "power.sh: %d part logs, not %d\n", part, parts
            exit 1
        }
        for (item = 1; item <= parts; item++) {
            if (windows[item] != 2) {
                printf "power.sh: part %d has %d averaging windows, not 2\n", item - 1, windows[item]
                bad = 1
            }
        }
        for (item = 1; item <= 3; item++) {
            if (count[names[item]] != parts) {
                printf "power.sh: %s read in %d of %d parts\n", names[item], count[names[item]], parts
                bad = 1
            }
        }
        if (bad)
            exit 1
        for (item = 1; item <= 3; item++)
            printf "%s = %.4f\n", names[item], sum[names[item]] / parts
        printf "sequencer_uw = %s\n", sequencer
        printf "total_uw = %.4f\n", sum["analog_reference_uw"] / parts + sequencer
    }
' $(for part in "${!shifts[@]}"; do echo "$run/part$part/power.log"; done)

#!/usr/bin/env python3
# ============================================================================
# model_params.py  model parameters from the block runs' logs
# ============================================================================
"""Read weights.log, offset.log and noise.log in RUN_DIR and print the
parameters of model/coeladder_analog_model.sv, one "name value" a line.
Usage: model_params.py RUN_DIR"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "dac"))
from weights_dnl import BenchError, evaluate, number, read_values  # noqa: E402

REF_SOURCE_OHM = 100.0

# A resistor model without thermal noise would make the estimate too small.
RHIGH_NOISE_RANGE = (0.8, 1.25)

# The open-loop noise run must sit at the balance level, or the preamp's
# gain that refers its noise to the input is wrong.
TIE_GAP_V = 0.005


def read_log(run, name):
    path = os.path.join(run, name + ".log")
    try:
        with open(path, errors="replace") as handle:
            return read_values(handle.read())
    except OSError as error:
        raise BenchError(str(error)) from None


def parameters(run):
    weights = read_log(run, "weights")
    offset = read_log(run, "offset")
    noise = read_log(run, "noise")

    figures = dict(evaluate(weights))
    sampling = figures["w_sample"]

    # ---- weights and taps ----------------------------------------------------
    values = [(name, figures[name]) for name in
              ("w_b7", "w_b6", "w_b5", "w_b4", "w_term", "w_b3", "w_b2", "w_b1", "w_b0", "w_half")]
    values += [(f"ratio_n{tap}", number(weights, f"ratio_n{tap}")) for tap in range(1, 6)]

    # ---- reference step --------------------------------------------------------
    # The ladder's conductance from the drop across the 100 ohm source.
    off = number(weights, "vref_ladder_off")
    on = number(weights, "vref_ladder_on")
    load = (off - on) / (REF_SOURCE_OHM * on)
    if load < 0:
        raise BenchError(f"vref rises when the ladder turns on ({off:g} V to {on:g} V)")
    values += [("ladder_load_s", load), ("ref_source_ohm", REF_SOURCE_OHM)]

    # ---- comparator ------------------------------------------------------------
    vos_mv = number(offset, "vos_mv")
    if abs(vos_mv) >= 99:
        raise BenchError(f"the offset search ran into the end of its range ({vos_mv:g} mV)")
    ratio = number(noise, "rhigh_noise_ratio")
    if not RHIGH_NOISE_RANGE[0] <= ratio <= RHIGH_NOISE_RANGE[1]:
        raise BenchError(f"a lone rhigh unit makes {ratio:g} of its 4kTR, so .noise can't be trusted")
    for node, name in (("top plate", "tie_gap_v"), ("hold node", "hold_gap_v")):
        gap = number(noise, name)
        if abs(gap) > TIE_GAP_V:
            raise BenchError(f"the open-loop noise run's {node} sits {1e3 * gap:.1f} mV off its balance level")
    frozen = number(noise, "frozen_top_v") / sampling
    decision = number(noise, "decision_input_v")
    if not (frozen > 0 and decision > 0):
        raise BenchError("a noise estimate is not positive")
    values += [("offset_v", vos_mv / 1000), ("noise_frozen_v", frozen), ("noise_decision_v", decision)]
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: model_params.py RUN_DIR", file=sys.stderr)
        return 2
    try:
        values = parameters(argv[1])
    except BenchError as error:
        print(f"model_params.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

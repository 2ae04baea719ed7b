#!/usr/bin/env python3
# ============================================================================
# weights_dnl.py  group weights, their checks and the carries' DNL
# ============================================================================
"""Read the up and down weights that benches/dac/weights.sp prints and report
each group's weight, the worst disagreement between the two signs, the
sampling units against the sum of their groups, and the systematic DNL of
every bit's carry. Usage: weights_dnl.py [RUN_LOG], by default
$SIGNOFF_DIR/run.log."""

import os
import re
import sys

GROUPS = ["b7", "b6", "b5", "b4", "term", "sample", "b3", "b2", "b1", "b0", "half"]
SAMPLING = ["b7", "b6", "b5", "b4", "term"]
TAPS = ["n1", "n2", "n3", "n4", "n5"]

# code bit -> (group, tap that feeds it, or None for vref)
BITS = [("b0", "n4"), ("b1", "n3"), ("b2", "n2"), ("b3", "n1"),
        ("b4", None), ("b5", None), ("b6", None), ("b7", None)]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def number(values, name):
    if name not in values:
        raise BenchError(f"{name} is missing from the bench output")
    try:
        value = float(values[name])
    except ValueError:
        raise BenchError(f"{name} = {values[name]} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{name} = {values[name]} is not a finite number")
    return value


def evaluate(values):
    up = {group: number(values, "up_" + group) for group in GROUPS}
    down = {group: number(values, "down_" + group) for group in GROUPS}
    ratio = {tap: number(values, "ratio_" + tap) for tap in TAPS}

    # ---- weights and sign check ------------------------------------------
    weight = {}
    sign_mismatch = 0.0
    for group in GROUPS:
        weight[group] = (up[group] + down[group]) / 2
        if weight[group] <= 0:
            raise BenchError(f"the weight of {group} is {weight[group]:g}, not positive")
        sign_mismatch = max(sign_mismatch, abs(up[group] - down[group]) / weight[group])

    # ---- sampling units against their groups -----------------------------
    parts = sum(weight[group] for group in SAMPLING)
    sum_mismatch = abs(weight["sample"] - parts) / weight["sample"]

    # ---- reference step -----------------------------------------------------
    # b7 to b5 are tried with the ladder off. The code below each of their
    # carries is decided with it on, on a reference lower by the drop across
    # the 100 ohm source.
    off = number(values, "vref_ladder_off")
    on = number(values, "vref_ladder_on")
    if not 0 < on <= off:
        raise BenchError(f"vref reads {off:g} V with the ladder off and {on:g} V with it on")
    drop = (off - on) / on

    # ---- carries -----------------------------------------------------------
    # A bit's step against vref is its group's weight, times its tap ratio
    # for a ladder unit. Where bit b carries, the code steps by that bit less
    # every lower one, against the mean step over the 255 codes.
    step = [weight[group] * (ratio[tap] if tap else 1.0) for group, tap in BITS]
    lsb = sum(step) / 255
    carries = [(step[bit] * (1 + (drop if bit >= 5 else 0)) - sum(step[:bit])) / lsb - 1
               for bit in range(1, 8)]

    figures = [("w_" + group, weight[group]) for group in GROUPS]
    figures.append(("sign_mismatch_pct", 100 * sign_mismatch))
    figures.append(("sum_mismatch_pct", 100 * sum_mismatch))
    figures += [(f"dnl_carry_b{bit}", dnl) for bit, dnl in zip(range(1, 8), carries)]
    figures.append(("dnl_lsb", max(abs(dnl) for dnl in carries)))
    return figures


def main(argv):
    if len(argv) > 2:
        print("usage: weights_dnl.py [RUN_LOG]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("weights_dnl.py: no run log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        with open(path, errors="replace") as handle:
            figures = evaluate(read_values(handle.read()))
    except OSError as error:
        print(f"weights_dnl.py: {error}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"weights_dnl.py: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

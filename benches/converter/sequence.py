#!/usr/bin/env python3
# ============================================================================
# sequence.py  codes and top-plate range of a sequence run in parts
# ============================================================================
"""Read the words that each part of a sequence printed (RUN/partN/sequence.log)
and print them in the order of the level list, with the worst error against
the nearest code and the top plate's extremes over every part.
Usage: sequence.py RUN LEVEL... with "/" between parts."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "dac"))
from weights_dnl import BenchError, number, read_values  # noqa: E402


def parts(tokens):
    groups, current = [], []
    for token in tokens + ["/"]:
        if token != "/":
            current.append(float(token))
        elif current:
            groups.append(current)
            current = []
        else:
            raise BenchError("an empty part in the level list")
    return groups


def part_codes(path, levels):
    with open(path, errors="replace") as handle:
        values = read_values(handle.read())
    codes = []
    for index in range(len(levels)):
        word = number(values, f"word{index}")
        code = round(word)
        if abs(word - code) > 0.01 or not 0 <= code <= 255:
            raise BenchError(f"{path}: word{index} = {word:g} is no code")
        codes.append(code)
    return codes, number(values, "top_min_v"), number(values, "top_headroom_v")


def read_sequence(run, tokens):
    """Levels, codes, lowest top plate and least headroom over every part."""
    levels, codes, lows, headrooms = [], [], [], []
    for index, group in enumerate(parts(tokens)):
        group_codes, low, headroom = part_codes(os.path.join(run, f"part{index}", "sequence.log"), group)
        levels += group
        codes += group_codes
        lows.append(low)
        headrooms.append(headroom)
    return levels, codes, min(lows), min(headrooms)


def main(argv):
    if len(argv) < 3:
        print("usage: sequence.py RUN LEVEL...", file=sys.stderr)
        return 2
    try:
        levels, codes, low, headroom = read_sequence(argv[1], argv[2:])
    except (OSError, ValueError, BenchError) as error:
        print(f"sequence.py: {error}", file=sys.stderr)
        return 1

    for index, code in enumerate(codes):
        print(f"code{index} = {code}")
    print(f"error_lsb = {max(abs(code - round(level)) for level, code in zip(levels, codes))}")
    print(f"top_min_v = {low:.6g}")
    print(f"top_headroom_v = {headroom:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

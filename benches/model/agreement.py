#!/usr/bin/env python3
# ============================================================================
# agreement.py  model against transistor codes
# ============================================================================
"""Compare the transistor codes (code0, code1, ... as sequence.py prints
them) with the model's (levels.codes: level and code a line), and print
the worst difference over every level and over the carry levels given.
Usage: agreement.py TRANSISTOR_CODES MODEL_CODES [CARRY_LEVEL...]"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "dac"))
from weights_dnl import BenchError, number, read_values  # noqa: E402


def model_codes(path):
    levels, codes = [], []
    with open(path) as handle:
        for number_, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or not fields[1].isdigit():
                raise BenchError(f"{path}, line {number_}: unreadable")
            levels.append(float(fields[0]))
            codes.append(int(fields[1]))
    if not codes:
        raise BenchError(f"{path} holds no code")
    return levels, codes


def transistor_codes(path, count):
    with open(path, errors="replace") as handle:
        values = read_values(handle.read())
    codes = [number(values, f"code{index}") for index in range(count)]
    if f"code{count}" in values:
        raise BenchError(f"{path} holds more codes than the model's {count}")
    return [int(code) for code in codes]


def main(argv):
    if len(argv) < 3:
        print("usage: agreement.py TRANSISTOR_CODES MODEL_CODES [CARRY_LEVEL...]", file=sys.stderr)
        return 2
    try:
        carry = [float(level) for level in argv[3:]]
        levels, model = model_codes(argv[2])
        transistors = transistor_codes(argv[1], len(levels))
        missing = [level for level in carry if level not in levels]
        if missing:
            raise BenchError(f"carry level {missing[0]:g} was not converted")
    except (OSError, ValueError, BenchError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1

    deltas = [abs(left - right) for left, right in zip(transistors, model)]
    for level, left, right in zip(levels, transistors, model):
        name = f"{level:g}".replace(".", "_")
        print(f"transistor_code_{name} = {left}")
        print(f"model_code_{name} = {right}")
    print(f"delta_lsb = {max(deltas)}")
    if carry:
        print(f"carry_delta_lsb = {max(delta for level, delta in zip(levels, deltas) if level in carry)}")
    print(f"transistor_error_lsb = {max(abs(code - round(level)) for level, code in zip(levels, transistors))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

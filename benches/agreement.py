#!/usr/bin/env python3
# ============================================================================
# agreement.py  model against transistor codes
# ============================================================================
"""Compare the codes of the transistor run (word0 to word7 in its log) with
the model's (levels.codes) for the given code-centre levels, and print the
worst difference. Usage: agreement.py TRANSISTOR_LOG MODEL_CODES CODE..."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from weights_dnl import BenchError, number, read_values  # noqa: E402


def transistor_codes(path, count):
    with open(path, errors="replace") as handle:
        values = read_values(handle.read())
    codes = []
    for index in range(count):
        word = number(values, f"word{index}")
        code = round(word)
        if abs(word - code) > 0.01 or not 0 <= code <= 255:
            raise BenchError(f"word{index} = {word:g} is no code")
        codes.append(code)
    return codes


def model_codes(path, levels):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != len(levels):
        raise BenchError(f"{path} holds {len(lines)} codes, not {len(levels)}")
    codes = []
    for number_, (fields, level) in enumerate(zip(lines, levels), start=1):
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise BenchError(f"{path}, line {number_}: unreadable")
        if int(fields[0]) != level:
            raise BenchError(f"{path}, line {number_}: level {fields[0]} where {level} was converted")
        codes.append(int(fields[1]))
    return codes


def main(argv):
    if len(argv) < 4:
        print("usage: agreement.py TRANSISTOR_LOG MODEL_CODES CODE...", file=sys.stderr)
        return 2
    try:
        levels = [int(code) for code in argv[3:]]
        transistors = transistor_codes(argv[1], len(levels))
        model = model_codes(argv[2], levels)
    except (OSError, ValueError, BenchError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1

    for level, left, right in zip(levels, transistors, model):
        print(f"transistor_code_{level} = {left}")
        print(f"model_code_{level} = {right}")
    print(f"delta_lsb = {max(abs(left - right) for left, right in zip(transistors, model))}")
    print(f"transistor_error_lsb = {max(abs(left - level) for level, left in zip(levels, transistors))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# preamp_break.py  preamp copy with its input gates on a port
# ============================================================================
"""Copy NETLIST to OUT with preamp_break added, the preamp with the gates
of the input pair moved from vx to a first port, vx_gate. Every MOS in the
preamp whose gate is on vx must be a finger of the pair, and the fingers
(ng times m over those devices) must come to --fingers."""

import argparse
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
PORT = "vx_gate"


def fail(message):
    sys.exit(f"preamp_break.py: {message}")


def statements(lines):
    """Lines grouped with their continuation lines (+)."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def words(statement):
    text = " ".join(line.lstrip("+") for line in statement)
    return re.split(r"\s\$", " " + text, maxsplit=1)[0].split()


def fingers(tokens):
    count = 1
    for token in tokens[6:]:
        name, _, value = token.partition("=")
        if name.lower() in ("ng", "m"):
            try:
                count *= int(float(value))
            except ValueError:
                fail(f"unreadable {token} on {tokens[0]}")
    return count


def broken(lines, expected):
    """The preamp_break subcircuit, from the netlist's lines."""
    grouped = statements(lines)
    heads = [index for index, statement in enumerate(grouped)
             if [word.lower() for word in words(statement)[:2]] == [".subckt", "preamp"]]
    if len(heads) != 1:
        fail(f"{len(heads)} subcircuits named preamp in the netlist, expected 1")
    start = heads[0]
    ports = words(grouped[start])[2:]
    if "vx" not in [port.lower() for port in ports]:
        fail("preamp has no port vx")

    body = []
    found = 0
    for statement in grouped[start + 1:]:
        tokens = words(statement)
        if tokens and tokens[0].lower() == ".ends":
            break
        if any(token.lower() == PORT for token in tokens):
            fail(f"preamp already holds a net {PORT}")
        if len(tokens) > 5 and tokens[0][0] in "xXmM" and MOS.fullmatch(tokens[5]) \
                and tokens[2].lower() == "vx":
            found += fingers(tokens)
            tokens[2] = PORT
            body.append(" ".join(tokens))
        else:
            body += statement
    else:
        fail("preamp has no .ends")

    if found != expected:
        fail(f"{found} gate fingers on vx in preamp, expected the pair's {expected}")
    return [f".subckt preamp_break {PORT} " + " ".join(ports)] + body + [".ends preamp_break"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--fingers", type=int, required=True)
    options = parser.parse_args()

    try:
        with open(options.netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(str(error))
    added = broken(lines, options.fingers)
    with open(options.out, "w") as handle:
        handle.write("\n".join(lines + ["", "* preamp with the input pair's gates on " + PORT] + added) + "\n")


if __name__ == "__main__":
    main()

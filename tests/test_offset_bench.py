#!/usr/bin/env python3
# ============================================================================
# test_offset_bench.py  known input offsets through the offset bench
# ============================================================================
"""The offset bench at tt without mismatch, with a known offset added to the
input after az opens. Each must move the reading by exactly its own size and
opposite sign, and one beyond the search range must read its end (99 mV
with the sign of that end)."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INJECT = {"0.0": 0.0, "1m": 1.0, "-1m": -1.0, "0.5m": 0.5, "20m": 20.0, "-20m": -20.0}
LINE = re.compile(r"^offset tt inject=(\S+): .*vos_mv=(\S+)")

results = []


def check(label, condition, detail=""):
    results.append(condition)
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


command = ["signoff", "sim", "signoff/coeladder.toml", "offset", "--corner", "tt",
           "--samples", "0", "--at", "inject=" + ",".join(INJECT), "-j", "3",
           "--out", "build/tests/offset"]
done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
readings = {}
for line in done.stdout.splitlines():
    match = LINE.match(line)
    if match:
        readings[match.group(1)] = float(match.group(2))
check("every case ran", sorted(readings) == sorted(INJECT),
      f"exit {done.returncode}, read {sorted(readings)}\n{done.stdout}{done.stderr}")

if "0.0" in readings:
    base = readings["0.0"]
    for name in ("1m", "-1m", "0.5m"):
        if name in readings:
            shift = readings[name] - base
            check(f"inject {name} moves the reading by {-INJECT[name]:+g} mV",
                  abs(shift + INJECT[name]) <= 0.03, f"moved {shift:+.4f} mV")
for name, end in (("20m", -99.0), ("-20m", 99.0)):
    if name in readings:
        check(f"inject {name} reads the range end {end:+g}", readings[name] == end,
              f"read {readings[name]}")

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

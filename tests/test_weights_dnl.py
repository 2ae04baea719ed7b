#!/usr/bin/env python3
# ============================================================================
# test_weights_dnl.py  known answers for the weight bench's arithmetic
# ============================================================================

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "dac", "weights_dnl.py")
CASES = os.path.join(ROOT, "tests", "cases", "weights")

results = []


def run(path, env=None):
    args = [sys.executable, SCRIPT] + ([path] if path is not None else [])
    done = subprocess.run(args, capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def check(label, condition, detail=""):
    results.append(condition)
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


def expect(case, wanted):
    code, figures, error = run(os.path.join(CASES, case + ".log"))
    if code != 0:
        check(case, False, f"exit {code}: {error.strip()}")
        return
    for name, (value, tolerance) in wanted.items():
        got = figures.get(name)
        check(f"{case} {name}", got is not None and abs(got - value) <= tolerance,
              f"read {got}, expected {value} +- {tolerance}")


def refuse(case, word, path=None):
    code, figures, error = run(path or os.path.join(CASES, case + ".log"))
    check(f"{case} refused", code != 0 and not figures and word in error,
          f"exit {code}, figures {sorted(figures)}, message {error.strip()!r}")


# ---- known answers -----------------------------------------------------------
expect("ideal", {"dnl_lsb": (0, 1e-9), "sign_mismatch_pct": (0, 1e-9),
                 "sum_mismatch_pct": (0, 1e-9), "w_b7": (8, 1e-9)})
expect("swapped_b6_b5", {"dnl_carry_b6": (-64, 1e-6), "dnl_carry_b5": (32, 1e-6),
                         "dnl_lsb": (64, 1e-6)})
expect("wide_b4", {"dnl_carry_b4": (0.4971, 0.0005), "dnl_carry_b5": (-0.5010, 0.0005),
                   "dnl_carry_b7": (-0.5010, 0.0005), "dnl_lsb": (0.5010, 0.0005)})
expect("reference_drop", {"dnl_carry_b7": (0.04097, 0.00005), "dnl_carry_b6": (0.02049, 0.00005),
                          "dnl_carry_b5": (0.01024, 0.00005), "dnl_carry_b4": (0, 1e-9)})

# ---- worst of unequal values, in both orders ---------------------------------
expect("sign_b7_worse", {"sign_mismatch_pct": (0.5982, 0.0005)})
expect("sign_b3_worse", {"sign_mismatch_pct": (0.5982, 0.0005)})
expect("sum_high", {"sum_mismatch_pct": (0.0999, 0.0001)})
expect("sum_low", {"sum_mismatch_pct": (0.1001, 0.0001)})

# ---- inputs that must fail ---------------------------------------------------
refuse("missing_down_half", "down_half")
refuse("garbled_up_b7", "up_b7")
refuse("truncated", "missing")
refuse("zero_b0", "b0")
refuse("reference_rise", "ladder")
refuse("absent file", "No such file", os.path.join(CASES, "absent.log"))
with tempfile.NamedTemporaryFile("w", suffix=".log") as empty:
    refuse("empty file", "missing", empty.name)
environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
code, figures, error = run(None, environment)
check("no run log refused", code == 2 and not figures, f"exit {code}")

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

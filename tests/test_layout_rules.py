# ============================================================================
# test_layout_rules.py  latch-up, wide-space and antenna scripts on drawn cases
# ============================================================================
# Usage: $PYTHON_EXE tests/test_layout_rules.py

import os
import random
import re
import subprocess
import sys

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE_DIR  = os.path.join(ROOT, "build", "rule_cases")
LATCHUP   = os.path.join(ROOT, "layout", "rule_latchup.py")
WIDE      = os.path.join(ROOT, "layout", "rule_wide_space.py")
ANTENNA   = os.path.join(ROOT, "layout", "rule_antenna.py")
DECK_DIR  = os.path.join(ROOT, "tests", "cases", "antenna")

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rule_cases  # noqa: E402

# ---- expected figures -------------------------------------------------------
# Figures not named in a row must read 0 (every wide_space rule count,
# lu_a.violations and lu_b.violations, and antenna.violations on the ant_
# cases, the only ones given to the kit's deck).
EXPECTED = {
    "lu_far":           {"lu_b.violations": 1, "lu_b.worst_distance_um": 25.0},
    "lu_near":          {"lu_b.worst_distance_um": 15.0},
    "lu_nwell":         {"lu_b.n_active": 1, "lu_b.worst_distance_um": 15.0},
    "lu_untied":        {"lu_b.violations": 1, "lu_b.ties": 0},
    "lu_a_far":         {"lu_a.violations": 1, "lu_a.worst_distance_um": 25.0},
    "lu_a_near":        {"lu_a.worst_distance_um": 15.0},
    "lu_a_pair":        {"lu_a.p_active": 2, "lu_a.worst_distance_um": 18.0},
    "lu_a_pair_mirror": {"lu_a.p_active": 2, "lu_a.worst_distance_um": 18.0},
    "lu_a_other_well":  {"lu_a.violations": 1, "lu_a.ties": 1},
    "ant_long_poly":    {"antenna.violations": 1},
    "ant_short_poly":   {},
    "m1_wide_020":      {"wide_space.M1.e": 1},
    "m1_wide_022":      {},
    "m1_narrow_020":    {},
    "m1_short_run":     {},
    "m1_both_wide_020": {"wide_space.M1.e": 1},
    "m3_wide_022":      {"wide_space.M3.e": 1},
    "m3_wide_024":      {},
    "m1_strap_040":     {"wide_space.M1.f": 1},
    "m1_strap_060":     {},
    "m2_strap_040":     {"wide_space.M2.f": 1},
    "m2_strap_060":     {},
    "tm2_wide_4":       {"wide_space.TM2.bR": 1},
    "tm2_wide_5":       {},
    "tm2_inductor_4":   {},
}

WIDE_RULES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
              "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

results = []


def record(name, passed, detail=""):
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  {name}" + (f"  {detail}" if detail else ""))


def run_script(script, *arguments):
    process = subprocess.run([sys.executable, script, *arguments],
                             capture_output=True, text=True)
    figures = {}
    for line in process.stdout.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return process.returncode, figures, process


def compare(name, figures, wanted, code):
    errors = []
    for key, value in wanted.items():
        if key not in figures:
            errors.append(f"{key} missing")
        elif abs(figures[key] - value) > 0.0015:
            errors.append(f"{key} = {figures[key]:g}, expected {value:g}")
    total = sum(value for key, value in wanted.items() if key.endswith("violations"))
    expected_code = 1 if total else 0
    if code != expected_code:
        errors.append(f"exit {code}, expected {expected_code}")
    record(name, not errors, "; ".join(errors))


# ---- drawn cases ------------------------------------------------------------
rule_cases.write_all(CASE_DIR)

for case, wanted in EXPECTED.items():
    gds = os.path.join(CASE_DIR, case + ".gds")

    lu_wanted = {"lu_a.violations": 0, "lu_b.violations": 0}
    lu_wanted.update({key: value for key, value in wanted.items() if key.startswith(("lu_a.", "lu_b."))})
    code, figures, _ = run_script(LATCHUP, gds)
    compare(f"{case} LU.a and LU.b", figures, lu_wanted, code)

    if case.startswith("ant_"):
        antenna_wanted = {"antenna.violations": 0}
        antenna_wanted.update({key: value for key, value in wanted.items() if key.startswith("antenna.")})
        code, figures, _ = run_script(ANTENNA, gds)
        compare(f"{case} antenna", figures, antenna_wanted, code)

    wide_wanted = {f"wide_space.{rule}": 0 for rule in WIDE_RULES}
    wide_wanted.update({key: value for key, value in wanted.items() if key.startswith("wide_space.")})
    wide_wanted["wide_space.violations"] = sum(
        value for key, value in wide_wanted.items() if key != "wide_space.violations")
    code, figures, _ = run_script(WIDE, gds)
    compare(f"{case} wide space", figures, wide_wanted, code)

# ---- well that LU.a can't judge ---------------------------------------------
code, figures, process = run_script(LATCHUP, os.path.join(CASE_DIR, "lu_a_bent_well.gds"))
passed = code == 2 and not figures and process.stderr.startswith("error:")
record("bent NWell LU.a", passed, "" if passed else f"exit {code}, {process.stderr.strip()}")

# ---- top cell by name -------------------------------------------------------
code, figures, _ = run_script(WIDE, os.path.join(CASE_DIR, "m1_wide_020.gds"), "m1_wide_020")
record("top cell given by name", code == 1 and figures.get("wide_space.violations") == 1)

# ---- input that can't be checked --------------------------------------------
garbled = os.path.join(CASE_DIR, "garbled.gds")
with open(garbled, "wb") as handle:
    handle.write(bytes(random.Random(7).randrange(256) for _ in range(4096)))

truncated = os.path.join(CASE_DIR, "truncated.gds")
with open(os.path.join(CASE_DIR, "tm2_wide_4.gds"), "rb") as handle:
    whole = handle.read()
with open(truncated, "wb") as handle:
    handle.write(whole[: len(whole) // 2])

zero_bytes = os.path.join(CASE_DIR, "zero_bytes.gds")
open(zero_bytes, "wb").close()

empty_cell = os.path.join(CASE_DIR, "empty_cell.gds")
layout = rule_cases.db.Layout()
layout.create_cell("empty")
layout.write(empty_cell)

BAD_INPUTS = {
    "missing file":     [os.path.join(CASE_DIR, "no_such_layout.gds")],
    "garbled file":     [garbled],
    "truncated file":   [truncated],
    "zero-byte file":   [zero_bytes],
    "empty top cell":   [empty_cell],
    "missing top cell": [os.path.join(CASE_DIR, "lu_far.gds"), "nocell"],
}

for label, arguments in BAD_INPUTS.items():
    for script, tag in ((LATCHUP, "LU.a and LU.b"), (WIDE, "wide space"), (ANTENNA, "antenna")):
        code, figures, process = run_script(script, *arguments)
        passed = code == 2 and not figures and process.stderr.startswith("error:")
        record(f"{label} {tag}", passed, "" if passed else f"exit {code}, {process.stderr.strip()}")

# ---- antenna deck that can't be read ----------------------------------------
# Stand-ins for the kit's deck, run on a clean case. Each must fail the
# cell, never pass it.
BAD_DECKS = {
    "missing deck":         os.path.join(os.sep, "opt", "pdk", "nokit", "antenna.drc"),
    "deck that stops":      os.path.join(DECK_DIR, "stops.drc"),
    "no report":            os.path.join(DECK_DIR, "no_report.drc"),
    "report with no rules": os.path.join(DECK_DIR, "empty_report.drc"),
    "garbled report":       os.path.join(DECK_DIR, "garbled_report.drc"),
}

for label, deck in BAD_DECKS.items():
    code, figures, process = run_script(ANTENNA, os.path.join(CASE_DIR, "ant_short_poly.gds"), "--deck", deck)
    passed = code == 2 and not figures and process.stderr.startswith("error:")
    record(f"{label} antenna", passed, "" if passed else f"exit {code}, {process.stderr.strip()}")

# ---- summary ----------------------------------------------------------------
passed = sum(results)
failed = len(results) - passed
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)

#!/usr/bin/env python3
# ============================================================================
# test_meas.py  known answers for the DNL, INL and SNDR code
# ============================================================================

import csv
import math
import os
import subprocess
import sys
import tempfile

# numpy starts a BLAS thread pool on every core at import, which costs more
# than these cases do. Nothing here uses BLAS, so it is held to one thread.
os.environ["OPENBLAS_NUM_THREADS"] = "1"

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "meas")
sys.path.insert(0, ROOT)

from meas.codes import CodeFileError, read_codes  # noqa: E402
from meas import linearity, spectrum  # noqa: E402

IDEAL_SNDR = 6.02 * 8 + 1.76
results = []


def case(name):
    return os.path.join(CASES, name + ".txt")


def check(label, condition, detail=""):
    results.append(bool(condition))
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


def near(label, got, value, tolerance):
    check(label, got is not None and abs(got - value) <= tolerance,
          f"read {got}, expected {value:g} +- {tolerance:g}")


def run(module, path, *options):
    done = subprocess.run([sys.executable, "-m", "meas." + module, path, *options],
                          capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def expect(module, name, wanted, *options):
    code, figures, error = run(module, case(name), *options)
    if code != 0:
        check(name, False, f"exit {code}: {error.strip()}")
        return figures
    for figure, (value, tolerance) in wanted.items():
        near(f"{name} {figure}", figures.get(figure), value, tolerance)
    return figures


def refuse(module, name, word, path=None):
    code, figures, error = run(module, path or case(name))
    check(f"{name} refused by meas.{module}", code != 0 and not figures and word in error,
          f"exit {code}, figures {sorted(figures)}, message {error.strip()!r}")


def ramp(name):
    return linearity.measure(read_codes(case(name), "ramp").codes)


def table(module, name):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "table.csv")
        code, _, error = run(module, case(name), "--table", path)
        if code != 0:
            return []
        with open(path) as handle:
            return list(csv.DictReader(handle))


# ---- ideal transfer ---------------------------------------------------------
# Eight ramp points per code, on a grid clear of every transition, so the
# histogram is exact. Off the grid (8.14 points per code) a code may gain one
# hit, which is the histogram's quantization of 1/8 LSB.
expect("linearity", "ramp_ideal", {"dnl_lsb": (0, 1e-9), "inl_lsb": (0, 1e-9)})
expect("linearity", "ramp_unaligned", {"dnl_lsb": (1 / 16, 1 / 16), "inl_lsb": (1 / 16, 1 / 16)})

# ---- one code widened or narrowed by 0.5 LSB --------------------------------
# Code 100's upper transition is moved by 0.5 LSB and code 101 gives up the same
# width, so the mean width stays 1 LSB.
expect("linearity", "ramp_wide_100", {"dnl_lsb": (0.5, 0.02), "dnl_code": (100, 0),
                                      "inl_lsb": (0.5, 0.02), "inl_code": (100, 0)})
for name, sign in (("ramp_wide_100", 1), ("ramp_narrow_100", -1)):
    result = ramp(name)
    near(f"{name} DNL at 100", result.dnl[0, 99], 0.5 * sign, 0.02)
    near(f"{name} DNL at 101", result.dnl[0, 100], -0.5 * sign, 0.02)
    near(f"{name} INL at 100", result.inl[0, 99], 0.5 * sign, 0.02)
    near(f"{name} INL at 99 and 101", abs(result.inl[0, [98, 100]]).max(), 0, 0.02)
    near(f"{name} worst DNL signed", result.worst_dnl.value, 0.5 * sign, 0.02)

rows = table("linearity", "ramp_wide_100")
check("ramp_wide_100 table has codes 1 to 254",
      [int(row["code"]) for row in rows] == list(range(1, 255)), f"{len(rows)} rows")
if rows:
    near("ramp_wide_100 table DNL at 100", float(rows[99]["dnl_worst_draw"]), 0.5, 0.02)
    near("ramp_wide_100 table INL at 100", float(rows[99]["inl_worst_draw"]), 0.5, 0.02)

# ---- swapped bit weights ----------------------------------------------------
# The successive approximation runs against swapped weights. With b5 weighing
# 16 LSB and b4 32, every block of 64 codes loses codes 16 to 31 (DNL -1), and
# code 47 takes their width as well as its own (DNL +16). Between them the
# transitions lag by 16 LSB, so INL is -16 from code 31 to 46. With b3 and b2
# swapped the same happens in blocks of 16: codes 4 to 7 missing, code 11 at
# DNL +4, INL -4 from code 7 to 10.
for name, block, weight in (("ramp_swap_b5_b4", 64, 16), ("ramp_swap_b3_b2", 16, 4)):
    first = block - 1 - weight
    expect("linearity", name, {"dnl_lsb": (weight, 0.02), "dnl_code": (first, 0),
                               "inl_lsb": (weight, 0.02), "inl_code": (2 * weight - 1, 0)})
    result = ramp(name)
    bases = range(0, 256, block)
    wide = [base + first for base in bases]
    missing = [base + offset for base in bases for offset in range(weight, 2 * weight)]
    near(f"{name} DNL at codes {first} + {block}k",
         result.dnl[0, [code - 1 for code in wide]].min(), weight, 0.02)
    near(f"{name} DNL of the {len(missing)} missing codes",
         abs(result.dnl[0, [code - 1 for code in missing]] + 1).max(), 0, 1e-9)
    near(f"{name} INL at code {2 * weight - 1}", result.inl[0, 2 * weight - 2], -weight, 0.02)
    near(f"{name} worst INL signed", result.worst_inl.value, -weight, 0.02)

# ---- worst draw in either order ---------------------------------------------
# Draw A has code 100 widened by 0.5 LSB (DNL 0.5, INL 0.5). Draw B has codes 60
# to 63 widened by 0.25 LSB each and codes 64 to 67 narrowed as much (DNL 0.25,
# INL 1.0 at code 63). The files hold A, ideal, B and B, ideal, A.
for name, dnl_draw, inl_draw in (("ramp_dnl_first", 0, 2), ("ramp_dnl_last", 2, 0)):
    expect("linearity", name, {"dnl_lsb": (0.5, 0.02), "dnl_draw": (dnl_draw, 0),
                               "dnl_code": (100, 0), "inl_lsb": (1.0, 0.02),
                               "inl_draw": (inl_draw, 0), "inl_code": (63, 0)})
rows = table("linearity", "ramp_dnl_last")
if rows:
    near("ramp_dnl_last table DNL max at 100", float(rows[99]["dnl_max"]), 0.5, 0.02)
    near("ramp_dnl_last table DNL min at 101", float(rows[100]["dnl_min"]), -0.5, 0.02)
    near("ramp_dnl_last table INL max at 63", float(rows[62]["inl_max"]), 1.0, 0.02)
    near("ramp_dnl_last table INL of the worst draw at 63",
         float(rows[62]["inl_worst_draw"]), 1.0, 0.02)
else:
    check("ramp_dnl_last table", False, "no table written")

# ---- coherent sine ----------------------------------------------------------
# 1024 points, 67 cycles, amplitude 128 LSB about code 128. The ideal quantizer
# must give 6.02 N + 1.76 dB, halving the amplitude takes 6.02 dB off, and a
# rectangular dither of 1 LSB (4096 points, fixed seed) doubles the noise power
# and takes 3.01 dB off.
ideal = expect("spectrum", "sine_ideal", {"sndr_db": (IDEAL_SNDR, 0.2), "sndr_draw": (0, 0)})
half = expect("spectrum", "sine_half", {"sndr_db": (IDEAL_SNDR - 6.02, 0.2)})
expect("spectrum", "sine_dither", {"sndr_db": (IDEAL_SNDR - 3.01, 0.2)})
if "sndr_db" in ideal and "sndr_db" in half:
    near("sine_half step from ideal", ideal["sndr_db"] - half["sndr_db"], 6.02, 0.2)

rows = table("spectrum", "sine_ideal")
check("sine_ideal table has bins 1 to 512",
      [int(row["bin"]) for row in rows] == list(range(1, 513)), f"{len(rows)} rows")
if rows and "sndr_db" in ideal:
    signal = float(rows[66]["dbfs"])
    rest = 10 * math.log10(sum(10 ** (float(row["dbfs"]) / 10)
                               for row in rows if row["bin"] != "67"))
    near("sine_ideal table signal bin in dBFS", signal, 0, 0.05)
    near("sine_ideal table noise against SNDR", signal - rest, ideal["sndr_db"], 0.01)

# The three draws are half amplitude, dithered and ideal, in both orders.
expect("spectrum", "sine_worst_first", {"sndr_db": (half.get("sndr_db", math.nan), 1e-4),
                                        "sndr_draw": (0, 0)})
expect("spectrum", "sine_worst_last", {"sndr_db": (half.get("sndr_db", math.nan), 1e-4),
                                       "sndr_draw": (2, 0)})

# ---- inputs that must fail --------------------------------------------------
REFUSED = [
    ("bad_empty", "empty"),
    ("bad_no_header", "header line must read"),
    ("bad_header", "header line must read"),
    ("bad_sine_header", "needs cycles"),
    ("bad_truncated", "truncated"),
    ("bad_cut_line", "cut short"),
    ("bad_extra", "more than the 8 code lines"),
    ("bad_text", "not two integers"),
    ("bad_fields", "expected two integers"),
    ("bad_range", "code 256 is outside"),
    ("bad_negative", "code -2 is outside"),
    ("bad_order", "draw index 1 where 0 is due"),
    ("absent", "No such file"),
]
LINES = {"bad_empty": 1, "bad_no_header": 1, "bad_header": 1, "bad_sine_header": 1,
         "bad_truncated": 7, "bad_cut_line": 9, "bad_extra": 10, "bad_text": 4,
         "bad_fields": 4, "bad_range": 8, "bad_negative": 7, "bad_order": 4}
for name, word in REFUSED:
    try:
        read_codes(case(name))
        check(f"{name} raises CodeFileError", False, "no error raised")
    except CodeFileError as error:
        where = case(name) + (f":{LINES[name]}:" if name in LINES else ":")
        check(f"{name} raises CodeFileError", word in str(error) and str(error).startswith(where),
              f"message {str(error)!r}, expected {where!r} and {word!r}")
    except Exception as error:
        check(f"{name} raises CodeFileError", False, f"raised {type(error).__name__}: {error}")
    refuse("linearity", name, word)
refuse("spectrum", "bad_truncated", "truncated")

small = read_codes(case("good_small"))
check("good_small read through trailing whitespace",
      small.kind == "ramp" and small.codes.tolist() == [[0, 1, 254, 255], [0, 2, 253, 255]],
      f"read {small.codes.tolist()}")
refuse("linearity", "ramp_short", "does not over-range")
refuse("linearity", "sine_ideal", "a sine file, where a ramp file is needed")
refuse("spectrum", "ramp_ideal", "a ramp file, where a sine file is needed")
refuse("spectrum", "sine_even_cycles", "odd and prime")
try:
    spectrum.measure([[128] * 16], 3)
    check("constant codes raise SpectrumError", False, "no error raised")
except spectrum.SpectrumError as error:
    check("constant codes raise SpectrumError", "no signal" in str(error), str(error))

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

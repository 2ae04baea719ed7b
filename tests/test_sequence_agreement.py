#!/usr/bin/env python3
# ============================================================================
# test_sequence_agreement.py  known answers for convert's and agreement's codes
# ============================================================================

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCE = os.path.join(ROOT, "benches", "converter", "sequence.py")
AGREEMENT = os.path.join(ROOT, "benches", "model", "agreement.py")

results = []


def check(label, condition, detail=""):
    results.append(condition)
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def run(script, args):
    done = subprocess.run([sys.executable, script] + args, capture_output=True, text=True)
    return done.returncode, figures_of(done.stdout) if done.returncode == 0 else {}, done.stderr


# ---- part logs as sequence.sp prints them -------------------------------------
def write_parts(folder, parts):
    """parts: a list of (words, top_min_v, top_headroom_v), words as printed."""
    for index, (words, low, headroom) in enumerate(parts):
        os.makedirs(os.path.join(folder, f"part{index}"))
        with open(os.path.join(folder, f"part{index}", "sequence.log"), "w") as log:
            log.write("Circuit: coeladder sequence\n")
            for number, word in enumerate(words):
                log.write(f"code                =  {word}\n")
                log.write(f"word{number} = {word}\n")
            log.write(f"top_max_v = 0.8\ntop_min_v = {low}\ntop_headroom_v = {headroom}\n")


def sequence(label, parts, levels, wanted):
    with tempfile.TemporaryDirectory() as folder:
        write_parts(folder, parts)
        code, figures, error = run(SEQUENCE, [folder] + levels)
    if code != 0:
        check(label, False, f"exit {code}: {error.strip()}")
        return
    for name, value in wanted.items():
        check(f"{label} {name}", abs(figures.get(name, 1e9) - value) < 1e-9,
              f"read {figures.get(name)}, expected {value}")


def sequence_refused(label, parts, levels, word):
    with tempfile.TemporaryDirectory() as folder:
        write_parts(folder, parts)
        code, figures, error = run(SEQUENCE, [folder] + levels)
    check(f"{label} refused", code != 0 and not figures and word in error,
          f"exit {code}, message {error.strip()!r}")


# ---- sequence.py: codes in the list's order, worst error, top-plate range ------
LEVELS = ["146", "15", "0", "/", "0", "253", "0", "/", "37", "219", "74", "110"]
EXACT = [(["146", "15", "0"], -0.02, 0.40), (["0", "253", "0"], -0.03, 0.45),
         (["37", "219", "74", "110"], -0.01, 0.42)]
sequence("exact codes", EXACT, LEVELS,
         {"code0": 146, "code3": 0, "code4": 253, "code9": 110, "error_lsb": 0,
          "top_min_v": -0.03, "top_headroom_v": 0.40})
sequence("one code high", [EXACT[0], (["0", "254", "0"], -0.03, 0.45), EXACT[2]], LEVELS,
         {"code4": 254, "error_lsb": 1})
sequence("worse error first", [(["148", "15", "0"], -0.02, 0.4), (["0", "252", "0"], -0.03, 0.45), EXACT[2]],
         LEVELS, {"error_lsb": 2})
sequence("worse error last", [(["147", "15", "0"], -0.02, 0.4), (["0", "251", "0"], -0.03, 0.45), EXACT[2]],
         LEVELS, {"error_lsb": 2})
sequence("lowest top plate in the last part", [EXACT[0], EXACT[1], (EXACT[2][0], -0.09, 0.3)], LEVELS,
         {"top_min_v": -0.09, "top_headroom_v": 0.3})
sequence("nearest code of a carry level", [(["127", "128"], 0.0, 0.4)], ["127.25", "127.75"],
         {"code0": 127, "code1": 128, "error_lsb": 0})
sequence("carry level read on the wrong side", [(["128", "128"], 0.0, 0.4)], ["127.25", "127.75"],
         {"error_lsb": 1})

sequence_refused("missing word", [(["146", "15"], 0.0, 0.4)], ["146", "15", "0"], "word2")
sequence_refused("word between codes", [(["146", "14.5", "0"], 0.0, 0.4)], ["146", "15", "0"], "no code")
sequence_refused("garbled word", [(["146", "1x5", "0"], 0.0, 0.4)], ["146", "15", "0"], "word1")
sequence_refused("missing part", [EXACT[0]], LEVELS, "part1")
sequence_refused("empty part", [EXACT[0]], ["146", "15", "0", "/", "/"], "empty part")


# ---- agreement.py: every level, and the carry levels alone --------------------
def agreement(label, transistors, model, carry, wanted=None, word=None):
    with tempfile.TemporaryDirectory() as folder:
        codes = os.path.join(folder, "transistor.codes")
        with open(codes, "w") as handle:
            handle.writelines(f"code{index} = {code}\n" for index, code in enumerate(transistors))
            handle.write("error_lsb = 0\n")
        levels = os.path.join(folder, "levels.codes")
        with open(levels, "w") as handle:
            handle.write(model)
        code, figures, error = run(AGREEMENT, [codes, levels] + carry)
    if word is not None:
        check(f"{label} refused", code != 0 and not figures and word in error,
              f"exit {code}, message {error.strip()!r}")
        return
    if code != 0:
        check(label, False, f"exit {code}: {error.strip()}")
        return
    for name, value in wanted.items():
        check(f"{label} {name}", figures.get(name) == value, f"read {figures.get(name)}, expected {value}")


MODEL = "2 2\n128 128\n127.25 127\n127.75 128\n"
CARRY = ["127.25", "127.75"]
agreement("equal codes", [2, 128, 127, 128], MODEL, CARRY,
          {"delta_lsb": 0, "carry_delta_lsb": 0, "transistor_error_lsb": 0, "model_code_127_25": 127})
agreement("carry level apart", [2, 128, 128, 128], MODEL, CARRY,
          {"delta_lsb": 1, "carry_delta_lsb": 1, "transistor_error_lsb": 1})
agreement("centre level apart", [3, 128, 127, 128], MODEL, CARRY, {"delta_lsb": 1, "carry_delta_lsb": 0})
agreement("worse delta first", [4, 129, 127, 128], MODEL, CARRY, {"delta_lsb": 2})
agreement("worse delta last", [3, 130, 127, 128], MODEL, CARRY, {"delta_lsb": 2})
agreement("model code missing", [2, 128, 127, 128], "2 2\n128 128\n127.25 127\n", CARRY,
          word="more codes")
agreement("transistor code missing", [2, 128, 127], MODEL, CARRY, word="code3")
agreement("garbled model line", [2, 128, 127, 128], "2 2\n128 12x\n127.25 127\n127.75 128\n", CARRY,
          word="line 2")
agreement("empty model file", [2, 128, 127, 128], "", CARRY, word="no code")
agreement("carry level not converted", [2, 128, 127, 128], MODEL, ["126.75"], word="126.75")

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

#!/usr/bin/env python3
# ============================================================================
# test_cell_answers.py  known answers for the cell and converter benches
# ============================================================================
"""Run each bench's own measurement lines, read from its deck at test time,
on ideal stand-ins whose waveforms give the figure by hand. The stand-ins
and the expected figures are in tests/cases/cell_benches. ngspice runs
without the kit's models, so the whole file takes seconds."""

import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "cell_benches")
STAND_INS = os.path.join(CASES, "stand_ins.spice")
SEQUENCE = os.path.join(ROOT, "benches", "converter", "sequence.py")
COMMAND_DECK = os.path.join(ROOT, "benches", "common", "command_deck.sh")

sys.path.insert(0, os.path.join(ROOT, "benches", "comparator"))
from preamp_break import statements  # noqa: E402

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$")
ERROR = re.compile(r"^\s*error\b|timestep too small|aborted", re.IGNORECASE)
PARAM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\{[^}]*\}|'[^']*'|\S+)")

results = []
misses = []


def check(label, condition, detail="", known_miss=False):
    if known_miss and not condition:
        misses.append(label)
        print(f"miss  {label}  {detail}")
        return
    results.append(condition)
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


# ---- deck assembly ------------------------------------------------------------
def stub_header(text):
    deck, drops = None, []
    for line in text.splitlines():
        if line.startswith("* deck:"):
            deck = line.split(":", 1)[1].strip()
        elif line.startswith("* drop:"):
            drops += line.split(":", 1)[1].split()
    if deck is None:
        raise RuntimeError("stand-in names no deck")
    return deck, drops


def set_params(text, values):
    """Replace the stand-in's own .param values by the case's."""
    missing = set(values)
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            def swap(match):
                name = match.group(1)
                if name in values:
                    missing.discard(name)
                    return f"{name}={values[name]}"
                return match.group(0)
            line = PARAM.sub(swap, line)
        out.append(line)
    if missing:
        raise RuntimeError(f"the stand-in has no parameter {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def dropped(statement, drops):
    first = statement[0].split()
    if not first:
        return False
    word = first[0].lower()
    if word == ".include":
        path = first[1] if len(first) > 1 else ""
        return path.startswith("cells/") or any(fnmatch.fnmatch(path, pattern) for pattern in drops)
    return any(fnmatch.fnmatch(word, pattern.lower()) for pattern in drops)


def assemble(stub_name, values):
    """The deck's title, the stand-ins, then the deck less its circuit."""
    with open(os.path.join(CASES, stub_name)) as handle:
        stub = handle.read()
    deck_path, drops = stub_header(stub)
    with open(os.path.join(ROOT, deck_path)) as handle:
        lines = handle.read().splitlines()
    body = []
    unused = set(drops)
    for statement in statements(lines[1:]):
        matched = [pattern for pattern in drops if dropped(statement, [pattern])]
        if matched:
            unused -= set(matched)
            continue
        if dropped(statement, []):
            continue
        first = statement[0].split()
        if first and first[0].lower() == ".include" and first[1].startswith("benches/"):
            statement = [f".include {os.path.join(ROOT, first[1])}"]
        body += statement
    if unused:
        raise RuntimeError(f"{deck_path} holds nothing named {', '.join(sorted(unused))}")
    return "\n".join([lines[0], f".include {STAND_INS}", set_params(stub, values)] + body) + "\n"


def ngspice(deck, folder, name="bench"):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def read_values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            words = match.group(2).split()
            found[match.group(1)] = words[0] if words else ""
    return found


def number(found, name):
    try:
        value = float(found[name])
    except (KeyError, ValueError):
        return None
    return None if math.isnan(value) else value


# ---- one case -------------------------------------------------------------------
def run_deck(bench, case):
    folder = tempfile.mkdtemp(prefix=f"cell_{bench}_")
    try:
        deck = assemble(case.get("stub", f"{bench}.sp"), case.get("set", {}))
        code, log = ngspice(deck, folder)
    finally:
        shutil.rmtree(folder)
    return code, log, read_values(log)


def command_deck(function, directory, *args):
    """One function of the command benches' own shell library."""
    return subprocess.run(["bash", "-c", 'source "$0"; "$@"', COMMAND_DECK, function, *args],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=directory),
                          capture_output=True, text=True)


def run_sequence(bench, case):
    """Each part as command_deck.sh runs it, then sequence.py over the parts.
    A part that fails stops the bench before sequence.py, as in sequence(),
    so only the bench's own checks void a case here."""
    folder = tempfile.mkdtemp(prefix=f"cell_{bench}_")
    try:
        tokens = []
        failed = False
        for index, part in enumerate(case["parts"]):
            directory = os.path.join(folder, f"part{index}")
            os.makedirs(directory)
            levels = command_deck("levels_include", directory, *map(str, part["levels"]))
            if levels.returncode != 0:
                raise RuntimeError(f"levels_include: {levels.stderr.strip()}")
            with open(os.path.join(directory, "levels.spice"), "w") as handle:
                handle.write(levels.stdout)
            with open(os.path.join(directory, "sequence.sp"), "w") as handle:
                handle.write(assemble(part.get("stub", "sequence.sp"), part.get("set", {})))
            done = command_deck("simulate", directory, "sequence", directory)
            failed |= done.returncode != 0
            tokens += [str(level) for level in part["levels"]] + ["/"]
        if failed:
            return 1, "", {}
        done = subprocess.run([sys.executable, SEQUENCE, folder] + tokens[:-1],
                              capture_output=True, text=True)
    finally:
        shutil.rmtree(folder)
    found = read_values(done.stdout) if done.returncode == 0 else {}
    return done.returncode, done.stdout + done.stderr, found


def judge(bench, setting, case):
    runner = run_sequence if "parts" in case else run_deck
    label = f"{bench}: {case['label']}"
    checks = []
    try:
        code, log, found = runner(bench, case)
    except (RuntimeError, OSError, subprocess.SubprocessError) as error:
        return [(label, False, str(error), False)]
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    relative = case.get("relative", 0.005)
    absolute = case.get("absolute", 1e-12)
    miss = case.get("known_miss", False)

    for name, wanted in case.get("expect", {}).items():
        got = number(found, name)
        good = got is not None and code == 0 and not errors and abs(got - wanted) <= relative * abs(wanted) + absolute
        detail = f"read {found.get(name)!r}, expected {wanted}, exit {code}" + (f", {errors[0]}" if errors else "")
        checks.append((f"{label}, {name} = {wanted:g}", good, detail, miss))

    rows = setting.get("rows", {})
    for name in case.get("void", []):
        got = number(found, name)
        row = rows.get(name, {})
        fails_row = got is not None and (got > row.get("max", math.inf) or got < row.get("min", -math.inf))
        voided = got is None or bool(errors) or code != 0 or fails_row
        shown = "void" + (" or fails its row" if row else "")
        checks.append((f"{label}, {name} reads {shown}", voided, f"read {found.get(name)!r}", miss))
    if not checks:
        checks.append((label, False, "the case expects nothing", False))
    return checks


# ---- all benches --------------------------------------------------------------
with open(os.path.join(CASES, "cases.toml"), "rb") as handle:
    table = tomllib.load(handle)

jobs = [(bench, setting, case) for bench, setting in table.items() for case in setting["case"]]
with ThreadPoolExecutor(max_workers=2) as pool:
    for checks in pool.map(lambda job: judge(*job), jobs):
        for item in checks:
            check(*item)


# ---- autozero's netlist split -------------------------------------------------
BREAK = os.path.join(ROOT, "benches", "comparator", "preamp_break.py")
BREAK_CASES = os.path.join(CASES, "preamp_break")


def split_preamp(name):
    folder = tempfile.mkdtemp(prefix="cell_break_")
    try:
        out = os.path.join(folder, "cells_break.spice")
        done = subprocess.run([sys.executable, BREAK, "--fingers", "4",
                               os.path.join(BREAK_CASES, name + ".spice"), out],
                              capture_output=True, text=True)
        text = None
        if os.path.exists(out):
            with open(out) as handle:
                text = handle.read()
    finally:
        shutil.rmtree(folder)
    return done, text


for name, label in [("extracted", "extracted pair of four fingers"),
                    ("schematic", "schematic pair of two devices, ng = 2, upper case")]:
    done, text = split_preamp(name)
    with open(os.path.join(BREAK_CASES, name + ".spice")) as handle:
        netlist = handle.read()
    with open(os.path.join(BREAK_CASES, name + ".expect")) as handle:
        wanted = handle.read()
    head = text.find(".subckt preamp_break") if text else -1
    check(f"preamp_break: {label} keeps the netlist", done.returncode == 0 and text.startswith(netlist),
          f"exit {done.returncode}, {done.stderr.strip()}")
    check(f"preamp_break: {label} gives the expected subcircuit", head >= 0 and text[head:] == wanted,
          f"exit {done.returncode}, read {text[head:] if head >= 0 else None!r}")

for name, label in [("no_preamp", "no preamp"),
                    ("finger_missing", "an extracted pair finger missing"),
                    ("schematic_finger_missing", "a schematic pair device of one finger"),
                    ("extra_on_vx", "a fifth gate on vx")]:
    done, text = split_preamp(name)
    check(f"preamp_break: {label} fails", done.returncode != 0 and text is None
          and done.stderr.startswith("preamp_break.py: "),
          f"exit {done.returncode}, {done.stderr.strip()!r}")

passed = sum(results)
if misses:
    print(f"{len(misses)} listed misses: " + "; ".join(misses))
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

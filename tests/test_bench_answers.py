#!/usr/bin/env python3
# ============================================================================
# test_bench_answers.py  known answers for the ladder, resolve and word readings
# ============================================================================
"""Run benches on copies of the project with a planted slip and check that
each reading moves as it must. The copies share the built files."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "benches")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

results = []


def check(label, condition, detail=""):
    results.append(condition)
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


def values(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def bench(name, patch, corner, *extra):
    """A figure set of one bench run on a copy of the project, patched or not."""
    work = tempfile.mkdtemp(prefix=f"bench_{name}_")
    copy = os.path.join(work, "project")
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build"))
    os.symlink(os.path.join(ROOT, "build"), os.path.join(copy, "build"))
    if patch:
        with open(os.path.join(CASES, patch)) as handle:
            subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=handle, check=True)

    # make test runs these copies at the lowest priority beside the
    # converter's sign-off, so each time-out is stretched
    config = os.path.join(copy, "signoff", "coeladder.toml")
    with open(config) as handle:
        text = handle.read()
    with open(config, "w") as handle:
        handle.write("patience = 4\n" + text)
    out = os.path.join(work, "out")
    done = subprocess.run(["signoff", "sim", "signoff/coeladder.toml", name, "--corner", corner,
                           "--out", out, *extra], cwd=copy, capture_output=True, text=True)
    logs = []
    for folder, _, files in os.walk(os.path.join(out, "spec", name)):
        logs += [os.path.join(folder, file) for file in files if file == "run.log"]
    if len(logs) != 1:
        shutil.rmtree(work)
        raise RuntimeError(f"{name} {patch or 'as built'}: {len(logs)} run logs, exit {done.returncode}")
    with open(logs[0], errors="replace") as handle:
        found = values(handle.read())
    shutil.rmtree(work)
    return found


def figure(found, name):
    try:
        return float(found[name])
    except (KeyError, ValueError):
        return None


# ---- output word ---------------------------------------------------------------
done = subprocess.run(["ngspice", "-b", "output_word.sp"], cwd=CASES, capture_output=True, text=True)
words = values(done.stdout)
for pattern in (0, 255, 1, 2, 128, 64, 37, 218, 170, 85):
    got = figure(words, f"word_{pattern}")
    check(f"output word {pattern}", got == pattern, f"read {got}")

# ---- simulated cases, side by side -------------------------------------------------
RUNS = {
    "ladder stuck b3 switch": ("ladder", "ladder_stuck_b3_switch.patch", "tt", "--at", "temp=27"),
    "ladder slow drift": ("ladder", "ladder_slow_drift.patch", "tt", "--at", "temp=27"),
    "resolve as built": ("resolve", None, "tt"),
    "resolve slow preamp": ("resolve", "resolve_slow_preamp.patch", "tt"),
}
with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
    futures = {label: pool.submit(bench, *args) for label, args in RUNS.items()}
found = {}
for label, future in futures.items():
    try:
        found[label] = future.result()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        found[label] = {}
        print(f"{label}: {error}")

stuck = figure(found["ladder stuck b3 switch"], "settle_ns")
check("ladder: a switch that never closes reads 9999", stuck == 9999, f"read {stuck}")
drift = figure(found["ladder slow drift"], "settle_ns")
check("ladder: a drifting tap reads past the 250 ns row", drift is not None and 250 < drift < 9999,
      f"read {drift}")

built = figure(found["resolve as built"], "t_ns")
slow = figure(found["resolve slow preamp"], "t_ns")
check("resolve: as built decides within its first leads", built is not None and built < 400, f"read {built}")
check("resolve: a slow preamp reads at least 50 ns later",
      built is not None and slow is not None and slow >= built + 50, f"read {built} and {slow}")
strobe = figure(found["resolve as built"], "strobe_ns")
check("resolve: strobe to comp is part of the trial-edge figure",
      built is not None and strobe is not None and strobe < built, f"read {strobe} and {built}")

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

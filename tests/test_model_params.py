#!/usr/bin/env python3
# ============================================================================
# test_model_params.py  known answers for the model's parameter reading
# ============================================================================

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "model", "model_params.py")
WEIGHTS = os.path.join(ROOT, "tests", "cases", "weights", "ideal.log")

results = []


def check(label, condition, detail=""):
    results.append(condition)
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


# ---- crafted block logs ------------------------------------------------------
# Ideal weights with a 1 mV drop of vref when the ladder turns on, an offset
# of 0.25 mV and a frozen top-plate noise of 320 uV on the 16 sampling units.
OFFSET = {"vos_mv": "0.25"}
NOISE = {"rhigh_noise_ratio": "1.0", "tie_gap_v": "0.001", "hold_gap_v": "-0.002",
         "frozen_top_v": "3.2e-4", "decision_input_v": "5e-5"}


def weights_text(ladder_on="0.999"):
    with open(WEIGHTS) as handle:
        lines = [line for line in handle.read().splitlines() if not line.startswith("vref_ladder_on")]
    return "\n".join(lines + [f"vref_ladder_on = {ladder_on}"]) + "\n"


def run(weights=None, offset=None, noise=None, drop=()):
    logs = {"weights": weights if weights is not None else weights_text(),
            "offset": "".join(f"{name} = {value}\n" for name, value in {**OFFSET, **(offset or {})}.items()
                              if value is not None),
            "noise": "".join(f"{name} = {value}\n" for name, value in {**NOISE, **(noise or {})}.items()
                             if value is not None)}
    with tempfile.TemporaryDirectory(prefix="model_params_") as folder:
        for name, text in logs.items():
            if name not in drop:
                with open(os.path.join(folder, name + ".log"), "w") as handle:
                    handle.write(text)
        done = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" ")
        values[name] = float(value)
    return done.returncode, values, done.stderr


def near(values, name, wanted, relative=1e-6):
    got = values.get(name)
    return got is not None and abs(got - wanted) <= relative * abs(wanted)


# ---- known answers -------------------------------------------------------------
code, values, error = run()
check("ideal logs are read", code == 0, error.strip())
for name, wanted in (("w_b7", 8), ("w_b4", 1), ("w_half", 1), ("ratio_n1", 0.5), ("ratio_n5", 0.03125),
                     ("ladder_load_s", 0.001 / (100 * 0.999)), ("ref_source_ohm", 100),
                     ("offset_v", 0.00025), ("noise_frozen_v", 2e-5), ("noise_decision_v", 5e-5)):
    check(f"{name} reads {wanted:g}", near(values, name, wanted), f"read {values.get(name)}")

code, values, error = run(offset={"vos_mv": "-0.5"})
check("a negative offset keeps its sign", code == 0 and near(values, "offset_v", -0.0005),
      f"read {values.get('offset_v')}")

# ---- refused inputs --------------------------------------------------------------
REFUSED = {
    "noise.log missing": {"drop": ("noise",)},
    "offset.log missing": {"drop": ("offset",)},
    "weights.log missing": {"drop": ("weights",)},
    "frozen noise missing": {"noise": {"frozen_top_v": None}},
    "decision noise garbled": {"noise": {"decision_input_v": "nan"}},
    "offset garbled": {"offset": {"vos_mv": "0.2.5"}},
    "offset at the search's end": {"offset": {"vos_mv": "99"}},
    "offset at the search's other end": {"offset": {"vos_mv": "-99.5"}},
    "rhigh without thermal noise": {"noise": {"rhigh_noise_ratio": "0.5"}},
    "rhigh noise twice its 4kTR": {"noise": {"rhigh_noise_ratio": "2.0"}},
    "top plate 6 mV above balance": {"noise": {"tie_gap_v": "0.006"}},
    "hold node 6 mV below balance": {"noise": {"hold_gap_v": "-0.006"}},
    "frozen noise negative": {"noise": {"frozen_top_v": "-3.2e-4"}},
    "decision noise zero": {"noise": {"decision_input_v": "0"}},
    "vref rising when the ladder turns on": {"weights": weights_text("1.001")},
    "weights truncated": {"weights": weights_text()[:200]},
}
for label, arguments in REFUSED.items():
    code, values, error = run(**arguments)
    check(f"{label} refused", code != 0 and not values, f"exit {code}, {len(values)} values")

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

#!/usr/bin/env python3
# ============================================================================
# test_logic_answers.py  known answers for the block, power and sequencer benches
# ============================================================================

import os
import re
import shutil
import stat
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic_benches")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$")

results = []


def check(label, condition, detail=""):
    results.append(condition)
    print(("pass  " if condition else "FAIL  ") + label + ("" if condition else "  " + detail))


def values(text):
    """Every "name = value" line, the last one of a name winning."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def figure(found, name):
    text = found.get(name, "")
    return float(text) if NUMBER.match(text) else None


def near(label, found, name, wanted, tolerance):
    got = figure(found, name)
    check(f"{label}: {name} {wanted}", got is not None and abs(got - wanted) <= tolerance,
          f"read {found.get(name)!r}")


def no_figure(label, found, name):
    """A bench that could not measure prints no number under the name."""
    check(f"{label}: no {name}", figure(found, name) is None, f"read {found.get(name)!r}")


def read(path):
    with open(path) as handle:
        return handle.read()


def write(path, text, executable=False):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    if executable:
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)


# ============================================================================
# Decks with the circuit replaced
# ============================================================================
# The bench's own text is read at test time. Its cell includes are dropped,
# its bench includes are put in place, and stand-ins for the cells and the
# kit's subcircuits are added after the title line.

KIT_STANDINS = """
.param vdd=1.2 vref=1.0
.subckt sg13g2_buf_1 x a vdd vss
ecopy x 0 a 0 1
.ends
.subckt sg13g2_buf_2 x a vdd vss
ecopy x 0 a 0 1
.ends
.subckt cparasitic plus minus c=0
cwire plus minus {c}
.ends
.subckt cap_cmim plus minus w=1u l=1u
cunit plus minus {1.5e-3*w*l}
.ends
"""


def bench_text(relative):
    lines = []
    for line in read(os.path.join(ROOT, relative)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1].startswith("cells/"):
                continue
            if words[1].startswith("benches/"):
                lines += bench_text(words[1]).splitlines()
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def standin_deck(relative, standins):
    text = bench_text(relative)
    title, _, body = text.partition("\n")
    return title + "\n" + KIT_STANDINS + standins + "\n" + body


def run_deck(text, name="bench"):
    with tempfile.TemporaryDirectory(prefix="logic_deck_") as folder:
        path = os.path.join(folder, name + ".sp")
        write(path, text)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=120)
    return values(done.stdout)


def delayed(name, source, delay, invert=False):
    """name follows source delay later, through an ideal line; inverted if asked."""
    gain = "-2" if invert else "2"
    offset = "{vdd}" if invert else "0"
    return (f"edrive_{name} drive_{name} 0 {source} 0 1\n"
            f"rsource_{name} drive_{name} line_{name} 50\n"
            f"tline_{name} line_{name} 0 end_{name} 0 z0=50 td={delay}\n"
            f"rload_{name} end_{name} 0 50\n"
            f"boutput_{name} {name} 0 v={offset}+({gain})*v(end_{name})\n")


# ============================================================================
# sampler.sp and sampler_tg.sp
# ============================================================================
# The TG is a conductance that follows the input level, and its gates are
# az delayed by known times, so the opening reads the later gate.

def sampler_standins(conductance, on_ns, on_b_ns, on_source="az", on_b_rises=True):
    return (".subckt sampler vin vin_bus sample az vdda vssa\n"
            f"btg vin_bus vin i=(v(vin_bus)-v(vin))*({conductance})\n"
            + delayed("on", on_source, f"{on_ns}n")
            + delayed("on_b", "az", f"{on_b_ns}n", invert=on_b_rises)
            + ".ends\n"
            ".subckt preamp_switch az vdda vssa\n"
            + delayed("azs", "az", "3n")
            + ".ends\n"
            ".subckt coeladder_analog vin vref clk sample az bias_en ladder_en\n"
            "+ dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0 comp vdda vssa\n"
            "xsampler vin vin_bus sample az vdda vssa sampler\n"
            "cbus vin_bus vssa 1p\n"
            "xpreamp az vdda vssa preamp_switch\n"
            "rcomp comp vssa 1meg\n"
            ".ends\n")


def sampler_runs(deck):
    """Stand-in runs of one sampler deck: label -> figures."""
    conductance = "1/(1k*({}))".format
    cases = {
        "rising resistance, on_b first": (conductance("10+8*v(vin)"), 10, 7),
        "falling resistance, on first": (conductance("18-8*v(vin)"), 6, 12),
        "sharp minimum at mid-scale": (conductance("10+1e6*(v(vin)-0.5)*(v(vin)-0.5)"), 9, 9),
        "open TG": ("0", 10, 7),
        "on never falls": (conductance("10"), 10, 7, "vdda"),
        "on_b falls in place of rising": (conductance("10"), 10, 7, "az", False),
    }
    return {label: run_deck(standin_deck(deck, sampler_standins(*arguments)))
            for label, arguments in cases.items()}


def sampler_checks(deck, found):
    name = os.path.basename(deck)
    rising = found["rising resistance, on_b first"]
    near(f"{name} rising resistance", rising, "r_mid_kohm", 14, 0.01)
    near(f"{name} rising resistance", rising, "r_worst_kohm", 18, 0.01)
    near(f"{name} rising resistance", rising, "r_worst_at_v", 1.0, 0.001)
    near(f"{name} on 10 ns, on_b 7 ns", rising, "t_open_ns", 10, 0.3)
    falling = found["falling resistance, on first"]
    near(f"{name} falling resistance", falling, "r_mid_kohm", 14, 0.01)
    near(f"{name} falling resistance", falling, "r_worst_kohm", 18, 0.01)
    near(f"{name} falling resistance", falling, "r_worst_at_v", 0.0, 0.001)
    near(f"{name} on 6 ns, on_b 12 ns", falling, "t_open_ns", 12, 0.3)
    near(f"{name} sharp minimum at mid-scale", found["sharp minimum at mid-scale"], "r_mid_kohm", 10, 0.01)
    if name == "sampler.sp":
        near(f"{name} az switch 3 ns", rising, "az_switch_ns", 3, 0.3)
    for figure_name in ("r_mid_kohm", "r_worst_kohm"):
        no_figure(f"{name} open TG", found["open TG"], figure_name)
    for label in ("on never falls", "on_b falls in place of rising"):
        no_figure(f"{name} {label}", found[label], "t_open_ns")


# ============================================================================
# dac_drive.sp
# ============================================================================
# Each path of a leg is selected by ideal logic, as dac_drive selects it, and
# its gate follows the selection through two delays. With "and" a path turns
# off after the early delay and on after the late one, so every switching of
# the leg has a gap of late less early; with "or" the paths overlap by as
# much. The late delay can change at 1.45 us, between edges e7 and e8.

LEGS = {
    "b7": ("binary", "dp3"), "b6": ("binary", "dp2"), "b5": ("binary", "dp1"), "b4": ("binary", "dp0"),
    "term": ("term", None), "b3": ("ladder", "dl3"), "b2": ("ladder", "dl2"), "b1": ("ladder", "dl1"),
    "b0": ("ladder", "dl0"), "half": ("half", None),
}
PORTS = ("b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on "
         "b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on "
         "term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on "
         "b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate")


def leg_paths(kind, trial):
    """Selections of the vin or tap path (a), the reference path (b) and ground (c)."""
    sample = "(v(sample)/{vdd})"
    level = f"(v({trial})/{{vdd}})" if trial else None
    if kind == "binary":
        return {"a": sample, "b": f"(1-{sample})*{level}", "c": f"(1-{sample})*(1-{level})"}
    if kind == "term" or kind == "half":
        return {"a": sample, "c": f"(1-{sample})"}
    return {"a": f"(1-{sample})*{level}", "c": f"(1-(1-{sample})*{level})"}


def drive_standins(timing, stuck=None):
    """timing: leg -> (early ns, late ns before 1.45 us, late ns after, "and" or "or");
    stuck: leg -> {path: value}, selections held at 0 or 1."""
    lines = [".subckt dac_drive sample ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0", "+ " + PORTS + " vdda vssa"]
    for leg, (kind, trial) in LEGS.items():
        early, late_first, late_last, mode = timing.get(leg, (1, 3, 3, "and"))
        for path, expression in leg_paths(kind, trial).items():
            if path in (stuck or {}).get(leg, {}):
                expression = str(stuck[leg][path])
            name = f"{leg}_{path}"
            lines.append(f"bselect_{name} select_{name} 0 v={{vdd}}*{expression}")
            for tag, delay in (("early", early), ("first", late_first), ("last", late_last)):
                lines.append(delayed(f"{name}_{tag}", f"select_{name}", f"{delay}n").rstrip())
            late = f"(time < 1.45u ? v({name}_first) : v({name}_last))/{{vdd}}"
            early_level = f"v({name}_early)/{{vdd}}"
            if mode == "and":
                gate = f"{early_level}*{late}"
            else:
                gate = f"1-(1-{early_level})*(1-{late})"
            lines.append(f"bgate_{name} gate_{name} 0 v={gate}")
        if kind in ("binary", "term"):
            lines.append(f"bvin_on_{leg} {leg}_vin_on 0 v={{vdd}}*v(gate_{leg}_a)")
            lines.append(f"bvin_off_{leg} {leg}_vin_off 0 v={{vdd}}*(1-v(gate_{leg}_a))")
        else:
            lines.append(f"btap_on_{leg} {leg}_tap_on 0 v={{vdd}}*v(gate_{leg}_a)")
        if kind == "binary":
            lines.append(f"bref_off_{leg} {leg}_ref_off 0 v={{vdd}}*(1-v(gate_{leg}_b))")
        lines.append(f"bgnd_on_{leg} {leg}_gnd_on 0 v={{vdd}}*v(gate_{leg}_c)")
    lines += ["rgate ladder_gate ladder_en 1k", ".ends",
              ".subckt dac_core top vin_bus vref " + PORTS + " vdda vssa", "rtop top vssa 1g", ".ends"]
    return "\n".join(lines) + "\n"


def drive_case(timing, stuck=None):
    return run_deck(standin_deck("benches/dac/dac_drive.sp", drive_standins(timing, stuck)))


def drive_checks(label, found, wanted, tolerance=0.05):
    for name, value in wanted.items():
        near(f"dac_drive {label}", found, name, value, tolerance)


# ============================================================================
# Scripts run against stand-in tools
# ============================================================================
# The bench scripts run unchanged in a scratch project that holds copies of
# the benches and crafted flow results. The tools they call are replaced on
# PATH: sta by a Tcl stand-in that answers from crafted reports and runs the
# bench's own Tcl, vvp and ngspice by printing a crafted log, iverilog by
# writing an empty image.

FLOW_RESULT = os.path.join("build", "flow", "results", "ihp-sg13g2", "coeladder_seq", "base")
FLOW_REPORTS = os.path.join("build", "flow", "reports", "ihp-sg13g2", "coeladder_seq", "base")
FLOW_LOGS = os.path.join("build", "flow", "logs", "ihp-sg13g2", "coeladder_seq", "base")

TOOLS = {
    "sta": f'exec tclsh "{CASES}/sta_stub.tcl" "$@"\n',
    "iverilog": ('while [ $# -gt 0 ]; do\n'
                 '    if [ "$1" = -o ]; then : > "$2"; fi\n'
                 '    shift\n'
                 'done\n'),
    "vvp": ('for word in "$@"; do\n'
            '    case $word in +vcd=*) echo vcd > "${word#+vcd=}" ;; esac\n'
            'done\n'
            'sleep "${STUB_VVP_SLEEP:-0}"\n'
            'cat "$STUB_VVP_LOG"\n'
            'exit "${STUB_VVP_EXIT:-0}"\n'),
    "ngspice": ('part="$STUB_NGSPICE_LOGS/$(basename "$PWD")"\n'
                '[ ! -f "$part.sleep" ] || sleep "$(cat "$part.sleep")"\n'
                '[ ! -f "$part.log" ] || cat "$part.log"\n'
                '[ ! -f "$part.exit" ] || exit "$(cat "$part.exit")"\n'),
}


def scratch_project(folder, tools=("sta", "iverilog", "vvp")):
    """A project root with the benches, stand-in tools and crafted flow results."""
    root = os.path.join(folder, "project")
    shutil.copytree(os.path.join(ROOT, "benches"), os.path.join(root, "benches"))
    write(os.path.join(root, "cells", "coeladder_analog.spice"), "* stand-in\n")
    write(os.path.join(root, "model", "coeladder_analog_model.sv"), "// stand-in\n")
    write(os.path.join(root, FLOW_RESULT, "6_final.v"), "// stand-in\n")
    write(os.path.join(root, FLOW_RESULT, "6_final.spef"), "*SPEF stand-in\n")
    write(os.path.join(root, FLOW_REPORTS, "5_route_drc.rpt"), "")
    write(os.path.join(root, FLOW_LOGS, "5_2_route.log"), read(os.path.join(CASES, "route.log")))
    write(os.path.join(root, "kit", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                       "sg13g2_stdcell.spice"), "* stand-in\n")
    tools_folder = os.path.join(folder, "tools")
    for tool in tools:
        write(os.path.join(tools_folder, tool), "#!/usr/bin/env bash\n" + TOOLS[tool], executable=True)
    return root, tools_folder


def reports(folder, **changes):
    """A report folder of the crafted files, each changed by a function or replaced by text."""
    target = os.path.join(folder, "reports")
    os.makedirs(target, exist_ok=True)
    for name in ("power_report.txt", "activity_annotation.txt", "parasitic_annotation.txt", "nets.txt"):
        text = read(os.path.join(CASES, name))
        change = changes.get(name.replace(".", "_"))
        if callable(change):
            text = change(text)
        elif change is not None:
            text = change
        write(os.path.join(target, name), text)
    return target


def run_script(root, tools_folder, command, environment, timeout=60):
    env = dict(os.environ)
    env.update(environment)
    env["PATH"] = tools_folder + os.pathsep + env["PATH"]
    env["PDK_ROOT"] = os.path.join(root, "kit")
    done = subprocess.run(command, cwd=root, env=env, capture_output=True, text=True, timeout=timeout)
    return done.returncode, values(done.stdout), done.stdout + done.stderr


# ============================================================================
# sequencer_power.sh and sequencer_power.tcl
# ============================================================================

def sequencer_power(vvp_log=None, vvp_exit=0, **changes):
    with tempfile.TemporaryDirectory(prefix="logic_power_") as folder:
        root, tools = scratch_project(folder)
        log = os.path.join(folder, "vvp.log")
        write(log, read(os.path.join(CASES, "vvp_power.log")) if vvp_log is None else vvp_log)
        environment = {"STUB_REPORTS": reports(folder, **changes), "STUB_VVP_LOG": log,
                       "STUB_VVP_EXIT": str(vvp_exit)}
        return run_script(root, tools, ["bash", "benches/sequencer/sequencer_power.sh",
                                        os.path.join(folder, "run")], environment)


def sequencer_power_refused(label, **arguments):
    code, found, text = sequencer_power(**arguments)
    check(f"sequencer_power {label} fails", code != 0 and figure(found, "sequencer_uw") is None,
          f"exit {code}, sequencer_uw {found.get('sequencer_uw')!r}")


def sequencer_power_checks():
    code, found, text = sequencer_power()
    check("sequencer_power crafted report runs", code == 0, text[-300:])
    for name, wanted in (("sequencer_internal_uw", 1.5), ("sequencer_switching_uw", 0.41),
                         ("sequencer_leakage_uw", 0.03), ("sequencer_uw", 1.94),
                         ("sequencer_conversions", 12)):
        near("sequencer_power crafted report", found, name, wanted, 1e-4)

    def cut_before_total(text):
        return text[:text.index("Total")]

    def cut_in_total(text):
        return text[:text.index("1.940000e-06") + 6]

    def total_from_groups(text):
        return text.replace("1.940000e-06 100.0%", "1.310000e-06 100.0%")

    def garbled_total(text):
        return text.replace("4.100000e-07 3.000000e-08", "4.100000e-07 -")

    sequencer_power_refused("report cut before its total", power_report_txt=cut_before_total)
    sequencer_power_refused("report cut inside its total", power_report_txt=cut_in_total)
    sequencer_power_refused("total that is not the sum of its columns", power_report_txt=total_from_groups)
    sequencer_power_refused("garbled total", power_report_txt=garbled_total)
    sequencer_power_refused("empty report", power_report_txt="")
    sequencer_power_refused("pins without activity", activity_annotation_txt="vcd           530\nunannotated     5\n")
    sequencer_power_refused("no annotation count", activity_annotation_txt="vcd           535\n")
    sequencer_power_refused("no pin from the VCD", activity_annotation_txt="unannotated     0\n")
    sequencer_power_refused("wrong codes in the activity run",
                            vvp_log="conversions = 12\ncode_errors = 2\n")
    sequencer_power_refused("short activity run", vvp_log="conversions = 5\ncode_errors = 0\n")
    sequencer_power_refused("activity run without its counts", vvp_log="VCD info: dumpfile opened\n")
    sequencer_power_refused("activity run that stopped", vvp_exit=1)
    sequencer_power_refused("warning from sta",
                            activity_annotation_txt="Warning: no activity for clk\nvcd 535\nunannotated 0\n")


# ============================================================================
# sequencer_flow.sh and sequencer_flow.tcl
# ============================================================================

def sequencer_flow(slacks, route_log=None, drc_report="", annotation=None, checks=None):
    """slacks: corner -> (setup ns, hold ns), each a number or a text."""
    with tempfile.TemporaryDirectory(prefix="logic_flow_") as folder:
        root, tools = scratch_project(folder)
        if route_log is not None:
            write(os.path.join(root, FLOW_LOGS, "5_2_route.log"), route_log)
        write(os.path.join(root, FLOW_REPORTS, "5_route_drc.rpt"), drc_report)
        crafted = reports(folder)
        for corner, (setup, hold) in slacks.items():
            write(os.path.join(crafted, corner, "slack.txt"), f"max {setup} min {hold}\n")
            for name in ("nets.txt", "parasitic_annotation.txt"):
                shutil.copy(os.path.join(crafted, name), os.path.join(crafted, corner, name))
            if annotation is not None:
                write(os.path.join(crafted, corner, "parasitic_annotation.txt"), annotation)
            if checks is not None:
                write(os.path.join(crafted, corner, "report_checks.txt"), checks)
        environment = {"STUB_REPORTS": crafted, "SIGNOFF_DIR": os.path.join(folder, "run")}
        return run_script(root, tools, ["bash", "benches/sequencer/sequencer_flow.sh"], environment)


def flow_refused(label, slacks=None, **arguments):
    code, found, text = sequencer_flow(slacks or {"slow": (3.25, 0.42), "fast": (5.5, 0.13)}, **arguments)
    named = [name for name in ("violations", "setup_slack_ns", "hold_slack_ns") if figure(found, name) is not None]
    check(f"sequencer_flow {label} fails", code != 0 and not named,
          f"exit {code}, figures {named}")


def flow_checks():
    code, found, text = sequencer_flow({"slow": (3.25, 0.42), "fast": (5.5, 0.13)})
    check("sequencer_flow crafted reports run", code == 0, text[-300:])
    for name, wanted in (("violations", 0), ("route_drc", 0), ("antenna_nets", 0),
                         ("slow_setup_slack_ns", 3.25), ("fast_hold_slack_ns", 0.13),
                         ("setup_slack_ns", 3.25), ("hold_slack_ns", 0.13)):
        near("sequencer_flow worst at slow setup and fast hold", found, name, wanted, 1e-4)

    code, found, text = sequencer_flow({"slow": (6.5, 0.05), "fast": (2.75, 0.31)})
    for name, wanted in (("setup_slack_ns", 2.75), ("hold_slack_ns", 0.05)):
        near("sequencer_flow worst at fast setup and slow hold", found, name, wanted, 1e-4)

    code, found, text = sequencer_flow({"slow": (-1.5, 0.2), "fast": (4.0, -0.02)})
    for name, wanted in (("setup_slack_ns", -1.5), ("hold_slack_ns", -0.02)):
        near("sequencer_flow negative slacks", found, name, wanted, 1e-4)

    log = read(os.path.join(CASES, "route.log"))
    two = log.replace("Number of violations = 0.", "Number of violations = 2.")
    one_antenna = two.replace("Found 0 net violations", "Found 1 net violations")
    code, found, text = sequencer_flow({"slow": (3.25, 0.42), "fast": (5.5, 0.13)}, route_log=one_antenna,
                                       drc_report=read(os.path.join(CASES, "route_drc.rpt")))
    for name, wanted in (("route_drc", 2), ("antenna_nets", 1), ("violations", 3)):
        near("sequencer_flow last route count and antenna nets", found, name, wanted, 0)

    drc = read(os.path.join(CASES, "route_drc.rpt"))
    loaded = ("Found 2 unannotated drivers.\n clkload0/Y\n _120_/X\n"
              "Found 0 partially unannotated drivers.\n")
    cut = "Found 2 unannotated drivers.\n clkload0/Y\n"
    flow_refused("route log and report that disagree", drc_report=drc)
    flow_refused("route log without a violation count",
                 route_log="\n".join(line for line in log.splitlines() if "DRT-0199" not in line) + "\n")
    flow_refused("route log without its antenna count",
                 route_log="\n".join(line for line in log.splitlines() if "ANT-0002" not in line) + "\n")
    flow_refused("empty route log", route_log="")
    flow_refused("a loaded net without parasitics", annotation=loaded)
    flow_refused("a cut annotation report", annotation=cut)
    flow_refused("an annotation report without counts", annotation=" clkload0/Y\n")
    flow_refused("no constrained path", slacks={"slow": (1.0000000433293989e+39, 1.0000000433293989e+39),
                                                "fast": (5.5, 0.13)})
    flow_refused("a garbled slack", slacks={"slow": (3.25, 0.42), "fast": ("NaN", 0.13)})
    flow_refused("a corner without slack", slacks={"slow": (3.25, 0.42), "fast": ("", "")})
    flow_refused("a warning from sta", checks="Warning: There are 3 unconstrained endpoints.\n")


# ============================================================================
# icarus_bench.sh
# ============================================================================

def icarus(bench, name, log, vvp_exit=0):
    with tempfile.TemporaryDirectory(prefix="logic_icarus_") as folder:
        root, tools = scratch_project(folder)
        crafted = os.path.join(folder, "vvp.log")
        write(crafted, log)
        run = os.path.join(folder, "run")
        os.makedirs(run)
        environment = {"SIGNOFF_DIR": run, "STUB_VVP_LOG": crafted, "STUB_VVP_EXIT": str(vvp_exit)}
        return run_script(root, tools, ["bash", "benches/sequencer/icarus_bench.sh", bench, name], environment)


def icarus_checks():
    for bench, name in (("sequencer_tb", "failures"), ("reset_tb", "unknown_outputs")):
        log = read(os.path.join(CASES, bench + ".log"))
        code, found, text = icarus(bench, name, log)
        near(f"icarus_bench {bench} as crafted", found, name, 0, 0)
        code, found, text = icarus(bench, name, log.replace(f"{name} = 0", f"{name} = 3"))
        near(f"icarus_bench {bench} three found", found, name, 3, 0)
        cases = {
            "a run that stopped before its end": (log.replace(f"{name} = 0\n", ""), 0),
            "an empty log": ("", 0),
            "two figure lines": (log + f"{name} = 0\n", 0),
            "a garbled figure": (log.replace(f"{name} = 0", f"{name} = x"), 0),
            "a negative figure": (log.replace(f"{name} = 0", f"{name} = -1"), 0),
            "a simulator that failed": (log, 1),
        }
        for label, (text, exit_code) in cases.items():
            code, found, output = icarus(bench, name, text, exit_code)
            check(f"icarus_bench {bench} {label} fails", code != 0 and figure(found, name) is None,
                  f"exit {code}, {name} {found.get(name)!r}")


# ============================================================================
# power.sh and power.sp
# ============================================================================
# The converter is replaced by current loads on vdda and vref that follow the
# input ramp, with a large start-up current before 15 us. A load following
# the ramp averages to its value at the middle of the window, so the answer
# holds for any split of conversions 1 to 4 (19 us to 83 us, conversion k
# starting at 3 us + 16 us k) whose parts see the same stretch of the ramp.

RAMP_MIDDLE = 0.1 + 0.8 * ((19 + 83) / 2 - 0.5) / (85 - 0.5)
ANALOG_UW = 1.2 * (10 + 10 * RAMP_MIDDLE)
REFERENCE_UW = 1.0 * (2 + 4 * RAMP_MIDDLE)
SEQUENCER_UW = 1.94
LOADS = """
bload_analog vdda 0 i=(time < 15u ? 200u : 10u+10u*v(vin_s))
bload_reference vref 0 i=(time < 15u ? 50u : 2u+4u*v(vin_s))
"""


def power_deck(broken=False):
    lines = []
    for line in read(os.path.join(ROOT, "benches", "converter", "power.sp")).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" \
                and words[1] in ("coeladder_analog_top.spice", "converter.spice"):
            continue
        lines.append(line)
        if len(lines) == 1:
            lines.append(LOADS + ("xbroken vin 0 no_such_cell\n" if broken else ""))
    return "\n".join(lines) + "\n"


def processes_left(marker):
    """Processes whose command line or folder lies in the scratch folder."""
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit() or int(entry) == os.getpid():
            continue
        try:
            with open(f"/proc/{entry}/cmdline", "rb") as handle:
                command = handle.read().replace(b"\0", b" ").decode(errors="replace")
            folder = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        if marker in command or folder.startswith(marker):
            found.append(f"{entry} {command.strip()}")
    return found


def power_bench(deck=None, part_logs=None, vvp_sleep=0, **changes):
    """power.sh in a scratch project: the stand-in deck on ngspice, or crafted part logs."""
    with tempfile.TemporaryDirectory(prefix="logic_power_bench_") as folder:
        tools = ("sta", "iverilog", "vvp") + (("ngspice",) if part_logs is not None else ())
        root, tools_folder = scratch_project(folder, tools)
        write(os.path.join(root, "benches", "converter", "power.sp"), deck or power_deck())
        vvp_log = os.path.join(folder, "vvp.log")
        write(vvp_log, read(os.path.join(CASES, "vvp_power.log")))
        header = os.path.join(folder, "header.spice")
        write(header, ".param vdd=1.2 vref=1.0\n")
        netlist = os.path.join(folder, "cells.spice")
        write(netlist, "* stand-in\n")
        logs = os.path.join(folder, "part_logs")
        for name, text in (part_logs or {}).items():
            write(os.path.join(logs, name), text)
        run = os.path.join(folder, "run")
        os.makedirs(run)
        environment = {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "STUB_REPORTS": reports(folder, **changes), "STUB_VVP_LOG": vvp_log,
                       "STUB_VVP_SLEEP": str(vvp_sleep), "STUB_NGSPICE_LOGS": logs}
        code, found, text = run_script(root, tools_folder, ["bash", "benches/converter/power.sh"], environment)
        time.sleep(0.2)
        left = processes_left(folder)
        for entry in left:
            try:
                os.kill(int(entry.split()[0]), 15)
            except OSError:
                pass
    return code, found, text, left


def power_refused(label, **arguments):
    code, found, text, left = power_bench(**arguments)
    named = [name for name in ("analog_uw", "reference_uw", "total_uw") if figure(found, name) is not None]
    check(f"power {label} fails", code != 0 and not named, f"exit {code}, figures {named}")
    return left


PART_LOG = """Circuit: coeladder power
idd                 =  -1.0e-05 from=  1.900000e-05 to=  5.100000e-05
iref                =  -3.0e-06 from=  1.900000e-05 to=  5.100000e-05
analog_uw           =  1.200000e+01
reference_uw        =  3.000000e+00
analog_reference_uw =  1.500000e+01
"""


def power_checks():
    code, found, text, left = power_bench()
    check("power stand-in loads run", code == 0, text[-400:])
    near("power stand-in loads", found, "analog_uw", ANALOG_UW, 0.002 * ANALOG_UW)
    near("power stand-in loads", found, "reference_uw", REFERENCE_UW, 0.002 * REFERENCE_UW)
    near("power stand-in loads", found, "analog_reference_uw", ANALOG_UW + REFERENCE_UW, 0.002 * ANALOG_UW)
    near("power stand-in loads", found, "sequencer_uw", SEQUENCER_UW, 1e-4)
    near("power stand-in loads", found, "total_uw", ANALOG_UW + REFERENCE_UW + SEQUENCER_UW, 0.002 * ANALOG_UW)

    later = PART_LOG.replace("1.200000e+01", "1.400000e+01").replace("1.500000e+01", "1.700000e+01")
    code, found, text, left = power_bench(part_logs={"part0.log": PART_LOG, "part1.log": later})
    near("power crafted parts", found, "analog_uw", 13.0, 1e-4)
    near("power crafted parts", found, "total_uw", 16.0 + SEQUENCER_UW, 1e-4)

    clipped = PART_LOG.replace("to=  5.100000e-05", "to=  4.000000e-05")
    zero = PART_LOG.replace("-1.0e-05 from=  1.900000e-05 to=  5.100000e-05",
                            "0.000000e+00 from=  1.900000e-05 to=  1.800000e-05")
    failed = PART_LOG + " .meas tran iref avg i(vref) from=19u to=51u failed!\n"
    garbled = PART_LOG.replace("1.500000e+01", "nan")
    missing = PART_LOG.replace("reference_uw        =  3.000000e+00\n", "")
    power_refused("window cut short in one part", part_logs={"part0.log": PART_LOG, "part1.log": clipped})
    power_refused("window past the end of the run", part_logs={"part0.log": zero, "part1.log": PART_LOG})
    power_refused("failed measure", part_logs={"part0.log": PART_LOG, "part1.log": failed})
    power_refused("garbled figure", part_logs={"part0.log": garbled, "part1.log": PART_LOG})
    power_refused("figure missing from one part", part_logs={"part0.log": PART_LOG, "part1.log": missing})
    power_refused("one part's log missing", part_logs={"part0.log": PART_LOG})
    power_refused("empty logs", part_logs={"part0.log": "", "part1.log": ""})
    power_refused("sequencer report cut before its total",
                  power_report_txt=lambda text: text[:text.index("Total")])

    # a deck that ngspice refuses, while the sequencer's run is still going
    started = time.time()
    left = power_refused("transient that fails", deck=power_deck(broken=True), vvp_sleep=30)
    check("power transient that fails stops at once", time.time() - started < 20,
          f"took {time.time() - started:.1f} s")
    check("power transient that fails leaves no sequencer run", not left, "; ".join(left))

    # one part failing while the other still runs
    started = time.time()
    left = power_refused("part that fails beside a running one",
                         part_logs={"part0.log": PART_LOG, "part0.sleep": "30", "part1.log": "", "part1.exit": "1"})
    check("power part that fails stops at once", time.time() - started < 20, f"took {time.time() - started:.1f} s")
    check("power part that fails leaves no other part running", not left, "; ".join(left))


# ============================================================================
# Runs
# ============================================================================

started = time.time()
SAMPLER_DECKS = ("benches/sampler/sampler.sp", "benches/sampler/sampler_tg.sp")
DRIVE_CASES = {
    "every gap 2 ns": ({}, None),
    "b7 0.5 ns": ({"b7": (1, 1.5, 1.5, "and")}, None),
    "half 0.5 ns": ({"half": (1, 1.5, 1.5, "and")}, None),
    "b7 3 ns then 1 ns": ({"b7": (1, 4, 2, "and")}, None),
    "b7 1 ns then 3 ns": ({"b7": (1, 2, 4, "and")}, None),
    "b3 overlap 1 ns": ({"b3": (1, 2, 2, "or")}, None),
    "b2 tap never selected": ({}, {"b2": {"a": 0}}),
    "b2 never switches": ({}, {"b2": {"a": 0, "c": 1}}),
    "b5 ground held on": ({}, {"b5": {"c": 1}}),
}
# ============================================================================
# autozero.sh
# ============================================================================

AUTOZERO_FIGURES = {"single_db": "-1.3", "single_peak_db": "-1.1", "gain_db": "38.5", "ph_dc": "-180",
                    "ugf_hz": "8.9e+05", "ph_ugf": "-86.5", "pm_deg": "93.5"}


def autozero(log_text, netlist="extracted.spice"):
    """autozero.sh in a scratch project, its simulation answered by a crafted log."""
    with tempfile.TemporaryDirectory(prefix="logic_autozero_") as folder:
        root, tools_folder = scratch_project(folder, ("ngspice",))
        header = os.path.join(folder, "header.spice")
        write(header, ".param vdd=1.2\n")
        logs = os.path.join(folder, "part_logs")
        write(os.path.join(logs, "run.log"), log_text)
        run = os.path.join(folder, "run")
        os.makedirs(run)
        environment = {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": header, "STUB_NGSPICE_LOGS": logs,
                       "SIGNOFF_NETLIST": os.path.join(ROOT, "tests", "cases", "cell_benches",
                                                       "preamp_break", netlist)}
        return run_script(root, tools_folder, ["bash", "benches/comparator/autozero.sh"], environment)


def autozero_log(**changes):
    lines = []
    for name, value in AUTOZERO_FIGURES.items():
        value = changes.get(name, value)
        if value is not None:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def autozero_checks():
    code, found, text = autozero(autozero_log())
    check("autozero every figure passed through", code == 0 and all(
        figure(found, name) == float(value) for name, value in AUTOZERO_FIGURES.items()), text[-300:])
    code, found, text = autozero(autozero_log(pm_deg=None))
    check("autozero pm_deg missing fails", code != 0 and figure(found, "pm_deg") is None, f"exit {code}")
    code, found, text = autozero(autozero_log(pm_deg="nan"))
    check("autozero pm_deg garbled fails", code != 0 and figure(found, "pm_deg") is None, f"exit {code}")
    code, found, text = autozero(autozero_log(ugf_hz="failed"))
    check("autozero failed measure fails", code != 0 and figure(found, "pm_deg") is None, f"exit {code}")
    code, found, text = autozero(autozero_log(), netlist="finger_missing.spice")
    check("autozero netlist with a pair finger missing fails", code != 0 and figure(found, "pm_deg") is None,
          f"exit {code}")


# ============================================================================
# simulator slots of the command benches
# ============================================================================

def slot_checks():
    deck = os.path.join(ROOT, "benches", "common", "command_deck.sh")
    with tempfile.TemporaryDirectory(prefix="logic_slots_") as folder:
        env = dict(os.environ, SIGNOFF_DIR=folder, OMP_NUM_THREADS="1")
        env.pop("COELADDER_SLOTS", None)
        done = subprocess.run(["bash", "-c", f'source "{deck}"; echo "$slots"'], cwd=folder, env=env,
                              capture_output=True, text=True)
        cores = len(os.sched_getaffinity(0)) if os.cpu_count() is None else os.cpu_count()
        check("slots count every core under signoff's OMP_NUM_THREADS=1",
              done.stdout.strip() == str(cores), f"read {done.stdout.strip()!r} for {cores} cores")


with ThreadPoolExecutor(max_workers=2) as pool:
    sampler_futures = {deck: pool.submit(sampler_runs, deck) for deck in SAMPLER_DECKS}
    drive_futures = {label: pool.submit(drive_case, *arguments) for label, arguments in DRIVE_CASES.items()}

# ---- sampler decks -----------------------------------------------------------
for deck, future in sampler_futures.items():
    sampler_checks(deck, future.result())

# ---- dac_drive ---------------------------------------------------------------
drive = {label: future.result() for label, future in drive_futures.items()}
drive_checks("every gap 2 ns", drive["every gap 2 ns"],
             {"gap_ns": 2, "gap_b7_ns": 2, "gap_term_ns": 2, "gap_half_ns": 2, "changes": 40})
drive_checks("worst leg first", drive["b7 0.5 ns"], {"gap_ns": 0.5, "gap_b7_ns": 0.5, "gap_b6_ns": 2})
drive_checks("worst leg last", drive["half 0.5 ns"], {"gap_ns": 0.5, "gap_half_ns": 0.5, "gap_b0_ns": 2})
drive_checks("worst edge last", drive["b7 3 ns then 1 ns"], {"gap_ns": 1, "gap_b7_ns": 1})
drive_checks("worst edge first", drive["b7 1 ns then 3 ns"], {"gap_ns": 1, "gap_b7_ns": 1})
drive_checks("overlap reads negative", drive["b3 overlap 1 ns"], {"gap_ns": -1, "gap_b3_ns": -1})
drive_checks("a leg left on no path", drive["b2 tap never selected"], {"gap_b2_ns": -999, "gap_ns": -999}, 0)
drive_checks("a leg that never switches", drive["b2 never switches"], {"changes": 38, "gap_ns": -999}, 0)
drive_checks("two paths on at rest", drive["b5 ground held on"], {"gap_b5_ns": -999, "gap_ns": -999}, 0)

# ---- scripts -------------------------------------------------------------------
sequencer_power_checks()
autozero_checks()
slot_checks()
flow_checks()
icarus_checks()
power_checks()

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed in {time.time() - started:.0f} s")
sys.exit(0 if passed == len(results) else 1)

# ============================================================================
# rule_antenna.py  kit antenna deck on one cell
# ============================================================================
# Usage: $PYTHON_EXE layout/rule_antenna.py GDS [TOPCELL] [--deck DECK]
#
# The rules are section 7.1 of SG13G2 Layout Rules, as the kit's KLayout
# antenna deck checks them.

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import gds_input

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPORT_DIR = os.path.join(ROOT, "build", "rules")
DECK       = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "drc", "rule_decks", "antenna.drc")
TIME_OUT_S = 600

# Rules whose category every complete report lists, violations or not
RULES = ["Ant.a", "Ant.b_Metal1", "Ant.b_TopMetal2", "Ant.c", "Ant.d_Via1", "Ant.d_TopVia2",
         "Ant.e_Metal1", "Ant.e_TopMetal2", "Ant.f_Via1", "Ant.f_TopVia2", "Ant.g", "Ant.h", "Ant.i"]

USAGE = "usage: rule_antenna.py GDS [TOPCELL] [--deck DECK]"


class DeckError(Exception):
    pass


def run_deck(deck, gds, top, report, log):
    if not os.path.isfile(deck):
        raise DeckError(f"the antenna deck {deck} does not exist")
    for path in (report, log):
        if os.path.exists(path):
            os.remove(path)
    command = ["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"topcell={top}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "threads=1",
               "-rd", "run_mode=deep"]
    print("command  " + " ".join(command))
    try:
        process = subprocess.run(command, capture_output=True, text=True, timeout=TIME_OUT_S)
    except FileNotFoundError:
        raise DeckError("klayout is not on the PATH")
    except subprocess.TimeoutExpired:
        raise DeckError(f"the antenna deck ran over {TIME_OUT_S} s")
    if process.returncode != 0:
        first = (process.stderr.strip() or process.stdout.strip() or "no output").splitlines()[0]
        raise DeckError(f"klayout stopped with exit {process.returncode} ({first.strip()})")
    if not os.path.isfile(report):
        raise DeckError(f"the antenna deck wrote no report {report}")


def read_report(report, top):
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"the report {report} can't be parsed ({error})")
    if root.tag != "report-database":
        raise DeckError(f"{report} is no KLayout report database")
    if (root.findtext("top-cell") or "").strip() != top:
        raise DeckError(f"{report} is not on cell {top}")

    categories = root.find("categories")
    listed = set() if categories is None else {
        (category.findtext("name") or "").strip("'") for category in categories.iter("category")}
    missing = [rule for rule in RULES if rule not in listed]
    if missing:
        raise DeckError(f"{report} lacks the rules {', '.join(missing)}")

    # item: category, then the ratios that the deck attached
    items = []
    for item in root.iter("item"):
        category = (item.findtext("category") or "").strip("'")
        ratios = []
        for value in item.iter("value"):
            match = re.fullmatch(r"\[#(\w+)\] float: (\S+)", (value.text or "").strip())
            if match:
                ratios.append((match.group(1), float(match.group(2))))
        items.append((category, ratios))
    return items


def main(arguments):
    deck = DECK
    if "--deck" in arguments:
        at = arguments.index("--deck")
        if at + 1 >= len(arguments):
            print(USAGE, file=sys.stderr)
            return 2
        deck = arguments[at + 1]
        del arguments[at:at + 2]
    if len(arguments) not in (1, 2) or arguments[0] in ("-h", "--help"):
        print(USAGE, file=sys.stderr)
        return 2

    try:
        layout, cell = gds_input.open_top_cell(*arguments)
        os.makedirs(REPORT_DIR, exist_ok=True)
        report = os.path.join(REPORT_DIR, f"{cell.name}.antenna.lyrdb")
        log = os.path.join(REPORT_DIR, f"{cell.name}.antenna.log")
        run_deck(deck, os.path.abspath(arguments[0]), cell.name, report, log)
        items = read_report(report, cell.name)
    except (gds_input.InputError, DeckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # ---- report -------------------------------------------------------------
    print(f"report  {report}")
    print(f"antenna.violations = {len(items)}")
    for category, ratios in sorted(items):
        sums = [value for name, value in ratios if name.startswith("sum")]
        worst = f"  cumulative ratio {max(sums):.1f}" if sums else ""
        print(f"violation  {category}{worst}")
    return 1 if items else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

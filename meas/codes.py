# ============================================================================
# codes.py  reader for the model's output code files
# ============================================================================

import re
from dataclasses import dataclass

import numpy as np

CODE_MAX = 255
HEADER = re.compile(r"# coeladder (ramp|sine) draws=(\d+) points=(\d+)(?: cycles=(\d+))?")
HEADER_FORMS = ("'# coeladder ramp draws=D points=N' or "
                "'# coeladder sine draws=D points=N cycles=M'")
STRAY = re.compile(r"[^0-9\s-]")


class CodeFileError(Exception):
    pass


@dataclass
class CodeFile:
    path: str
    kind: str
    draws: int
    points: int
    cycles: int
    codes: np.ndarray


def quote(line, width=40):
    line = line.rstrip()
    return repr(line if len(line) <= width else line[:width] + "...")


def fail(path, line, message):
    raise CodeFileError(f"{path}:{line}: {message}")


# ---- header -----------------------------------------------------------------
def read_header(path, line, kind):
    match = HEADER.fullmatch(line.rstrip())
    if not match:
        fail(path, 1, f"the header line must read {HEADER_FORMS}, not {quote(line)}")
    found, draws, points, cycles = match.groups()
    draws, points = int(draws), int(points)

    if found == "ramp" and cycles is not None:
        fail(path, 1, "a ramp header takes no cycles")
    if found == "sine" and cycles is None:
        fail(path, 1, "a sine header needs cycles=M")
    if draws < 1 or points < 1:
        fail(path, 1, f"draws={draws} points={points}, both must be at least 1")
    if kind is not None and found != kind:
        fail(path, 1, f"a {found} file, where a {kind} file is needed")
    return found, draws, points, int(cycles) if cycles is not None else None


# ---- records ----------------------------------------------------------------
def first_bad_integer(path, lines):
    for number, line in enumerate(lines, start=2):
        for token in line.split():
            try:
                int(token)
            except ValueError:
                fail(path, number, f"{quote(token)} is not an integer")


def read_records(path, body, draws, points):
    match = STRAY.search(body)
    if match:
        index = body.count("\n", 0, match.start())
        line = body.split("\n")[index]
        fail(path, index + 2, f"{quote(line)} is not two integers")

    lines = body.rstrip().split("\n") if body.strip() else []
    fields = [line.split() for line in lines]
    widths = np.fromiter(map(len, fields), dtype=np.int64, count=len(fields))
    wrong = np.flatnonzero(widths != 2)
    if wrong.size:
        index = int(wrong[0])
        fail(path, index + 2, f"expected two integers 'DRAW CODE', found {quote(lines[index])}")

    expected = draws * points
    if len(lines) < expected:
        fail(path, len(lines) + 1, f"the file ends after {len(lines)} of the {expected} "
             f"code lines that draws={draws} points={points} give, it is truncated")
    if len(lines) > expected:
        fail(path, expected + 2, f"more than the {expected} code lines that "
             f"draws={draws} points={points} give")

    # A file cut inside its last line can still hold the right number of
    # lines, so the last record must end in a line break.
    if not body.rstrip(" \t\r").endswith("\n"):
        fail(path, expected + 1, "the last line has no line break, the file is cut short")

    try:
        values = np.fromiter(map(int, body.split()), dtype=np.int64, count=2 * expected)
    except ValueError:
        first_bad_integer(path, lines)
        raise
    draw, code = values[0::2], values[1::2]

    # order and range
    due = np.repeat(np.arange(draws), points)
    order = np.flatnonzero(draw != due)
    outside = np.flatnonzero((code < 0) | (code > CODE_MAX))
    if order.size and (not outside.size or order[0] <= outside[0]):
        index = int(order[0])
        fail(path, index + 2, f"draw index {draw[index]} where {due[index]} is due "
             f"({points} lines for each draw, from 0 to {draws - 1} in order)")
    if outside.size:
        index = int(outside[0])
        fail(path, index + 2, f"code {code[index]} is outside 0 to {CODE_MAX}")
    return code.reshape(draws, points)


# ---- file -------------------------------------------------------------------
def read_codes(path, kind=None):
    """Codes of one file as an array of draws by points. kind, when given,
    is the record kind ('ramp' or 'sine') that the header must name."""
    try:
        with open(path, encoding="ascii", errors="replace", newline="") as handle:
            text = handle.read()
    except OSError as error:
        raise CodeFileError(f"{path}: {error.strerror}") from None

    if not text.strip():
        fail(path, 1, "the file is empty, no header line")
    header, _, body = text.partition("\n")
    found, draws, points, cycles = read_header(path, header, kind)
    codes = read_records(path, body, draws, points)
    return CodeFile(path, found, draws, points, cycles, codes)

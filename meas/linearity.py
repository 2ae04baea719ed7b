# ============================================================================
# linearity.py  DNL and INL by code density from a ramp
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from meas.codes import CODE_MAX, CodeFileError, read_codes

INNER = np.arange(1, CODE_MAX)


class LinearityError(Exception):
    pass


@dataclass
class Worst:
    value: float
    draw: int
    code: int


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: Worst
    worst_inl: Worst


def histograms(codes):
    draws = codes.shape[0]
    offset = codes + (CODE_MAX + 1) * np.arange(draws)[:, None]
    counts = np.bincount(offset.ravel(), minlength=draws * (CODE_MAX + 1))
    return counts.reshape(draws, CODE_MAX + 1)


def worst(values):
    draw, column = np.unravel_index(np.argmax(np.abs(values)), values.shape)
    return Worst(float(values[draw, column]), int(draw), int(INNER[column]))


def measure(codes):
    """DNL and INL of codes 1 to 254 for every draw of a ramp (draws by points)."""
    counts = histograms(np.asarray(codes))

    # over-range
    for end in (0, CODE_MAX):
        short = np.flatnonzero(counts[:, end] == 0)
        if short.size:
            raise LinearityError(f"draw {short[0]} never reads code {end}, "
                                 "so the ramp does not over-range that end")
    inner = counts[:, INNER]
    empty = np.flatnonzero(inner.sum(axis=1) == 0)
    if empty.size:
        raise LinearityError(f"draw {empty[0]} reads no code between 1 and {CODE_MAX - 1}")

    # The end codes hold the over-range, so the mean width is taken over codes
    # 1 to 254 alone. INL_k is the sum of DNL_1 to DNL_k, the error of the
    # upper transition of code k against the line through the first and last
    # transitions (endpoint fit).
    dnl = inner / inner.mean(axis=1, keepdims=True) - 1
    inl = np.cumsum(dnl, axis=1)
    return Linearity(dnl, inl, worst(dnl), worst(inl))


def write_table(result, path):
    worst_dnl = result.dnl[result.worst_dnl.draw]
    worst_inl = result.inl[result.worst_inl.draw]
    columns = [INNER, worst_dnl, worst_inl,
               result.dnl.min(axis=0), result.dnl.max(axis=0),
               result.inl.min(axis=0), result.inl.max(axis=0)]
    with open(path, "w") as handle:
        handle.write("code,dnl_worst_draw,inl_worst_draw,dnl_min,dnl_max,inl_min,inl_max\n")
        for row in zip(*columns):
            handle.write(f"{row[0]}," + ",".join(f"{value:.6f}" for value in row[1:]) + "\n")


# ---- command line -----------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.linearity",
        description="Worst DNL and INL over the draws of a ramp code file.")
    parser.add_argument("file", help="ramp code file")
    parser.add_argument("--table", metavar="OUT.csv",
                        help="per-code DNL and INL of the worst draws and their envelope")
    args = parser.parse_args(argv)

    try:
        result = measure(read_codes(args.file, "ramp").codes)
        if args.table:
            write_table(result, args.table)
    except CodeFileError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    except LinearityError as error:
        print(f"linearity: {args.file}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"linearity: {args.table}: {error.strerror}", file=sys.stderr)
        return 1

    for name, worst_case in (("dnl", result.worst_dnl), ("inl", result.worst_inl)):
        print(f"{name}_lsb = {abs(worst_case.value):.6g}")
        print(f"{name}_draw = {worst_case.draw}")
        print(f"{name}_code = {worst_case.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

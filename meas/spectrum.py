# ============================================================================
# spectrum.py  SNDR of a coherent sine by FFT
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from meas.codes import CODE_MAX, CodeFileError, read_codes

FULL_SCALE_POWER = ((CODE_MAX + 1) / 2) ** 2 / 2


class SpectrumError(Exception):
    pass


@dataclass
class Spectrum:
    points: int
    power: np.ndarray
    sndr_db: np.ndarray
    worst_draw: int


def check_plan(points, cycles):
    if cycles % 2 == 0 or math.gcd(cycles, points) != 1:
        raise SpectrumError(f"cycles={cycles} must be odd and prime to points={points} "
                            "for coherent sampling")
    if not 0 < cycles < points / 2:
        raise SpectrumError(f"cycles={cycles} must lie between 0 and points/2 = {points / 2:g}")


def bin_powers(codes):
    """One-sided power of bins 0 to N/2 in codes squared, so a sine of
    amplitude A reads A**2 / 2 in its bin."""
    points = codes.shape[1]
    power = np.abs(np.fft.rfft(codes, axis=1) / points) ** 2
    power[:, 1:] *= 2

    # The Nyquist bin of an even record has no mirror image.
    if points % 2 == 0:
        power[:, -1] /= 2
    return power


def measure(codes, cycles):
    """SNDR of every draw of a coherent sine (draws by points) at bin cycles."""
    codes = np.asarray(codes, dtype=float)
    check_plan(codes.shape[1], cycles)
    power = bin_powers(codes)

    # signal against the rest
    signal = power[:, cycles]
    rest = np.delete(power[:, 1:], cycles - 1, axis=1).sum(axis=1)
    for draw in range(len(power)):
        if signal[draw] == 0 or rest[draw] == 0:
            part = "signal" if signal[draw] == 0 else "noise or distortion"
            raise SpectrumError(f"draw {draw} holds no {part}, so its SNDR is not finite")
    sndr = 10 * np.log10(signal / rest)
    return Spectrum(codes.shape[1], power, sndr, int(np.argmin(sndr)))


def write_table(result, path):
    power = result.power[result.worst_draw] / FULL_SCALE_POWER

    # Empty bins are held at -300 dBFS to keep the table finite.
    dbfs = 10 * np.log10(np.maximum(power, 1e-30))
    with open(path, "w") as handle:
        handle.write("bin,f_over_fs,dbfs\n")
        for index in range(1, len(power)):
            handle.write(f"{index},{index / result.points:.6f},{dbfs[index]:.3f}\n")


# ---- command line -----------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.spectrum",
        description="Worst SNDR over the draws of a coherent sine code file.")
    parser.add_argument("file", help="sine code file")
    parser.add_argument("--table", metavar="OUT.csv", help="spectrum of the worst draw in dBFS")
    args = parser.parse_args(argv)

    try:
        record = read_codes(args.file, "sine")
        result = measure(record.codes, record.cycles)
        if args.table:
            write_table(result, args.table)
    except CodeFileError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    except SpectrumError as error:
        print(f"spectrum: {args.file}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"spectrum: {args.table}: {error.strerror}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db[result.worst_draw]:.6g}")
    print(f"sndr_draw = {result.worst_draw}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

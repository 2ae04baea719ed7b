#!/usr/bin/env python3
# ============================================================================
# write_cases.py  writes the code-file test cases beside it
# ============================================================================
"""The header line of a code file has a fixed form and takes no note, so the
cases are listed in README.md here. Transitions are kept on a grid of 1/16
LSB, half a ramp step, so that every ramp point lies clear of a transition
and the histograms are exact."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CODES = 256

# ---- ramp plan --------------------------------------------------------------
STEPS_PER_LSB = 8
OVER_RANGE = 1
RAMP_POINTS = (CODES + 2 * OVER_RANGE) * STEPS_PER_LSB
GRID = 2 * STEPS_PER_LSB

# ---- sine plan --------------------------------------------------------------
SINE_POINTS = 1024
NOISE_POINTS = 4096
CYCLES = 67
PHASE = 0.1
DITHER_SEED = 1


def write_text(name, text):
    with open(os.path.join(HERE, name + ".txt"), "w", newline="") as handle:
        handle.write(text)


def write(name, header, draws):
    body = "".join(f"{draw} {code}\n" for draw, codes in enumerate(draws) for code in codes)
    write_text(name, header + "\n" + body)


def write_ramp(name, draws):
    write(name, f"# coeladder ramp draws={len(draws)} points={RAMP_POINTS}", draws)


def write_sine(name, draws, cycles=CYCLES):
    points = len(draws[0])
    write(name, f"# coeladder sine draws={len(draws)} points={points} cycles={cycles}", draws)


# ---- ramps ------------------------------------------------------------------
def ramp_grid():
    """Ramp points in grid units, from 1 LSB below code 0 to 1 LSB above 255."""
    return 2 * np.arange(RAMP_POINTS) + 1 - GRID * OVER_RANGE


def transitions(shifts=None):
    """Transitions T_1 to T_255 in grid units, ideal at k LSB, each moved by
    shifts[k] LSB."""
    edges = np.arange(1, CODES) * GRID
    for code, shift in (shifts or {}).items():
        edges[code - 1] += round(shift * GRID)
    return edges


def convert(edges):
    return np.searchsorted(edges, ramp_grid(), side="right")


def successive_approximation(weights):
    """A binary search against the DAC with weights[b] LSB on bit b, the
    comparator keeping a bit where the input lies at or above the trial."""
    level = ramp_grid()
    code = np.zeros(RAMP_POINTS, dtype=int)
    dac = np.zeros(RAMP_POINTS, dtype=int)
    for bit in range(7, -1, -1):
        trial = dac + weights[bit] * GRID
        keep = level >= trial
        dac = np.where(keep, trial, dac)
        code |= keep.astype(int) << bit
    return code


def ramp_unaligned():
    """An ideal quantizer under a ramp of 8.14 points per code, off the grid."""
    points = RAMP_POINTS + 37
    level = -OVER_RANGE + (np.arange(points) + 0.5) * (CODES + 2 * OVER_RANGE) / points
    return np.clip(np.floor(level), 0, CODES - 1).astype(int), points


BINARY = [1 << bit for bit in range(8)]
WIDE = {101: 0.5}
BOW = {61: 0.25, 62: 0.5, 63: 0.75, 64: 1.0, 65: 0.75, 66: 0.5, 67: 0.25}

write_ramp("ramp_ideal", [convert(transitions())])
write_ramp("ramp_wide_100", [convert(transitions(WIDE))])
write_ramp("ramp_narrow_100", [convert(transitions({101: -0.5}))])
write_ramp("ramp_swap_b5_b4", [successive_approximation(
    [1, 2, 4, 8, 32, 16, 64, 128])])
write_ramp("ramp_swap_b3_b2", [successive_approximation(
    [1, 2, 8, 4, 16, 32, 64, 128])])
write_ramp("ramp_dnl_first", [convert(transitions(WIDE)), convert(transitions()),
                              convert(transitions(BOW))])
write_ramp("ramp_dnl_last", [convert(transitions(BOW)), convert(transitions()),
                             convert(transitions(WIDE))])

# The search against binary weights must give the ideal transfer.
assert (successive_approximation(BINARY) == convert(transitions())).all()

codes, points = ramp_unaligned()
write("ramp_unaligned", f"# coeladder ramp draws=1 points={points}", [codes])

# A ramp that ends inside code 254.
short = convert(transitions())[: RAMP_POINTS - 2 * STEPS_PER_LSB - STEPS_PER_LSB // 2]
write("ramp_short", f"# coeladder ramp draws=1 points={len(short)}", [short])


# ---- sines ------------------------------------------------------------------
def sine(points, amplitude=128.0, dither=None, cycles=CYCLES):
    phase = 2 * np.pi * cycles * np.arange(points) / points + PHASE
    level = 128 + amplitude * np.sin(phase)
    if dither is not None:
        level = level + dither
    return np.clip(np.floor(level), 0, CODES - 1).astype(int)


def rectangular_dither(points):
    return np.random.default_rng(DITHER_SEED).uniform(-0.5, 0.5, points)


write_sine("sine_ideal", [sine(SINE_POINTS)])
write_sine("sine_half", [sine(SINE_POINTS, amplitude=64.0)])
write_sine("sine_dither", [sine(NOISE_POINTS, dither=rectangular_dither(NOISE_POINTS))])
draws = [sine(SINE_POINTS, amplitude=64.0),
         sine(SINE_POINTS, dither=rectangular_dither(SINE_POINTS)),
         sine(SINE_POINTS)]
write_sine("sine_worst_first", draws)
write_sine("sine_worst_last", draws[::-1])
write_sine("sine_even_cycles", [sine(16, cycles=4)], cycles=4)


# ---- files that must be refused ---------------------------------------------
SMALL = "# coeladder ramp draws=2 points=4\n"
GOOD = "0 0\n0 1\n0 254\n0 255\n1 0\n1 2\n1 253\n1 255\n"

write_text("bad_empty", "")
write_text("bad_no_header", GOOD)
write_text("bad_header", "# coeladder ramp draws=2 samples=4\n" + GOOD)
write_text("bad_sine_header", "# coeladder sine draws=2 points=4\n" + GOOD)
write_text("bad_truncated", SMALL + GOOD[:GOOD.index("1 253")])
write_text("bad_cut_line", SMALL + GOOD[:-3])
write_text("bad_extra", SMALL + GOOD + "1 255\n")
write_text("bad_text", SMALL + GOOD.replace("0 254", "0 25a"))
write_text("bad_fields", SMALL + GOOD.replace("0 254", "0 254 1"))
write_text("bad_range", SMALL + GOOD.replace("1 253", "1 256"))
write_text("bad_negative", SMALL + GOOD.replace("1 2\n", "1 -2\n"))
write_text("bad_order", SMALL + GOOD.replace("0 254", "1 254"))
write_text("good_small", SMALL + GOOD.replace("\n", "  \r\n") + "\n \n")

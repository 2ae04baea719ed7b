# ============================================================================
# datasheet_plots.py  datasheet plots from model and transistor runs
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image, PngImagePlugin

ROOT        = Path(__file__).resolve().parents[2]
CORNERS     = ("tt", "ss", "ff")
SAMPLE_RATE = 62.5e3
LIMIT_LSB   = 0.5
DPI         = 100
MAX_BYTES   = 100_000

COLORS     = {"tt": "#1f5fa8", "ss": "#b8412c", "ff": "#2a8a3e"}
WAVE_NODES = ("v(xadc.top)", "v(clk)", "v(az)", "v(sample)", "v(word)")

plt.rcParams.update({
    "font.size":        8,
    "axes.titlesize":   8.5,
    "axes.labelsize":   8,
    "legend.fontsize":  7,
    "xtick.labelsize":  7,
    "ytick.labelsize":  7,
    "axes.grid":        True,
    "grid.linewidth":   0.4,
    "grid.alpha":       0.5,
    "lines.linewidth":  0.9,
})


# ---- run folders ------------------------------------------------------------
def figures(run):
    """name = value lines of a run's command.log."""
    values = {}
    log = run / "command.log"
    for line in log.read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_csv(path):
    return np.genfromtxt(path, delimiter=",", names=True)


def model_run(out, corner):
    run = out / "spec" / "model" / corner
    for name in ("linearity.csv", "spectrum.csv", "command.log"):
        if not (run / name).is_file():
            sys.exit(f"datasheet_plots: {run / name} is missing")
    return run


def label(out):
    return os.path.relpath(out, ROOT) if out.is_absolute() else str(out)


# ---- output -----------------------------------------------------------------
def save(figure, path, source):
    metadata = {"Software": "doc/plots/datasheet_plots.py (make plots)", "Source": source}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)

    # Line plots use few colours, so an adaptive palette keeps them small.
    if path.stat().st_size > MAX_BYTES:
        text = PngImagePlugin.PngInfo()
        for key, value in metadata.items():
            text.add_text(key, value)
        image = Image.open(path).convert("RGB")
        image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True,
                                                                         pnginfo=text)

    width, height = Image.open(path).size
    print(f"{label(path)}: {width} x {height} px, {path.stat().st_size // 1000} kB")


def footnote(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6.5, color="#444444", ha="left", va="bottom")
    return text


# ---- DNL and INL ------------------------------------------------------------
def plot_linearity(out, image):
    figure, axes = plt.subplots(len(CORNERS), 2, figsize=(7.6, 6.6), sharex=True)
    summary = {}

    for row, corner in enumerate(CORNERS):
        run = model_run(out, corner)
        table = read_csv(run / "linearity.csv")
        values = figures(run)
        summary[corner] = values
        color = COLORS[corner]

        for column, (name, figure_name) in enumerate((("dnl", "dnl_lsb"), ("inl", "inl_lsb"))):
            axis = axes[row, column]
            axis.fill_between(table["code"], table[f"{name}_min"], table[f"{name}_max"],
                              step="mid", color=color, alpha=0.25, linewidth=0,
                              label="envelope of 200 draws")
            axis.step(table["code"], table[f"{name}_worst_draw"], where="mid",
                      color=color, linewidth=0.7, label="worst draw")
            for limit in (-LIMIT_LSB, LIMIT_LSB):
                axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
            axis.set_xlim(0, 256)
            axis.set_ylim(-0.75, 0.75)
            axis.set_xticks(range(0, 257, 32))
            axis.set_title(f"{name.upper()} at {corner}, worst |{name.upper()}| "
                           f"{values[figure_name]:.3f} LSB")
            axis.set_ylabel(f"{name.upper()} (LSB)")
            if row == len(CORNERS) - 1:
                axis.set_xlabel("code")

    axes[0, 0].plot([], [], color="black", linestyle="--", linewidth=0.8, label="limit ±0.5 LSB")
    handles, names = axes[0, 0].get_legend_handles_labels()
    figure.tight_layout(rect=(0, 0.025, 1, 0.96))
    figure.legend(handles, names, loc="upper center", ncol=3, frameon=False,
                  bbox_to_anchor=(0.5, 1.0))
    source = footnote(figure, f"model, 200 draws, parameters from the extracted core, "
                              f"run {label(out)}")
    save(figure, image, source)
    return summary


# ---- spectrum ---------------------------------------------------------------
def plot_spectrum(out, image, corner="tt"):
    run = model_run(out, corner)
    table = read_csv(run / "spectrum.csv")
    values = figures(run)
    frequency = table["f_over_fs"] * SAMPLE_RATE / 1e3
    signal = int(np.argmax(table["dbfs"]))

    # Empty bins are held at -300 dBFS by the table and are left out.
    power = np.where(table["dbfs"] > -299, table["dbfs"], np.nan)

    figure, axis = plt.subplots(figsize=(7.6, 3.6))
    axis.plot(frequency, power, color=COLORS[corner], linewidth=0.8,
              label=f"worst draw of 200, SNDR {values['sndr_db']:.2f} dB")
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz) at 62.5 kS/s")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Output spectrum at {corner}, full-scale sine at {frequency[signal]:.2f} kHz, "
                   f"{2 * len(table)} points")
    axis.legend(loc="upper right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    source = footnote(figure, f"model, 200 draws, parameters from the extracted core, "
                              f"run {label(out)}")
    save(figure, image, source)
    return values


# ---- top plate over one conversion ------------------------------------------
def rerun_deck(out, run, deck_name, work):
    """Run the deck kept in a first_conversion run folder again, writing waveforms."""
    work.mkdir(parents=True, exist_ok=True)
    data = work / "waves.txt"
    deck = run / deck_name
    if data.is_file() and data.stat().st_mtime > deck.stat().st_mtime:
        return data

    # deck, its cells and the sequencer link that signoff wrote
    for entry in run.iterdir():
        if ".log" in entry.name or entry.is_dir() and not entry.is_symlink():
            continue
        target = work / entry.name
        if target.is_symlink() or target.exists():
            target.unlink()
        if entry.is_symlink():
            target.symlink_to(os.readlink(entry))
        else:
            shutil.copy(entry, target)
    shutil.copy(out / "spice" / ".spiceinit", work / ".spiceinit")

    # ngspice lowers the case of a d_cosim path, so a sequencer named from
    # the worktree is linked in under a lower-case name.
    text = deck.read_text()
    if "$ROOT/build/sim/coeladder_seq.vvp" in text:
        link = work / "coeladder_seq.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(ROOT / "build" / "sim" / "coeladder_seq.vvp")
        text = text.replace("$ROOT/build/sim/coeladder_seq.vvp", "./coeladder_seq.vvp")
    text = re.sub(r"(?im)^\.save\b.*$", ".save " + " ".join(WAVE_NODES), text)
    control = "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {data.name} " + " ".join(WAVE_NODES),
        "quit",
        ".endc",
        ".end",
    ])
    text = re.sub(r"(?im)^\.end\s*\Z", control + "\n", text.rstrip() + "\n")
    (work / deck_name).write_text(text)

    # Interactive mode with stdin closed, because batch mode runs the
    # control block before the deck's own analysis.
    data.unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(work / "waves.log", "w") as log, open(os.devnull) as nothing:
        status = subprocess.run(["ngspice", deck_name], cwd=work, env=environment,
                                stdin=nothing, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not data.is_file():
        sys.exit(f"datasheet_plots: ngspice wrote no {data}, see {work / 'waves.log'}")
    return data


def plot_top_plate(out, code, work, image, corner="tt"):
    bench = out / "spec" / "first_conversion"
    folders = [bench / corner / f"code={code}", *sorted(bench.glob(f"{corner}_code_{code}*")),
               bench / corner]
    run = next((folder for folder in folders if folder.is_dir()), None)
    if run is None:
        sys.exit(f"datasheet_plots: no run of code {code} at {corner} under {bench}")
    decks = sorted(run.glob("*.sp"))
    if not decks:
        sys.exit(f"datasheet_plots: no deck in {run}")
    data = rerun_deck(out, run, decks[0].name, work)

    waves = np.genfromtxt(data, names=True)
    columns = waves.dtype.names
    time = waves[columns[0]] * 1e6
    top, clock, az, sample, word = (waves[name] for name in columns[1:6])
    final = int(round(word[np.searchsorted(time, 17.5)]))

    figure, axes = plt.subplots(3, 1, figsize=(7.6, 5.4), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.6, 1.2]})

    # top plate, with the level held when az opens
    vdd = max(clock.max(), 1e-3)
    axes[0].plot(time, top, color=COLORS[corner], linewidth=0.9, label="v(xadc.top)")
    falls = np.flatnonzero((az[:-1] > 0.5 * vdd) & (az[1:] <= 0.5 * vdd) & (time[1:] > 1))
    if falls.size:
        held = top[falls[0]]
        axes[0].axhline(held, color="black", linestyle="--", linewidth=0.7,
                        label=f"level at az fall, {held:.3f} V")
    axes[0].set_ylabel("top plate (V)")
    axes[0].set_title(f"First conversion after enable at {corner}, input {code}/256 V, "
                      f"code read {final}")
    axes[0].legend(loc="upper right")

    # phases, drawn as logic traces stacked one above the other
    phases = {"sample": sample, "az": az, "clk": clock}
    for level, trace in enumerate(phases.values()):
        axes[1].plot(time, 1.4 * level + trace / vdd, color="black", linewidth=0.7)
    axes[1].set_yticks([1.4 * level + 0.5 for level in range(len(phases))])
    axes[1].set_yticklabels(list(phases))
    axes[1].set_ylim(-0.2, 4.0)
    axes[1].grid(axis="y", visible=False)

    # output word
    axes[2].plot(time, word, color="black", linewidth=0.9, drawstyle="steps-post")
    axes[2].set_ylabel("dout")
    axes[2].set_ylim(-10, 270)
    axes[2].set_yticks([0, 64, 128, 192, 256])
    axes[2].annotate(f"{final}", (time[-1], final), xytext=(-4, 4), textcoords="offset points",
                     ha="right", va="bottom", fontsize=7)
    axes[2].set_xlabel("time (µs)")
    axes[2].set_xlim(0, time[-1])

    figure.tight_layout(rect=(0, 0.03, 1, 1))
    source = footnote(figure, f"transistors, extracted dac_core, first_conversion code {code}, "
                              f"{corner}, run {label(out)}")
    save(figure, image, source)
    return final, float(top[time > 1].min()), float(top[time > 1].max())


# ---- command line -----------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim output folders.")
    parser.add_argument("--model", type=Path, required=True,
                        help="--out folder of the model bench at tt, ss and ff")
    parser.add_argument("--first-conversion", type=Path, required=True,
                        help="--out folder of the first_conversion bench at tt")
    parser.add_argument("--code", type=int, default=165)
    parser.add_argument("--work", type=Path, default=Path("build/plots/waves"),
                        help="folder for the re-run deck and its waveforms")
    parser.add_argument("--img", type=Path, default=Path("doc/img"))
    args = parser.parse_args(argv)

    args.img.mkdir(parents=True, exist_ok=True)
    summary = plot_linearity(args.model, args.img / "dnl_inl.png")
    plot_spectrum(args.model, args.img / "spectrum.png")
    final, low, high = plot_top_plate(args.first_conversion, args.code, args.work.resolve(),
                                      args.img / "top_plate.png")

    for corner in CORNERS:
        values = summary[corner]
        print(f"{corner}: dnl_lsb {values['dnl_lsb']:.4f}  inl_lsb {values['inl_lsb']:.4f}  "
              f"sndr_db {values['sndr_db']:.2f}")
    print(f"first_conversion code {args.code}: read {final}, top plate {low:.3f} to {high:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

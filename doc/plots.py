"""The datasheet's curves, from the run folders of a sign-off run.

    python3 doc/plots.py [RUN [PLOT ...]]     RUN defaults to build/signoff/codawake, the folder of `signoff run`
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)


def run_file(run, bench, corner, name):
    """The file of one bench at one corner; the nominal run's folder has the shortest name."""
    found = sorted((run / "spec" / bench).glob(f"{corner}*/{name}"), key=lambda path: len(str(path)))
    if not found:
        raise SystemExit(f"no {name} of the {bench} bench at {corner} under {run}")
    return found[0]


def columns(path):
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)
    plt.close(figure)
    print(f"wrote doc/{name}")


def tuning(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(run_file(run, "dco", corner, "tuning.csv"))
        code = table["coarse"] + table["fine"] / 32
        order = np.argsort(code)
        axes.plot(code[order], table["lo_mhz"][order], ".", ms=3, color=COLOURS[corner], label=corner)
    axes.axhspan(396, 408, color="0.85", label="396 to 408 MHz")
    axes.set_xlabel("coarse code + fine code / 32")
    axes.set_ylabel("LO (MHz)")
    axes.legend(fontsize=8)
    save(figure, "tuning.png")


def model_curves(run, name, x, y, plot, xlabel, ylabel, shade=None, level=None, edge=None, ylim=None):
    """One model curve a corner, from each corner's model run."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(run_file(run, "model", corner, f"{name}.csv"))
        values = np.maximum(table[y], 1e-12) if plot == "semilogy" else table[y]
        getattr(axes, plot)(table[x], values, color=COLOURS[corner], label=corner)
    if shade:
        axes.axvspan(*shade, color="0.85", label="IF band")
    if level is not None:
        axes.axhline(level, color="k", lw=0.8, ls="--")
    if edge is not None:
        axes.axvline(edge, color="k", lw=0.8, ls=":")
    if ylim:
        axes.set_ylim(*ylim)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8)
    save(figure, f"{name}.png")


def gain(run):
    model_curves(run, "gain_if", "if_mhz", "gain_db", "semilogx", "IF (MHz)", "EMF to IF output (dB)",
                 shade=(1.5, 3.5), level=50)


def bit_errors(run):
    model_curves(run, "ber", "input_dbm", "ber", "semilogy", "input (dBm)", "bit error rate, worst IF",
                 level=1e-3, edge=-55, ylim=(1e-9, 1))


def false_wakes(run):
    """Rising crossings of a level by the detector's output with noise alone, counted and fitted, each corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(run_file(run, "model", corner, "tail.csv"))
        # Counted points with ten crossings or more; a single crossing gives the smallest rate above zero
        rates = table["counted_per_hour"]
        counted = rates >= 10 * rates[rates > 0].min()
        axes.semilogy(table["level_mv"][counted], table["counted_per_hour"][counted], ".", ms=2,
                      color=COLOURS[corner])
        axes.semilogy(table["level_mv"], table["fitted_per_hour"], color=COLOURS[corner], label=corner)
        axes.axvline(table["threshold_low_mv"][0], color=COLOURS[corner], lw=0.8, ls=":")
    axes.axhline(1, color="k", lw=0.8, ls="--")
    axes.set_ylim(1e-6, 1e11)
    axes.set_xlabel("level above the quiet output (mV)")
    axes.set_ylabel("rising crossings an hour")
    axes.legend(fontsize=8)
    save(figure, "false_wakes.png")


def wake(run):
    path = run_file(run, "wake", "tt", "wake.txt")
    with open(path) as table:
        names = table.readline().split()
    data = np.loadtxt(path, skiprows=1)
    wave = dict(zip(names, data.T))
    t = (wave["time"] - wave["time"][0]) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    threshold = [name for name in names if "thr" in name][0]
    upper.plot(t, wave["v(xcore.env)"] * 1e3, label="envelope")
    upper.plot(t, wave[threshold] * 1e3, label="threshold")
    upper.set_ylabel("mV")
    upper.legend(fontsize=8)
    lower.plot(t, wave["v(wake)"], color="k")
    lower.set_ylabel("wake (V)")
    lower.set_xlabel("time from cal_done (us)")
    save(figure, "wake.png")


if __name__ == "__main__":
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "codawake"
    plots = {plot.__name__: plot for plot in (tuning, gain, bit_errors, false_wakes, wake)}
    chosen = sys.argv[2:] or list(plots)
    unknown = [name for name in chosen if name not in plots]
    if unknown:
        raise SystemExit(f"no plot named {', '.join(unknown)}; the plots are {', '.join(plots)}")
    for name in chosen:
        plots[name](run)

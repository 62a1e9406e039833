"""The datasheet's curves, from the run folders of a sign-off run.

    python3 doc/plots.py [RUN]     RUN defaults to build/signoff/codawake, the folder of `signoff run`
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


def gain(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(run_file(run, "model", corner, "gain_if.csv"))
        axes.semilogx(table["if_mhz"], table["gain_db"], color=COLOURS[corner], label=corner)
    axes.axvspan(1.5, 3.5, color="0.85", label="IF band")
    axes.axhline(50, color="k", lw=0.8, ls="--")
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("EMF to IF output (dB)")
    axes.legend(fontsize=8)
    save(figure, "gain_if.png")


def bit_errors(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(run_file(run, "model", corner, "ber.csv"))
        axes.semilogy(table["input_dbm"], np.maximum(table["ber"], 1e-12), color=COLOURS[corner], label=corner)
    axes.axhline(1e-3, color="k", lw=0.8, ls="--")
    axes.axvline(-55, color="k", lw=0.8, ls=":")
    axes.set_ylim(1e-9, 1)
    axes.set_xlabel("input (dBm)")
    axes.set_ylabel("bit error rate, worst IF")
    axes.legend(fontsize=8)
    save(figure, "ber.png")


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
    for plot in (tuning, gain, bit_errors, wake):
        plot(run)

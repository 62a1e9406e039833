"""The envelope and the slicer after the -20 dBm burst of the recovery bench, before and after the rectifier replica.

    python3 doc/recovery_plot.py BEFORE AFTER     each the recovery bench's run folder at one corner
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BURST_END = 54e-6  # the -20 dBm burst's end in the recovery bench
SPAN = (-2e-6, 8e-6)


def wave(folder):
    path = Path(folder) / "recovery.txt"
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def main(before, after):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), sharex=True, height_ratios=(2, 1))
    for label, folder, colour in (("M3 only", before, "tab:grey"), ("M3 and M6", after, "tab:blue")):
        found = wave(folder)
        t = found["time"] - BURST_END
        keep = (t >= SPAN[0]) & (t <= SPAN[1])
        top.plot(t[keep] * 1e6, (found["v(env)"] - found["v(envref)"])[keep] * 1e3, colour, lw=0.8, label=label)
        bottom.plot(t[keep] * 1e6, found["v(wake)"][keep], colour, lw=0.8)
    top.axvline(2.0, color="tab:red", lw=0.6, ls="--")
    bottom.axvline(2.0, color="tab:red", lw=0.6, ls="--")
    top.set_ylabel("env - envref (mV)")
    bottom.set_ylabel("wake (V)")
    bottom.set_xlabel("time after the -20 dBm burst (us)")
    top.legend(fontsize=7, loc="upper right")
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"recovery_{Path(after).name}.png", dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])

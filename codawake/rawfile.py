"""ngspice ASCII raw files, and the device contributions of a noise run."""

import re
from pathlib import Path

import numpy as np

# Parts of one device's noise that ngspice lists beside the device's own total
PART = re.compile(r"(_thermal|_1overf|\.1overf|\.id|\.igb|\.igd|\.igs|\.rbdb|\.rbpb|\.rbpd|\.rbps|\.rbsb|\.rd|\.rg|\.rs|"
                  r"\.flicker|\.shot|\.thermal)$", re.I)
SUMS = {"onoise_spectrum", "inoise_spectrum", "onoise_total", "inoise_total", "frequency"}


class RawError(ValueError):
    pass


def read(path):
    """Every plot of an ASCII raw file as {plot name: {vector name: array}}; complex vectors stay complex."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    plots, index = {}, 0
    while index < len(lines):
        if not lines[index].startswith("Plotname:"):
            index += 1
            continue
        name = lines[index].split(":", 1)[1].strip()
        header = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip().lower()] = value.strip()
            index += 1
        try:
            count, points = int(header["no. variables"]), int(header["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: plot {name!r} lacks its variable or point count") from None
        complex_data = "complex" in header.get("flags", "")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) < 2:
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(words[1].lower())
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise RawError(f"{path}: plot {name!r} has no values")
        stop = next((k for k in range(index + 1, len(lines)) if lines[k].startswith("Title:")), len(lines))
        words = " ".join(lines[index + 1:stop]).split()
        if len(words) != points * (count + 1):
            raise RawError(f"{path}: plot {name!r} holds {len(words)} words, not {points * (count + 1)}")
        try:
            rows = [words[row * (count + 1) + 1:(row + 1) * (count + 1)] for row in range(points)]
            if complex_data:
                values = [complex(*map(float, word.split(","))) for row in rows for word in row]
            else:
                values = [float(word) for row in rows for word in row]
        except (TypeError, ValueError):
            raise RawError(f"{path}: plot {name!r} holds an unreadable number") from None
        data = np.array(values).reshape(points, count)
        plots[name] = {vector: data[:, column] for column, vector in enumerate(names)}
        index = stop
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def contributions(vectors):
    """Each device's output noise density (V^2/Hz) from a noise1 plot, whose entries ngspice gives in V/sqrt(Hz)."""
    devices = {}
    for name, values in vectors.items():
        if name in SUMS or not name.startswith("onoise") or PART.search(name):
            continue
        devices[name] = np.abs(np.asarray(values, dtype=float)) ** 2
    if not devices:
        raise RawError("the noise plot lists no device contributions")
    return devices

"""Running ngspice from the command benches, and reading what it wrote."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines that void a run, as ngspice prints them
ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open input file|could not find a valid modelname|^\s*undefined parameter|too (few|many) parameters",
    re.I | re.M,
)


# Integration settings for runs that hold the ring, as (option line, step). KLU gives the same waveforms as the
# default solver (within 1e-8 V over 0.4 us of the receiver) in 15% less time.
# ACCURATE judges the DCO's own rows: error-controlled Gear with at most 50 ps steps. Its fine steps come out smooth
# (0.45 to 0.6 MHz at tt), where fixed 62.5 ps trapezoidal steps read the same codes 0.15 to 0.94 MHz apart; it reads
# the drawn DCO at 402 MHz 1.35 MHz below a 5 ps trapezoidal reference, a scale error that every code shares.
# RING takes fixed trapezoidal steps (trtol=1e9 switches the error control off) for the whole receiver and the
# search ahead of it. Error-controlled steps let the numerical LO wander by up to 1 MHz, and the LO that leaks to
# rf_in then rings the board's resonator and fills the IF with false signal. Gear would damp that resonator by
# 13 dB; the trapezoidal rule only detunes it, and the receiver benches prewarp the board's L and C for this step.
# 40 ps puts 62 steps in a carrier cycle. At 62.5 ps (40 steps) a receiver run cost a third less, but the IF at
# -80 dBm read 0.5 dB lower at ff_hot and its amplitude wandered by 6% from one 3-cycle window to the next, and the
# agreement row failed there (1.97 dB). The search uses RING too, so that its code puts the receiver's own LO where
# calibration would.
ACCURATE = (".option reltol=1e-3 method=gear klu", 50e-12)
RING = (".option reltol=1e-2 method=trap trtol=1e9 klu", 40e-12)


class SimulationError(RuntimeError):
    pass


def run_folder():
    """The folder that signoff gives a command bench, or build/run when a bench is run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def includes(neighbours=()):
    """Model and netlist lines for a deck: signoff's header and the corner's cell netlists.

    A neighbouring cell that the configuration does not list (the bias and prescaler around the drawn DCO)
    comes from its own schematic netlist under build/netlist.
    """
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run the bench through signoff")
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    for cell in neighbours:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            schematic = ROOT / "build" / "netlist" / f"{cell}.spice"
            if not schematic.is_file():
                raise SimulationError(f"no netlist holds {cell}: {netlist} lacks it and {schematic} is missing")
            lines.append(f'.include "{schematic}"')
    return "\n".join(lines) + "\n"


def corner():
    """Name, supply and temperature of the corner under test."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def source(path):
    """A project SPICE file with $ROOT resolved, as signoff reads decks."""
    return Path(path).read_text().replace("$ROOT", str(ROOT))


def run(deck, name, folder=None, timeout=3600):
    """Run one deck in batch mode and return its log. Any ngspice error raises."""
    folder = Path(folder or run_folder())
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck_path} ({reason}); see {log_path}")
    return log


def cpu_seconds():
    """User and system CPU seconds of this bench: its own process, which holds the shared ngspice library of a
    session, and every simulation that it has run and waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path} has no header line")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise SimulationError(f"{path}: {len(names)} names but data of shape {data.shape}")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def values(log):
    """Every 'name = number' line of a log."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found

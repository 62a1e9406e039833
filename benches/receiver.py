"""Shared parts of the receiver benches: the search on the transistor DCO, then the whole receiver."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import measure, search, spice, tuning  # noqa: E402

ROOT = spice.ROOT
CODE_PINS = [f"coarse{bit}" for bit in reversed(range(6))] + [f"fine{bit}" for bit in reversed(range(5))]
EDGE = 100e-12  # digital edges from the logic
DRIVE_OHMS = 1000  # output resistance of a logic driver


class TuningTable:
    """Frequencies of the transistor DCO, measured in sweeps as the search asks for them."""

    def __init__(self, div_en=True):
        self.frequencies, self.div_en, self.runs = {}, div_en, 0

    def measure(self, codes, window=24e-9):
        missing = [code for code in codes if code not in self.frequencies]
        if missing:
            self.runs += 1
            found = tuning.tuning_curve(missing, div_en=self.div_en, window=window, name=f"tuning{self.runs}",
                                        numerics=spice.RECEIVER)
            for code, value in zip(missing, found):
                self.frequencies[code] = value
        return [self.frequencies[code] for code in codes]

    def counter(self, coarse, fine, period):
        if (coarse, fine) not in self.frequencies:
            # A coarse trial brings the whole coarse curve, a fine trial that coarse code's fine curve.
            # Coarse slots are longer, because the lowest codes run near 150 MHz at ss_cold.
            if fine == 0:
                self.measure([(code, 0) for code in range(64)], window=32e-9)
            else:
                self.measure([(coarse, code) for code in range(32)])
        return search.count(self.frequencies[(coarse, fine)])


def calibrate():
    """Search the code on this corner's and sample's transistor DCO, and print what it reached."""
    table = TuningTable()
    result = search.calibrate(table.counter)
    lo = table.frequencies[(result.coarse, result.fine)]
    print(f"cal_coarse = {result.coarse}")
    print(f"cal_fine = {result.fine}")
    print(f"cal_count = {result.count}")
    print(f"cal_lo_mhz = {lo / 1e6:.4f}")
    if not result.done:
        raise SystemExit(f"the search missed its target: code ({result.coarse}, {result.fine}) counts {result.count}")
    return result, table


def bits(coarse, fine):
    return [(coarse >> bit) & 1 for bit in reversed(range(6))] + [(fine >> bit) & 1 for bit in reversed(range(5))]


def pulse(name, node, high_until):
    """A logic line that is high from the start and falls at high_until, through the driver's resistance."""
    if high_until is None:
        return f"v{name} {name}_drive 0 0\nr{name} {name}_drive {node} {DRIVE_OHMS}"
    return (f"v{name} {name}_drive 0 pwl(0 {{vdd}} {high_until:.4e} {{vdd}} {high_until + EDGE:.4e} 0)\n"
            f"r{name} {name}_drive {node} {DRIVE_OHMS}")


def deck(title, coarse, fine, stop, rf_dbm=None, rf_hz=403.5e6, burst=None, settle_until=1e-6, div_en_until=1e-6,
         saves=("v(wake)", "v(ifp)", "v(ifn)"), before="", after="", extra=()):
    """The whole receiver behind the board model, driven from a 50 Ohm source, at a fixed DCO code."""
    lines = [f"* {title}", spice.includes().rstrip()]
    for path in ("spice/ifchain.spice", "spice/codawake.spice", "board/frontend.spice"):
        lines.append(f'.include "{ROOT / path}"')
    lines += ["vdd vdd 0 {vdd}",
              "xcore vdd 0 rf_in wake " + " ".join(CODE_PINS) + " div_en settle lo_div8 ifp ifn codawake",
              "xboard ant rf_in 0 frontend",
              "rsource src ant 50"]

    # RF source: a carrier with a trapezoid envelope, 100 ns edges
    emf = measure.dbm_to_emf(rf_dbm) if rf_dbm is not None else 0.0
    if burst is None:
        envelope = "venvelope envelope 0 1"
    else:
        start, end = burst
        envelope = f"venvelope envelope 0 pwl(0 0 {start:.4e} 0 {start + 100e-9:.4e} 1 {end:.4e} 1 {end + 100e-9:.4e} 0)"
    lines += [envelope, "renvelope envelope 0 1meg",
              f"bsource src 0 v = {emf:.6e} * v(envelope) * sin(2 * 3.14159265358979 * {rf_hz:.6e} * time)"]

    # Code, settle and div_en from the logic
    for pin, level in zip(CODE_PINS, bits(coarse, fine)):
        lines += [f"v{pin} {pin}_drive 0 {{vdd * {level}}}", f"r{pin} {pin}_drive {pin} {DRIVE_OHMS}"]
    lines += [pulse("settle", "settle", settle_until), pulse("div_en", "div_en", div_en_until)]

    # Loads: a logic clock pin on lo_div8 and a logic input on wake
    lines += ["xload_div8 lo_div8 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
              "xload_wake wake 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]

    lines += list(extra)
    # Start the ring from a defined state rather than its metastable operating point
    lines += [".ic v(xcore.xdco.r1)=0", spice.RECEIVER[0], f".tran {spice.RECEIVER[1]:.3e} {stop:.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii",
              "save " + " ".join(saves), before, "run", after, ".endc", ".end"]
    return "\n".join(lines) + "\n"

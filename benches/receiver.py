"""Shared parts of the receiver benches: the search on the transistor DCO, then the whole receiver."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import measure, search, session, spice, tuning  # noqa: E402

ROOT = spice.ROOT
CODE_PINS = [f"coarse{bit}" for bit in reversed(range(6))] + [f"fine{bit}" for bit in reversed(range(5))]
DRIVE_OHMS = 1000  # output resistance of a logic driver
RF_HZ = 403.5e6  # the carrier stays here in every run; the LO moves instead
# Code edges of neighbouring slots meet the time grid exactly; a finer minbreak keeps the step control out of trouble
BREAKPOINTS = (".option minbreak=1e-14",)

# CALIBRATION PHASES, AS THE LOGIC RUNS THEM
CAL_CYCLES = 64  # lo_div8 cycles from the fall of settle to the fall of div_en and the rise of cal_done

# BOARD LOAD FOR THE LOSS CHECK
# The mixer's gate seen from rf_in: its 3 kOhm bias resistor and about 30 fF of gate and wiring.
GATE_OHMS = 3e3
GATE_FARADS = 30e-15
BOARD_SETTLE = 2e-6  # the loaded resonator's time constant is about 0.43 us
BOARD_FIT = 1e-6


def prewarp(step=None, frequency=RF_HZ):
    """Factor on every board L and C that undoes the trapezoidal rule's detuning at one frequency."""
    step = spice.RING[1] if step is None else step
    half = math.pi * frequency * step
    return half / math.tan(half)


def cal_done_time(lo_hz, settle_falls):
    """Time at which div_en falls and cal_done rises, CAL_CYCLES lo_div8 cycles after settle falls."""
    return settle_falls + CAL_CYCLES * search.PRESCALE / lo_hz


def board_loss_db(rf_hz=RF_HZ, name="board", factor=None, step=None):
    """The board alone, loaded as the mixer's gate, in the receiver's fixed steps (or the step given) against AC,
    in dB."""
    step = spice.RING[1] if step is None else step
    factor = prewarp(step) if factor is None else factor
    stop = BOARD_SETTLE + BOARD_FIT
    # Two copies: the true board in AC as the reference, the prewarped one in the fixed-step transient
    text = "\n".join([
        "* board alone at the receiver's integration settings",
        f'.include "{ROOT / "board/frontend.spice"}"',
        "vreference drive 0 dc 0 ac 1",
        "rreference drive ant_ac 50",
        "xreference ant_ac gate_ac 0 frontend prewarp=1",
        f"rgate_ac gate_ac 0 {GATE_OHMS:g}",
        f"cgate_ac gate_ac 0 {GATE_FARADS:g}",
        f"bsource src 0 v = sin(2 * 3.14159265358979 * {rf_hz:.6e} * time)",
        "rsource src ant 50",
        f"xboard ant rf_in 0 frontend prewarp={factor:.9f}",
        f"rgate rf_in 0 {GATE_OHMS:g}",
        f"cgate rf_in 0 {GATE_FARADS:g}",
        spice.RING[0],
        ".control",
        f"ac lin 1 {rf_hz:.6e} {rf_hz:.6e}",
        "let ac_gate = mag(v(gate_ac))",
        'echo "ac_gate = $&ac_gate"',
        f"tran {step:.4e} {stop:.4e}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt v(rf_in)",
        ".endc", ".end",
    ])
    folder = spice.run_folder()
    log = spice.run(text, name, folder)
    reference = spice.values(log).get("ac_gate")
    if not reference:
        raise spice.SimulationError(f"the board's AC run printed no gate voltage; see {folder / name}.log")
    wave = spice.read_table(folder / f"{name}.txt")
    amplitude, _ = measure.phasor(wave["time"], wave["v(rf_in)"], rf_hz, start=BOARD_SETTLE)
    return 20 * math.log10(reference / amplitude)


def print_board_loss(rf_hz=RF_HZ):
    print(f"board_loss_db = {board_loss_db(rf_hz):.4f}")


class TrialRun:
    """The whole receiver in one run that pauses between steps: the search's trials, the release of settle and
    div_en as the logic gives it, and then the bench's own phases.

    The ring and its bias start once, with the first trial's code. A later trial waits for its code to settle:
    the drawn DCO, alone at tt, comes within 0.5 MHz of a one-code coarse step and within 2 MHz of a 95 MHz jump
    150 ns after the change, and within 0.3 MHz of a fine change after 60 ns.
    """

    COARSE_SETTLE = 150e-9
    FINE_SETTLE = 60e-9

    def __init__(self, name="search", limit=30e-6, rf_dbm=None, burst=None, saves=(), extra=()):
        self.frequencies, self.div_en, self.name, self.limit, self.runs = {}, True, name, limit, 0
        self.rf_dbm, self.burst, self.saves, self.extra = rf_dbm, burst, tuple(saves), tuple(extra)
        self.session, self.time, self.code = None, 0.0, None
        self.level = spice.corner()["vdd"] / 2

    def _start(self, code):
        text = deck(f"receiver run {self.name}", code, self.limit, 1, 1, rf_dbm=self.rf_dbm, burst=self.burst,
                    saves=("v(xcore.lo)",) + self.saves, extra=BREAKPOINTS + self.extra)
        self.session, self.code, self.runs = session.Session(text, self.name), code, 1
        return tuning.STARTUP + tuning.SETTLE

    def change_code(self, code):
        self.session.drive(dict(zip(CODE_PINS, bits(*self.code))), dict(zip(CODE_PINS, bits(*code))), 2 * self.level)
        wait = self.COARSE_SETTLE if code[0] != self.code[0] else self.FINE_SETTLE
        self.code = code
        return wait

    def set(self, pin, level):
        """Drive settle, div_en or a code pin high or low from now."""
        if self.session is None:
            raise tuning.TuningError("the receiver run has not started")
        self.session.alter(f"v{pin}", 2 * self.level * int(level))
        if pin == "div_en":
            self.div_en = bool(level)

    def listen(self):
        """Lower div_en, as calibration leaves the DCO, for trials of the listening receiver."""
        self.set("div_en", 0)

    def run_until(self, time, condition=None):
        self.time = self.session.run_until(time, condition)
        return self.time

    def vector(self, name):
        return self.session.vector(name)

    def measure(self, code, window=24e-9, settle=None):
        code = tuning.check_code(code)
        wait = self._start(code) if self.session is None else self.change_code(code)
        start = self.time + (wait if settle is None else settle)
        self.run_until(start + window)
        t, lo = self.vector("time"), self.vector("v(xcore.lo)")
        try:
            found = measure.frequency(t, lo, self.level, start, self.time, cycles=tuning.MIN_CYCLES)
        except measure.MeasurementError as error:
            raise tuning.TuningError(f"{self.name}, code {code} at {start * 1e9:.1f} ns: {error}") from None
        self.frequencies[code] = found
        return found

    def counter(self, coarse, fine, period):
        # Coarse trials get a longer window, because the lowest codes run near 150 MHz at ss_cold
        return search.count(self.measure((coarse, fine), window=32e-9 if fine == 0 else 24e-9))

    def release(self):
        """Lower settle now and div_en CAL_CYCLES lo_div8 cycles later, at the code the search left; returns the
        times of both, the second being cal_done's."""
        settle_falls = self.time
        self.set("settle", 0)
        cal_done = cal_done_time(self.frequencies[self.code], settle_falls)
        self.run_until(cal_done)
        self.set("div_en", 0)
        return settle_falls, cal_done


def calibrate(**run):
    """Search the code on this corner's and sample's transistor DCO, and print what it reached.

    The search is the start of a receiver run, which the bench may continue; run takes TrialRun's options.
    """
    table = TrialRun(**run)
    result = search.calibrate(table.counter)
    print("\n".join(search.report(result, table.frequencies[(result.coarse, result.fine)])))
    search.require_done(result)
    return result, table


def edge_codes(intermediate, edge, inside_above):
    """Codes on either side of a band edge from {code: IF in Hz}, as (inside, beyond), each nearest the edge first.

    inside_above is true at the low edge, whose band lies above it. Raises ValueError where a side holds no code.
    """
    inside = [code for code in intermediate if (intermediate[code] >= edge) == inside_above]
    beyond = [code for code in intermediate if code not in inside]
    if not inside or not beyond:
        raise ValueError(f"the codes do not lie on both sides of {edge / 1e6:.2f} MHz")
    distance = lambda code: abs(intermediate[code] - edge)  # noqa: E731
    return sorted(inside, key=distance), sorted(beyond, key=distance)


def middle_code(intermediate, middle):
    if not intermediate:
        raise ValueError("no codes to choose from")
    return min(intermediate, key=lambda code: abs(intermediate[code] - middle))


def last_fine(if_of, holds):
    """By bisection, the largest fine code whose IF satisfies holds, on a coarse code where holds is true for every
    fine code below it and false for every one above; -1 where it holds for none. if_of(fine) gives a code's IF.

    Both codes around the boundary are measured on the way, so the code just beyond an edge is always known.
    """
    low, high = -1, 32
    while high - low > 1:
        middle = (low + high) // 2
        if holds(if_of(middle)):
            low = middle
        else:
            high = middle
    return low


def bits(coarse, fine):
    return [(coarse >> bit) & 1 for bit in reversed(range(6))] + [(fine >> bit) & 1 for bit in reversed(range(5))]


def deck(title, code, stop, settle, div_en, rf_dbm=None, rf_hz=RF_HZ, burst=None, saves=(), extra=()):
    """The whole receiver behind the prewarped board, from a 50 Ohm source, as a run that a session pauses.

    The code pins, settle and div_en come from DC sources at the given code and levels, which the session changes
    while the transient is paused. burst is a burst's length, its start set later through vburst_at.
    """
    lines = [f"* {title}", spice.includes().rstrip()]
    for path in ("spice/ifchain.spice", "spice/codawake.spice", "board/frontend.spice"):
        lines.append(f'.include "{ROOT / path}"')
    lines += ["vdd vdd 0 {vdd}",
              "xcore vdd 0 rf_in wake " + " ".join(CODE_PINS) + " div_en settle lo_div8 ifp ifn codawake",
              f"xboard ant rf_in 0 frontend prewarp={prewarp():.9f}",
              "rsource src ant 50"]

    # RF source: a carrier with a trapezoid envelope, 100 ns edges
    emf = measure.dbm_to_emf(rf_dbm) if rf_dbm is not None else 0.0
    if burst is None:
        envelope = "venvelope envelope 0 1"
    else:
        length = float(burst)
        points = f"-100, 0, 0, 0, 100e-9, 1, {length:.4e}, 1, {length + 100e-9:.4e}, 0, 100, 0"
        envelope = f"vburst_at burst_at 0 dc 1\nbenvelope envelope 0 v = pwl(time - v(burst_at), {points})"
    lines += [envelope, "renvelope envelope 0 1meg",
              f"bsource src 0 v = {emf:.6e} * v(envelope) * sin(2 * 3.14159265358979 * {rf_hz:.6e} * time)"]

    # Code, settle and div_en from the logic
    for pin, level in [*zip(CODE_PINS, bits(*code)), ("settle", settle), ("div_en", div_en)]:
        lines.append(f"v{pin} {pin}_drive 0 dc {{vdd * {int(level)}}}\nr{pin} {pin}_drive {pin} {DRIVE_OHMS}")

    # Loads: a logic clock pin on lo_div8 and a logic input on wake
    lines += ["xload_div8 lo_div8 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
              "xload_wake wake 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]

    lines += list(extra)
    # Start the ring from a defined state rather than its metastable operating point
    lines += [".ic v(xcore.xdco.r1)=0", spice.RING[0], f".tran {spice.RING[1]:.3e} {stop:.4e}",
              ".save " + " ".join(saves), ".end"]
    return "\n".join(lines) + "\n"

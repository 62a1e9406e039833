from dataclasses import dataclass, field

import numpy as np

from codawake import measure, session, spice

COARSE_BITS = 6
FINE_BITS = 5
CODE_PORTS = [f"coarse{k}" for k in reversed(range(COARSE_BITS))] + [f"fine{k}" for k in reversed(range(FINE_BITS))]

SOURCE_RESISTANCE = 1e3  # logic output seen by the code pins
EDGE = 150e-12  # code and div_en transitions
SETTLE = 40e-9  # after each code change, before the first timed cycle; one coarse code settles in about 40 ns
WINDOW = 24e-9  # timed part of a slot: three cycles at 125 MHz
STARTUP = 270e-9  # extra time before the first slot: the bias mirrors settle within 0.1% about 250 ns after the ring starts
MIN_CYCLES = 3


class TuningError(RuntimeError):
    pass


def check_code(code):
    """A (coarse, fine) pair of plain integers inside the DCO's range."""
    try:
        coarse, fine = code
    except (TypeError, ValueError):
        raise ValueError(f"code {code!r} is not a (coarse, fine) pair") from None
    for value, bits, name in ((coarse, COARSE_BITS, "coarse"), (fine, FINE_BITS, "fine")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} code {value!r} is not an integer")
        if not 0 <= value < 2**bits:
            raise ValueError(f"{name} code {value} is outside 0 to {2**bits - 1}")
    return int(coarse), int(fine)


def bit_levels(codes):
    """Logic level of every code pin in every slot, by port name."""
    codes = [check_code(code) for code in codes]
    levels = {}
    for k in range(COARSE_BITS):
        levels[f"coarse{k}"] = [(coarse >> k) & 1 for coarse, _ in codes]
    for k in range(FINE_BITS):
        levels[f"fine{k}"] = [(fine >> k) & 1 for _, fine in codes]
    return levels


def pwl(levels, starts, high, stop, edge=EDGE):
    """PWL source text that holds levels[i] (0 or 1) from starts[i] until the next start or stop, with linear edges."""
    if len(levels) != len(starts) or not levels:
        raise ValueError("one start time is needed for every level")
    if any(level not in (0, 1) for level in levels):
        raise ValueError(f"levels must be 0 or 1, not {levels}")
    if any(later - earlier <= edge for earlier, later in zip(starts, starts[1:] + [stop])):
        raise ValueError("slots must be longer than an edge and in time order")
    points = [(0.0, levels[0] * high)]
    for previous, level, start in zip(levels, levels[1:], starts[1:]):
        if level != previous:
            points += [(start, previous * high), (start + edge, level * high)]
    points.append((stop, levels[-1] * high))
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


@dataclass
class Slot:
    code: tuple
    div_en: bool
    start: float  # code applied
    stop: float  # end of the timed window
    settle: float

    @property
    def window(self):
        return self.start + self.settle, self.stop


@dataclass
class Sweep:
    slots: list
    vdd: float
    table: dict = field(repr=False)

    def _trace(self, name):
        if name not in self.table:
            raise TuningError(f"the sweep saved no {name}")
        return self.table["time"], self.table[name]

    def _frequency(self, name, index, cycles):
        t, v = self._trace(name)
        start, stop = self.slots[index].window
        try:
            return measure.frequency(t, v, self.vdd / 2, start, stop, cycles)
        except measure.MeasurementError as error:
            raise TuningError(f"slot {index} (code {self.slots[index].code}), {name}: {error}") from None

    def lo_frequency(self, index, cycles=MIN_CYCLES):
        """LO frequency in Hz over the whole cycles of one slot's window."""
        return self._frequency("v(lo)", index, cycles)

    def div8_frequency(self, index, cycles=2):
        """div8 frequency in Hz over the whole div8 cycles of one slot's window."""
        return self._frequency("v(div8)", index, cycles)

    def lo_per_div8(self, index):
        """LO rising edges counted inside each whole div8 period of one slot's window."""
        t, lo = self._trace("v(lo)")
        _, div8 = self._trace("v(div8)")
        start, stop = self.slots[index].window
        edges = measure.crossings(t, div8, self.vdd / 2, "rise", start, stop)
        if len(edges) < 2:
            raise TuningError(f"slot {index} (code {self.slots[index].code}), {len(edges)} div8 edges, 2 needed")
        lo_edges = measure.crossings(t, lo, self.vdd / 2, "rise", start, stop)
        if len(lo_edges) < 3:
            raise TuningError(f"slot {index} (code {self.slots[index].code}), too few LO edges")

        # Count between boundaries moved to half an LO period from the LO edges. A divider whose delay
        # lines up with an LO edge would otherwise count 7 and 9 by timing noise.
        period = float(np.median(np.diff(lo_edges)))
        previous = np.searchsorted(lo_edges, edges, side="right") - 1
        known = previous >= 0
        angle = 2 * np.pi * (edges[known] - lo_edges[previous[known]]) / period
        phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
        bounds = edges + ((0.5 - phase) % 1.0) * period
        bounds = bounds[bounds <= lo_edges[-1]]
        return [int(np.count_nonzero((lo_edges >= a) & (lo_edges < b))) for a, b in zip(bounds, bounds[1:])]

    def prescaler_current(self, index):
        """Mean current in A drawn from the prescaler's own supply over one slot's window."""
        t, i = self._trace("i(vpre)")
        start, stop = self.slots[index].window
        keep = (t >= start) & (t <= stop)
        if np.count_nonzero(keep) < 2:
            raise TuningError(f"slot {index} holds no samples")
        return float(-np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0]))

    def lo_frequencies(self):
        return [self.lo_frequency(index) for index in range(len(self.slots))]


def plan(codes, div_en=False, settle=SETTLE, window=WINDOW, startup=STARTUP):
    """Slots in code order. div_en, settle and window may be one value or one per code."""
    codes = [check_code(code) for code in codes]
    if not codes:
        raise ValueError("no codes to sweep")
    count = len(codes)
    enables = [bool(div_en)] * count if np.ndim(div_en) == 0 else [bool(value) for value in div_en]
    settles = [float(settle)] * count if np.ndim(settle) == 0 else [float(value) for value in settle]
    windows = [float(window)] * count if np.ndim(window) == 0 else [float(value) for value in window]
    if len(enables) != count or len(settles) != count or len(windows) != count:
        raise ValueError("div_en, settle and window need one value for every code")
    slots, time = [], 0.0
    for index, (code, enable, wait, length) in enumerate(zip(codes, enables, settles, windows)):
        lead = wait + (startup if index == 0 else 0.0)
        slots.append(Slot(code, enable, time, time + lead + length, lead))
        time += lead + length
    return slots


def deck(slots, vdd, title="dco tuning sweep", numerics=spice.ACCURATE, temp=None, live=False):
    """An ngspice deck that runs the dco and prescaler through the slots in one transient.

    A live deck drives the code pins and div_en from DC sources at the first slot's levels, which a session
    changes while the transient is paused, and holds no .control block.
    """
    starts = [slot.start for slot in slots]
    codes = [slot.code for slot in slots]
    levels = bit_levels(codes)
    levels["div_en"] = [int(slot.div_en) for slot in slots]
    stop = slots[-1].stop
    drive = (lambda port: f"dc {levels[port][0] * vdd:g}") if live else (lambda port: pwl(levels[port], starts, vdd, stop))

    lines = [title, spice.includes(("bias", "prescaler")).rstrip(), ""]
    lines += [
        "* SUPPLIES AND BIAS",
        f"vdd vdd 0 {vdd:g}",
        f"vpre vddpre 0 {vdd:g}",
        "xbias vdd 0 ib_mix ib_if1 ib_if2 ib_if3 ib_if4 ib_det ib_slc ibias bias",
        "",
        "* CODES FROM THE LOGIC",
    ]
    for port in CODE_PORTS + ["div_en"]:
        lines.append(f"v{port} {port}_drive 0 {drive(port)}")
        lines.append(f"r{port} {port}_drive {port} {SOURCE_RESISTANCE:g}")
    lines += [
        "",
        "* DEVICES UNDER TEST",
        "xdco vdd 0 " + " ".join(CODE_PORTS) + " div_en lo lo_pre ibias dco",
        "xprescaler vddpre 0 lo_pre div_en div8 prescaler",
        "",
        "* LOADS",
        "* mixer LO gate, nfet_01v8 W=4 L=0.15, and its wiring",
        "xlo_gate 0 lo 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlo_wire lo 0 sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1",
        "* clock pin of the calibration logic's flip-flop",
        "xclk_n clk_b div8 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xclk_p clk_b div8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.92 ps=1.92",
        "",
        "* Start the ring from a defined state rather than its metastable operating point",
        ".ic v(xdco.r1)=0",
        "* Code edges of neighbouring slots meet the time grid exactly; a finer minbreak keeps the step control out of trouble",
        ".option minbreak=1e-14",
        numerics[0],
        *([f".temp {temp:g}"] if temp is not None else []),
        f".tran {numerics[1]:g} {stop:.6g}",
        ".save v(lo) v(div8) i(vpre)",
    ]
    if live:
        return "\n".join(lines + [".end"]) + "\n"
    lines += [
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tuning.txt v(lo) v(div8) i(vpre)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(codes, div_en=False, settle=SETTLE, window=WINDOW, name="tuning", folder=None, vdd=None,
              numerics=spice.ACCURATE, temp=None):
    """Simulate the slots of one sweep and return them with the saved waveforms."""
    slots = plan(codes, div_en, settle, window)
    vdd = spice.corner()["vdd"] if vdd is None else float(vdd)
    folder = spice.run_folder() if folder is None else folder
    text = deck(slots, vdd, numerics=numerics, temp=temp).replace("tuning.txt", f"{name}.txt")
    spice.run(text, name, folder)
    table = spice.read_table(f"{folder}/{name}.txt")
    return Sweep(slots, vdd, table)


def tuning_curve(codes, div_en=False, **options):
    """LO frequency in Hz at each (coarse, fine) code, in code order."""
    return run_sweep(codes, div_en, **options).lo_frequencies()


class LiveSweep:
    """The dco and prescaler in one run that pauses at the end of every slot while the next code is set, so that
    the ring and its bias start once for all the sweeps of a bench.

    The first slot of a later sweep waits at least JOIN, because it may follow a full fine swing, from which the
    bank's bias recovers in about 100 ns.
    """

    JOIN = 150e-9
    VECTORS = ("v(lo)", "v(div8)", "i(vpre)")

    def __init__(self, name="tuning", vdd=None, numerics=spice.ACCURATE, temp=None, limit=50e-6):
        self.vdd = spice.corner()["vdd"] if vdd is None else float(vdd)
        self.name, self.numerics, self.temp, self.limit = name, numerics, temp, limit
        self.session, self.time, self.levels = None, 0.0, None

    def _set(self, code, div_en):
        levels = {port: values[0] for port, values in bit_levels([code]).items()}
        levels["div_en"] = int(div_en)
        if self.session is None:
            first = Slot(code, div_en, 0.0, self.limit, 0.0)
            text = deck([first], self.vdd, title=f"dco live sweep {self.name}", numerics=self.numerics,
                        temp=self.temp, live=True)
            self.session = session.Session(text, self.name)
        else:
            self.session.drive(self.levels, levels, self.vdd)
        self.levels = levels

    def sweep(self, codes, div_en=False, settle=SETTLE, window=WINDOW):
        """Run the slots that plan() would give, from where the run stands, and return them as a Sweep."""
        planned = plan(codes, div_en, settle, window, startup=0.0)
        first = self.session is None
        slots = []
        for index, slot in enumerate(planned):
            self._set(slot.code, slot.div_en)
            lead = slot.settle
            if index == 0:
                lead += STARTUP if first else 0.0
                lead = lead if first else max(lead, self.JOIN)
            length = slot.stop - slot.start - slot.settle
            start = self.time
            self.time = self.session.run_until(start + lead + length)
            slots.append(Slot(slot.code, slot.div_en, start, self.time, lead))
        table = {name: self.session.vector(name) for name in ("time",) + self.VECTORS}
        return Sweep(slots, self.vdd, table)

    def curve(self, codes, div_en=False, **options):
        """LO frequency in Hz at each code, in code order."""
        return self.sweep(codes, div_en, **options).lo_frequencies()

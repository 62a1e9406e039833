"""Gain, noise and bit error rate of the receive chain, from parameters that block simulations give."""

import dataclasses
import math

import numpy as np

from codawake import measure

BIT_RATE = 100e3
TARGET_BER = 1e-3
BAND = (1.5e6, 3.5e6)
SIGMAS = 3.0  # offsets are untrimmed; the model holds the threshold at its 3-sigma ends


class ModelError(ValueError):
    pass


def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is empty or holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise ModelError(f"{name} must be positive")
    return values


# TABLES
class Table:
    """y against increasing x, interpolated linearly and held flat beyond both ends."""

    def __init__(self, x, y, name="table"):
        x, y = _finite(f"{name} x", x), _finite(f"{name} y", y)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
            raise ModelError(f"{name} needs two equal 1-D columns of two points or more")
        if np.any(np.diff(x) <= 0):
            raise ModelError(f"{name} x must increase")
        self.x, self.y, self.name = x, y, name

    def __call__(self, x):
        return np.interp(x, self.x, self.y)

    def inverse(self, y):
        """x at which the table reaches y; y must not fall along the table. Beyond the top it is infinite."""
        if np.any(np.diff(self.y) < 0):
            raise ModelError(f"{self.name} falls somewhere, so it has no inverse")
        if y > self.y[-1]:
            return math.inf
        if y <= self.y[0]:
            return float(self.x[0])
        index = int(np.searchsorted(self.y, y, side="left"))
        y0, y1, x0, x1 = self.y[index - 1], self.y[index], self.x[index - 1], self.x[index]
        return float(x0 + (y - y0) * (x1 - x0) / (y1 - y0)) if y1 > y0 else float(x0)


def monotonic(values, tolerance):
    """A running maximum of a measured curve that should not fall, refusing a fall beyond tolerance."""
    values = _finite("curve", values)
    peak = np.maximum.accumulate(values)
    if np.max(peak - values) > tolerance:
        raise ModelError(f"the curve falls by {np.max(peak - values):.4g}, more than {tolerance:.4g}")
    return peak


# GAIN
def if_amplitude(emf, front_end, conversion, transimpedance):
    """Linear IF amplitude at the detector: EMF, gate gain, conversion transconductance, chain transimpedance."""
    for name, value in (("emf", emf), ("front end gain", front_end), ("conversion", conversion),
                        ("transimpedance", transimpedance)):
        _finite(name, value)
        if np.any(np.asarray(value) < 0):
            raise ModelError(f"{name} must not be negative")
    return emf * front_end * conversion * transimpedance


# NOISE
def fold_sidebands(rf_hz, gate_density, lo_hz, if_hz):
    """Gate noise density at both sidebands of the LO, added, for each IF frequency (V^2/Hz)."""
    rf_hz, gate_density, if_hz = _finite("RF grid", rf_hz), _finite("gate noise", gate_density), _finite("IF grid", if_hz)
    if rf_hz.shape != gate_density.shape or np.any(np.diff(rf_hz) <= 0) or np.any(gate_density < 0):
        raise ModelError("the gate noise needs an increasing RF grid and a density that is not negative at each point")
    upper, lower = lo_hz + if_hz, lo_hz - if_hz
    if np.min(lower) < rf_hz[0] or np.max(upper) > rf_hz[-1]:
        raise ModelError(f"the RF noise run covers {rf_hz[0] / 1e6:.2f} to {rf_hz[-1] / 1e6:.2f} MHz, "
                         f"not both sidebands {np.min(lower) / 1e6:.2f} to {np.max(upper) / 1e6:.2f} MHz")
    return np.interp(upper, rf_hz, gate_density) + np.interp(lower, rf_hz, gate_density)


def output_noise_density(if_hz, if_density, folded_gate_density, conversion, transimpedance):
    """Noise density at the detector input: the IF-band sources plus the folded RF noise through the chain."""
    if_density = _finite("IF-band noise", if_density)
    if np.any(if_density < 0):
        raise ModelError("the IF-band noise density is negative")
    return if_density + folded_gate_density * (conversion * np.asarray(transimpedance)) ** 2


def rms(if_hz, density):
    """Root of the density integrated over the grid (trapezoidal)."""
    if_hz, density = _finite("grid", if_hz), _finite("density", density)
    if if_hz.shape != density.shape or len(if_hz) < 2 or np.any(np.diff(if_hz) <= 0):
        raise ModelError("noise grid and density must be equal and increasing")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    return float(np.sqrt(np.trapezoid(density, if_hz)))


# DETECTOR OUTPUT LAW
def _log_i0(z):
    z = np.asarray(z, dtype=float)
    small = np.minimum(z, 500.0)
    large = np.maximum(z, 500.0)
    return np.where(z <= 500.0, np.log(np.i0(small)), large - 0.5 * np.log(2 * np.pi * large) + np.log1p(1 / (8 * large)))


@dataclasses.dataclass
class Detector:
    """The max-follower: two followers in weak inversion onto one capacitor against a constant sink.

    A follower carries I_s exp(a v - d / b) for its gate at v and its source at d. The capacitor's equation is then
    linear in y = exp(d / b): tau dy/dt = cosh(a v) - y for a differential input v, with y = 1 at no input, so
    the output d = b ln(y) is the log of cosh(a v) through one pole at 1 / (2 pi tau).
    """

    scale: float  # a (1/V), kappa over 2 U_T
    swing: float  # b (V), the output's thermal voltage
    tau: float  # s, capacitor times b over the sink current

    def __post_init__(self):
        _finite("detector constants", [self.scale, self.swing, self.tau], positive=True)

    def steady(self, amplitude):
        """Output for a tone alone: b ln I0(a A)."""
        return self.swing * _log_i0(self.scale * np.asarray(amplitude, dtype=float))

    def output(self, v, step):
        """Output for v sampled every step, v being one period of a periodic input (the filter wraps round)."""
        v = _finite("detector input", v)
        if v.ndim != 1 or len(v) < 16 or not step > 0:
            raise ModelError("the detector input needs one column of 16 samples or more and a positive step")
        drive = np.cosh(self.scale * v)
        # The sampled pole, exp(-step / tau) a sample, so that the filter's response stays positive
        pole = math.exp(-step / self.tau)
        turns = np.exp(-2j * np.pi * np.fft.rfftfreq(len(v)))
        y = np.fft.irfft(np.fft.rfft(drive) * (1 - pole) / (1 - pole * turns), n=len(v))
        return self.swing * np.log(y)


def fit_detector(amplitude, detected, tau):
    """The law's a and b that fit measured output steps for tones of given amplitudes, least squares in volts."""
    amplitude, detected = _finite("law amplitudes", amplitude), _finite("detected steps", detected)
    if amplitude.shape != detected.shape:
        raise ModelError("the law's amplitude and detected columns differ in length")
    used = (amplitude > 0) & (detected > 0)
    if np.count_nonzero(used) < 3:
        raise ModelError("the law needs three tones or more that the detector answers")
    amplitude, detected = amplitude[used], detected[used]

    def best_swing(scale):
        shape = _log_i0(scale * amplitude)
        swing = float(np.dot(shape, detected) / np.dot(shape, shape))
        return swing, float(np.sum((detected - swing * shape) ** 2))

    scales = np.geomspace(0.1, 1000.0, 401)
    for _ in range(3):
        errors = [best_swing(scale)[1] for scale in scales]
        index = int(np.argmin(errors))
        if index in (0, len(scales) - 1):
            raise ModelError("the law's input scale lies at the end of its search range")
        scales = np.geomspace(scales[index - 1], scales[index + 1], 41)
    scale = float(scales[len(scales) // 2])
    return Detector(scale, best_swing(scale)[0], tau)


def step_time_constant(t, v, at, size, lead=0.2e-6, tail=0.15):
    """Time constant and gain of a first-order response of v to a step of size at time at.

    The level before is v's mean over lead before the step, the final level its mean over the last tail of the
    record, and the constant comes from ln of the distance still to go while it falls from 0.7 to 0.1 of the step.
    """
    t, v = measure._checked(t, v)
    if not (t[0] <= at - lead and t[-1] > at) or size == 0:
        raise ModelError("the record does not cover the step with its lead, or the step is zero")
    before = float(np.mean(v[(t >= at - lead) & (t <= at)]))
    after = t > at
    final = float(np.mean(v[after][-max(4, int(tail * np.count_nonzero(after))):]))
    if abs(final - before) < 1e-3 * abs(size):
        raise ModelError("the response does not move with the step")
    togo = (final - v[after]) / (final - before)
    times = t[after]
    start = int(np.argmax(togo < 0.7))
    end = int(np.argmax(togo < 0.1))
    if not 0 < start < end or end - start < 5:
        raise ModelError("the response does not settle within the record")
    slope, _ = np.polyfit(times[start:end], np.log(togo[start:end]), 1)
    if not slope < 0:
        raise ModelError("the response does not settle toward its final level")
    return float(-1 / slope), (final - before) / size


def uniform(t, v, step):
    """v on a uniform grid of step from its first time, by linear interpolation, an even number of samples."""
    t, v = measure._checked(t, v)
    count = int((t[-1] - t[0]) / step) // 2 * 2
    if count < 16:
        raise ModelError("the record is too short to resample")
    grid = t[0] + step * np.arange(count)
    return np.interp(grid, t, v)


def gaussian_record(frequency, density, step, length, rng):
    """One period of a stationary Gaussian signal with a one-sided density (V^2/Hz) given on a grid, none beyond it."""
    frequency, density = _finite("noise grid", frequency), _finite("noise density", density)
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise density needs an increasing grid of equal length")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    if length < 16 or length % 2:
        raise ModelError("a record needs an even length of 16 samples or more")
    bins = np.fft.rfftfreq(length, step)
    shaped = np.interp(bins, frequency, density, left=0.0, right=0.0)
    shaped[0] = shaped[-1] = 0.0
    # E|X_k|^2 = N S(f_k) / (2 step) gives the density back, one-sided
    size = np.sqrt(shaped * length / (2 * step))
    spectrum = size * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins))) / math.sqrt(2)
    return np.fft.irfft(spectrum, n=length)


def upcrossings(record, levels):
    """Rising crossings of each level by a periodic record."""
    record = _finite("record", record)
    previous = np.roll(record, 1)
    rising = record > previous
    below, above = np.sort(previous[rising]), np.sort(record[rising])
    levels = np.asarray(levels, dtype=float)
    return np.searchsorted(below, levels, side="left") - np.searchsorted(above, levels, side="left")


def exceedances(record, levels):
    """Samples of a record above each level."""
    ordered = np.sort(_finite("record", record))
    return len(ordered) - np.searchsorted(ordered, np.asarray(levels, dtype=float), side="right")


@dataclasses.dataclass
class Tail:
    """An exponential tail, count rate = exp(intercept - level / slope), fitted over [low, high]."""

    slope: float  # V for each e-fold
    intercept: float
    low: float
    high: float
    decades: float

    def at(self, level):
        return math.exp(self.intercept - level / self.slope)


def fit_tail(levels, counts, per, decades=3.0, least=10):
    """Exponential tail of counts against level, counted over per (seconds, or samples).

    The fit spans the deepest `decades` decades of the tail that hold at least `least` counts a level, least squares
    on ln(count) with each level weighted by its count. A tail of fewer decades, or one that does not fall, fails.
    """
    levels, counts = _finite("tail levels", levels), _finite("tail counts", counts)
    if levels.shape != counts.shape or len(levels) < 3 or np.any(np.diff(levels) <= 0) or np.any(counts < 0):
        raise ModelError("a tail needs increasing levels and counts that are not negative, of equal length")
    if not per > 0:
        raise ModelError("a tail's counting time or sample count must be positive")
    index = np.arange(len(levels))
    peak = int(np.argmax(counts))
    counted = (index >= peak) & (counts >= least)
    if not np.any(counted):
        raise ModelError(f"no level beyond the bulk holds {least} counts")
    deepest = int(index[counted].max())
    top = counts[deepest] * 10**decades
    if counts[peak] < top:
        raise ModelError(f"the tail spans {math.log10(counts[peak] / counts[deepest]):.2f} decades, "
                         f"fewer than {decades:g}")
    first = int(index[(index >= peak) & (index <= deepest) & (counts >= top)].max())
    used = (index >= first) & (index <= deepest) & (counts > 0)
    x, weight = levels[used], counts[used]
    gradient, intercept = np.polyfit(x, np.log(weight / per), 1, w=np.sqrt(weight))
    if not gradient < 0:
        raise ModelError("the counts do not fall along the tail")
    return Tail(float(-1 / gradient), float(intercept), float(x[0]), float(x[-1]),
                float(math.log10(counts[first] / counts[deepest])))


# BIT ERROR RATE AND FALSE WAKES
@dataclasses.dataclass
class Slicing:
    threshold: float  # detected step at which the slicer trips, no offset (V)
    offset_sigma: float  # of the whole threshold, from mismatch samples (V)
    residual: float = 0.0  # detected step left half a bit after a strong 1 (V)

    def thresholds(self):
        spread = SIGMAS * self.offset_sigma
        return self.threshold - spread, self.threshold + spread


@dataclasses.dataclass
class Quiet:
    """The detector's output with noise alone: its exceedance and rising-crossing counts, and their tails."""

    levels: np.ndarray
    above: np.ndarray  # samples above each level
    rises: np.ndarray  # rising crossings of each level
    samples: int
    seconds: float
    mean: float
    rms: float
    _tails: dict = dataclasses.field(default_factory=dict, repr=False)

    def probability(self, level):
        """Chance that the output lies above level at one instant, counted where it can be, else the tail's."""
        return self._read("probability", level)

    def rate(self, level):
        """Rising crossings of level a second, counted where it can be, else the tail's."""
        return self._read("rate", level)

    def tail(self, kind="rate"):
        """The fitted tail of the crossings ("rate") or of the exceedances, fitted once."""
        if kind not in self._tails:
            counts, per = (self.rises, self.seconds) if kind == "rate" else (self.above, self.samples)
            self._tails[kind] = fit_tail(self.levels, counts, per)
        return self._tails[kind]

    def _read(self, kind, level, least=10):
        counts, per = (self.rises, self.seconds) if kind == "rate" else (self.above, self.samples)
        index = int(np.searchsorted(self.levels, level))
        if index < len(self.levels) and counts[index] >= least:
            return float(np.interp(level, self.levels, counts) / per)
        return self.tail(kind).at(level)


def quiet_output(detector, frequency, density, step=10e-9, length=2**20, records=10, seed=1, levels=2001):
    """The detector's output law with noise of the given density alone at its input, from seeded records.

    The levels run from zero to four times the first record's highest output, and no later record may pass them.
    """
    rng = np.random.default_rng(seed)
    grid = above = rises = None
    moments = []
    for _ in range(records):
        output = detector.output(gaussian_record(frequency, density, step, length, rng), step)
        if grid is None:
            grid = np.linspace(0.0, 4 * output.max(), levels)
            above, rises = np.zeros(levels), np.zeros(levels)
        above += exceedances(output, grid)
        rises += upcrossings(output, grid)
        moments.append((output.mean(), np.mean(output**2)))
    if not records > 0 or rises[-1] > 0 or above[-1] > 0:
        raise ModelError("no record, or a record passed four times the first one's highest output")
    mean, square = np.mean(moments, axis=0)
    return Quiet(grid, above, rises, records * length, records * length * step, float(mean),
                 float(math.sqrt(max(square - mean**2, 0.0))))


def tone_record(frequency, density, intermediate, step=10e-9, length=2**21, seed=2):
    """Seeded noise of the given density and a unit carrier at the IF, each one period of length samples."""
    rng = np.random.default_rng(seed)
    noise = gaussian_record(frequency, density, step, length, rng)
    # A whole number of cycles in the record, so that the carrier wraps round as the filter does
    cycles = max(1, round(intermediate * length * step))
    carrier = np.cos(2 * np.pi * cycles * np.arange(length) / length + rng.uniform(0, 2 * np.pi))
    return noise, carrier


def miss_chance(detector, noise, carrier, amplitude, threshold, step=10e-9):
    """Chance that the output for a tone plus noise lies below threshold at one instant."""
    output = detector.output(amplitude * carrier + noise, step)
    return np.count_nonzero(output < threshold) / len(output)


def ber_at(miss, quiet, slicing, threshold):
    """On-off keying, equal ones and zeros, one decision a bit at mid-bit.

    A 1 is missed when the detector's output lies below the threshold; a 0 fires when it lies above, and a 0 after
    a 1 starts from the residual that the chain's recovery leaves.
    """
    false_after_zero = quiet.probability(threshold)
    false_after_one = quiet.probability(threshold - slicing.residual)
    return 0.5 * miss + 0.25 * false_after_zero + 0.25 * false_after_one


# SENSITIVITY
def solve_level(ber_of_dbm, target=TARGET_BER, low=-120.0, high=-10.0, tolerance=0.01):
    """Input level in dBm at which a falling bit error rate reaches target, or None where it never does."""
    if not low < high:
        raise ModelError("the search range is empty")
    at_low, at_high = ber_of_dbm(low), ber_of_dbm(high)
    for value in (at_low, at_high):
        if not (isinstance(value, float) and 0 <= value <= 1):
            raise ModelError(f"bit error rate {value!r} is not a probability")
    if at_high > target:
        return None
    if at_low <= target:
        raise ModelError(f"the bit error rate is already {at_low:.3g} at {low} dBm; widen the range")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if ber_of_dbm(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def worst(values):
    """The worst (highest) sensitivity of {label: dBm}; a level that never reaches the target is worst of all."""
    if not values:
        raise ModelError("no sensitivities to compare")
    for label, value in values.items():
        if value is not None and not math.isfinite(value):
            raise ModelError(f"sensitivity at {label} is {value}")
    missing = [label for label, value in values.items() if value is None]
    if missing:
        return missing[0], None
    label = max(values, key=values.get)
    return label, values[label]


# CHAIN
@dataclasses.dataclass
class Chain:
    front_end: float  # gate amplitude per EMF amplitude at 403.5 MHz
    conversion: float  # IF current per gate voltage, about g_m0 / pi (S)
    if_hz: np.ndarray  # grid of the IF run
    transimpedance: np.ndarray  # detector input per IF current at the mixer output (Ohm)
    if_density: np.ndarray  # IF-band sources at the detector input, half duty (V^2/Hz)
    rf_hz: np.ndarray  # grid of the RF run
    gate_density: np.ndarray  # source, match and M1 noise, referred to M1's gate (V^2/Hz)
    compression: Table  # IF amplitude at the detector against its linear value
    detector: Detector
    slicing: Slicing
    step: float = 10e-9  # of the seeded records
    quiet_records: int = 10  # of 2^20 samples, about 0.1 s of noise in all

    def __post_init__(self):
        self._quiet, self._tones = {}, {}

    def transimpedance_at(self, frequency):
        return float(np.interp(frequency, self.if_hz, self.transimpedance))

    def amplitude(self, dbm, intermediate):
        linear = if_amplitude(measure.dbm_to_emf(dbm), self.front_end, self.conversion,
                              self.transimpedance_at(intermediate))
        return float(self.compression(linear))

    def noise_density(self, intermediate, rf_hz=403.5e6):
        folded = fold_sidebands(self.rf_hz, self.gate_density, rf_hz - intermediate, self.if_hz)
        return output_noise_density(self.if_hz, self.if_density, folded, self.conversion, self.transimpedance)

    def noise(self, intermediate):
        return rms(self.if_hz, self.noise_density(intermediate))

    def quiet(self, intermediate):
        """The detector's output law with noise alone at this IF's LO."""
        if intermediate not in self._quiet:
            self._quiet[intermediate] = quiet_output(self.detector, self.if_hz, self.noise_density(intermediate),
                                                     self.step, records=self.quiet_records)
        return self._quiet[intermediate]

    def miss(self, dbm, intermediate, threshold):
        if intermediate not in self._tones:
            self._tones[intermediate] = tone_record(self.if_hz, self.noise_density(intermediate), intermediate,
                                                    self.step)
        noise, carrier = self._tones[intermediate]
        return miss_chance(self.detector, noise, carrier, self.amplitude(dbm, intermediate), threshold, self.step)

    def ber(self, dbm, intermediate, end=None):
        """Bit error rate with the threshold at one end of its offset spread, or at the worse of the two."""
        low, high = self.slicing.thresholds()
        ends = {"low": low, "high": high}
        chosen = ends.values() if end is None else [ends[end]]
        quiet = self.quiet(intermediate)
        return float(max(ber_at(self.miss(dbm, intermediate, threshold), quiet, self.slicing, threshold)
                         for threshold in chosen))

    def sensitivity(self, intermediate):
        """Input for the target bit error rate with the threshold at the high end of its spread."""
        return solve_level(lambda dbm: self.ber(dbm, intermediate, "high"))

    def false_wakes(self, intermediate, threshold):
        """Rising crossings of a threshold by the detector's output with noise alone, an hour; infinite where the
        threshold lies at or below the output's mean, which holds the slicer high."""
        quiet = self.quiet(intermediate)
        if threshold <= quiet.mean:
            return math.inf
        return 3600.0 * quiet.rate(threshold)


# ENVELOPE AMPLITUDE
def envelope_step(t, env, reference, quiet, window):
    """Mean of env - reference over the window, less its mean over the quiet window (V)."""
    t, env = measure._checked(t, env)
    _, reference = measure._checked(t, reference)
    difference = env - reference
    levels = []
    for start, stop in (quiet, window):
        if not stop > start:
            raise ModelError("an averaging window is empty")
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 4 or t[0] > start or t[-1] < stop:
            raise ModelError(f"the waveform does not cover {start:.3g} to {stop:.3g} s")
        levels.append(np.trapezoid(difference[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return float(levels[1] - levels[0])


def error_db(model, measured):
    """Size of the difference of two amplitudes in dB."""
    if not (model > 0 and measured > 0 and math.isfinite(model) and math.isfinite(measured)):
        raise ModelError(f"amplitudes {model!r} and {measured!r} must be positive and finite")
    return abs(20 * math.log10(model / measured))

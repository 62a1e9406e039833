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


# ENVELOPE STATISTICS
def _log_i0(z):
    z = np.asarray(z, dtype=float)
    small = np.minimum(z, 500.0)
    large = np.maximum(z, 500.0)
    return np.where(z <= 500.0, np.log(np.i0(small)), large - 0.5 * np.log(2 * np.pi * large) + np.log1p(1 / (8 * large)))


def rice_cdf(r, amplitude, sigma, points=4001):
    """Probability that the envelope of a tone of amplitude plus Gaussian noise of sigma lies below r."""
    _finite("sigma", sigma, positive=True)
    if amplitude < 0 or not math.isfinite(amplitude):
        raise ModelError("the tone amplitude must be finite and not negative")
    if r <= 0:
        return 0.0
    if math.isinf(r):
        return 1.0
    if amplitude == 0:
        return float(-np.expm1(-r * r / (2 * sigma * sigma)))
    grid = np.linspace(0.0, r, points)
    log_pdf = (np.log(np.maximum(grid, 1e-300) / sigma**2) - (grid**2 + amplitude**2) / (2 * sigma**2)
               + _log_i0(grid * amplitude / sigma**2))
    return float(min(1.0, np.trapezoid(np.exp(log_pdf), grid)))


def noise_exceeds(r, sigma):
    """Probability that the envelope of Gaussian noise alone exceeds r (Rayleigh)."""
    _finite("sigma", sigma, positive=True)
    if r <= 0:
        return 1.0
    return float(np.exp(-r * r / (2 * sigma * sigma)))


# BIT ERROR RATE
@dataclasses.dataclass
class Slicing:
    law: Table  # detected step (V) against IF amplitude at the detector (V)
    threshold: float  # detected step at which the slicer trips, no offset (V)
    offset_sigma: float  # of the whole threshold, from mismatch samples (V)
    residual: float = 0.0  # detected step left half a bit after a strong 1 (V)

    def thresholds(self):
        spread = SIGMAS * self.offset_sigma
        return self.threshold - spread, self.threshold + spread


def ber_at(amplitude, sigma, slicing, threshold):
    """On-off keying, equal ones and zeros, one decision a bit at mid-bit.

    A 1 is missed when the Rice envelope stays below the threshold's amplitude; a 0 fires when noise alone
    passes it, and a 0 after a 1 starts from the residual that the chain's recovery leaves.
    """
    edge = slicing.law.inverse(threshold) if threshold > 0 else 0.0
    edge_after_one = slicing.law.inverse(threshold - slicing.residual) if threshold > slicing.residual else 0.0
    miss = rice_cdf(edge, amplitude, sigma)
    false_after_zero = noise_exceeds(edge, sigma)
    false_after_one = noise_exceeds(edge_after_one, sigma)
    return 0.5 * miss + 0.25 * false_after_zero + 0.25 * false_after_one


def ber(amplitude, sigma, slicing):
    """Bit error rate at the worse end of the threshold's offset spread."""
    return max(ber_at(amplitude, sigma, slicing, threshold) for threshold in slicing.thresholds())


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
    slicing: Slicing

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

    def ber(self, dbm, intermediate):
        return ber(self.amplitude(dbm, intermediate), self.noise(intermediate), self.slicing)

    def sensitivity(self, intermediate):
        sigma = self.noise(intermediate)
        return solve_level(lambda dbm: ber(self.amplitude(dbm, intermediate), sigma, self.slicing))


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

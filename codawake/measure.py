"""Measurements on simulated waveforms: crossings, frequency, edges, phasors, reflection."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise", start=None, stop=None):
    """Times where v crosses level on the given edge ('rise' or 'fall'), by linear interpolation."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1, t0, t1 = v[index], v[index + 1], t[index], t[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(t, v, level, start=None, stop=None, cycles=2):
    """Frequency over the whole cycles between the first and last rising crossings of the window."""
    times = crossings(t, v, level, "rise", start, stop)
    if len(times) < cycles + 1:
        raise MeasurementError(f"only {len(times)} rising crossings in the window, {cycles + 1} needed")
    return (len(times) - 1) / (times[-1] - times[0])


def edge_count(t, v, level, start=None, stop=None):
    """Rising and falling crossings of level inside the window, as (rises, falls)."""
    return len(crossings(t, v, level, "rise", start, stop)), len(crossings(t, v, level, "fall", start, stop))


def phasor(t, v, freq, start=None, stop=None):
    """Amplitude and phase (radians, cosine reference) of the tone at freq, fitted with an offset and a slope."""
    t, v = _checked(t, v)
    if not freq > 0:
        raise MeasurementError("the fit frequency must be positive")
    keep = np.ones(len(t), bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    t, v = t[keep], v[keep]
    if len(t) < 8 or (t[-1] - t[0]) * freq < 1:
        raise MeasurementError("the fit window holds less than one whole cycle")
    # Each point weighs as much time as it stands for, so that the simulator's uneven steps do not weight the fit.
    # The points themselves are fitted: linear interpolation between them would take (pi f h)^2 / 3 off the tone
    # (0.018 dB at 403.5 MHz and 62.5 ps steps).
    spacing = np.diff(t)
    weight = np.sqrt(np.concatenate([[spacing[0]], spacing[:-1] + spacing[1:], [spacing[-1]]]) / 2)
    x = t - t[0]
    basis = np.column_stack([np.cos(2 * np.pi * freq * t), np.sin(2 * np.pi * freq * t), np.ones_like(x), x])
    (a, b, _, _), *_ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a))


def reflection_db(z, z0=50.0):
    """Return loss S11 in dB of a complex impedance against z0."""
    z = complex(z)
    if not np.isfinite(z.real) or not np.isfinite(z.imag):
        raise MeasurementError("impedance is not finite")
    gamma = (z - z0) / (z + z0)
    return float(20 * np.log10(max(abs(gamma), 1e-12)))


def dbm_to_emf(dbm, r_source=50.0):
    """Peak open-circuit EMF of a source of r_source that delivers dbm into a matched load."""
    power = 1e-3 * 10 ** (dbm / 10)
    return 2 * np.sqrt(2 * r_source * power)


def log_interpolate(points, x):
    """Value at x, linear in log x between the nearest points at or below x and at or above it, from (x, y) pairs.

    Never extrapolates: raises MeasurementError unless two points or more with distinct positive x bracket x.
    """
    try:
        pairs = [(float(position), float(value)) for position, value in points]
        x = float(x)
    except (TypeError, ValueError):
        raise MeasurementError("points must be (x, y) pairs of numbers") from None
    if len(pairs) < 2:
        raise MeasurementError(f"{len(pairs)} point(s) given, two or more needed")
    if not all(np.isfinite(value) and position > 0 for position, value in pairs) or not (np.isfinite(x) and x > 0):
        raise MeasurementError("every x must be positive and every value finite")
    if len({position for position, _ in pairs}) < len(pairs):
        raise MeasurementError("two points share one x")
    below = [pair for pair in pairs if pair[0] <= x]
    above = [pair for pair in pairs if pair[0] >= x]
    if not below or not above:
        raise MeasurementError(f"no points on both sides of {x:g}")
    (x0, y0), (x1, y1) = max(below), min(above)
    if x0 == x1:
        return y0
    return y0 + (y1 - y0) * np.log(x / x0) / np.log(x1 / x0)

import numpy as np
import pytest

from codawake import measure


def sine(freq, amplitude=1.0, phase=0.0, offset=0.0, stop=2e-6, points=20001):
    t = np.linspace(0, stop, points)
    return t, offset + amplitude * np.cos(2 * np.pi * freq * t + phase)


def test_frequency_of_known_tone():
    t, v = sine(401e6, stop=100e-9, points=40001)
    assert measure.frequency(t, v, 0.0) == pytest.approx(401e6, rel=1e-4)


def test_frequency_window_and_too_few_cycles():
    t, v = sine(10e6, stop=1e-6, points=10001)
    assert measure.frequency(t, v, 0.0, start=0.2e-6, stop=0.8e-6) == pytest.approx(10e6, rel=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(t, v, 0.0, start=0.0, stop=0.15e-6)


def test_crossings_tell_rise_from_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])
    with pytest.raises(measure.MeasurementError):
        measure.crossings(t, v, 0.5, "both")


def test_edge_count_of_a_burst():
    t = np.linspace(0, 10e-6, 100001)
    v = np.where((t > 3e-6) & (t < 7e-6), 1.8, 0.0)
    assert measure.edge_count(t, v, 0.9) == (1, 1)
    assert measure.edge_count(t, v, 0.9, start=5e-6) == (0, 1)


def test_phasor_amplitude_and_phase_sign():
    t, v = sine(2.5e6, amplitude=0.1, phase=0.5, offset=0.3, stop=4e-6)
    amplitude, phase = measure.phasor(t, v, 2.5e6)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert phase == pytest.approx(0.5, abs=1e-3)
    _, negative = measure.phasor(*sine(2.5e6, amplitude=0.1, phase=-0.5, stop=4e-6), 2.5e6)
    assert negative == pytest.approx(-0.5, abs=1e-3)


def test_phasor_rejects_other_tone_and_slope():
    t = np.linspace(0, 4e-6, 40001)
    v = 0.05 * np.cos(2 * np.pi * 2.5e6 * t) + 0.2 * np.cos(2 * np.pi * 7.5e6 * t) + 1e5 * t
    amplitude, _ = measure.phasor(t, v, 2.5e6)
    assert amplitude == pytest.approx(0.05, rel=0.02)


def test_phasor_of_a_carrier_in_fixed_receiver_steps():
    # 403.5 MHz in 62.5 ps steps, 40 points a cycle: fitting the points themselves loses nothing, where a fit of
    # their linear interpolation would read 0.2% low
    t = np.arange(0, 60e-9, 62.5e-12)
    amplitude, _ = measure.phasor(t, 2e-3 * np.sin(2 * np.pi * 403.5e6 * t), 403.5e6)
    assert amplitude == pytest.approx(2e-3, rel=2e-4)


def test_phasor_weighs_uneven_steps_by_time():
    # Dense points over the first half of a window carry no more weight than sparse ones over the second
    t = np.concatenate([np.linspace(0, 2e-6, 20001), np.linspace(2e-6, 4e-6, 2001)[1:]])
    v = np.where(t < 2e-6, 0.1, 0.3) * np.cos(2 * np.pi * 2.5e6 * t)
    amplitude, _ = measure.phasor(t, v, 2.5e6)
    assert amplitude == pytest.approx(0.2, rel=0.02)


def test_reflection_db():
    assert measure.reflection_db(50) < -200
    assert measure.reflection_db(150) == pytest.approx(20 * np.log10(0.5))
    assert measure.reflection_db(50 / 3) == pytest.approx(20 * np.log10(0.5))


def test_emf_of_minus_50_dbm():
    # 10 nW into 50 Ohm is 1 mV peak at the load, so 2 mV of EMF
    assert measure.dbm_to_emf(-50) == pytest.approx(2e-3, rel=1e-6)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([], []),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(t, v, 0.5)

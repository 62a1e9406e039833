import dataclasses
import math

import numpy as np
import pytest

from codawake import measure, model


# DBM TO EMF
def test_emf_of_known_levels():
    # 0 dBm into 50 Ohm is 0.316 V peak across the load, so 0.632 V of EMF
    assert measure.dbm_to_emf(0) == pytest.approx(0.6325, rel=1e-3)
    assert measure.dbm_to_emf(-80) == pytest.approx(63.25e-6, rel=1e-3)
    assert measure.dbm_to_emf(-60) / measure.dbm_to_emf(-80) == pytest.approx(10.0)


# TABLES
def test_table_interpolates_holds_and_inverts():
    table = model.Table([0.0, 0.1, 0.2], [0.0, 0.01, 0.04])
    assert table(0.05) == pytest.approx(0.005)
    assert table(0.5) == pytest.approx(0.04)
    assert table.inverse(0.025) == pytest.approx(0.15)
    assert table.inverse(0.05) == math.inf


def test_table_refuses_bad_columns():
    with pytest.raises(model.ModelError):
        model.Table([0.0, 0.2, 0.1], [0.0, 1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.Table([0.0, 0.1], [0.0, float("nan")])
    with pytest.raises(model.ModelError):
        model.Table([0.0], [0.0])
    with pytest.raises(model.ModelError):
        model.Table([0.0, 0.1, 0.2], [0.0, 0.02, 0.01]).inverse(0.015)


def test_monotonic_keeps_small_dips_and_refuses_large_ones():
    assert list(model.monotonic([0.0, 1.0, 0.9995, 2.0], 1e-3)) == [0.0, 1.0, 1.0, 2.0]
    with pytest.raises(model.ModelError):
        model.monotonic([0.0, 1.0, 0.5, 2.0], 1e-3)


# GAIN
def test_if_amplitude_multiplies_the_stages():
    # 63.2 uV of EMF, 3.1 to the gate, 0.314 mS of conversion, 1.27 MOhm of chain: 78 mV at the detector
    assert model.if_amplitude(63.25e-6, 3.1, 0.314e-3, 1.27e6) == pytest.approx(78.2e-3, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.if_amplitude(63.25e-6, -3.1, 0.314e-3, 1.27e6)
    with pytest.raises(model.ModelError):
        model.if_amplitude(float("nan"), 3.1, 0.314e-3, 1.27e6)


# NOISE FOLDING
def test_white_gate_noise_folds_to_twice_its_density():
    rf = np.linspace(380e6, 420e6, 401)
    folded = model.fold_sidebands(rf, np.full_like(rf, 4e-17), 401e6, np.array([1e6, 2.5e6]))
    assert folded == pytest.approx([8e-17, 8e-17])


def test_folding_adds_the_upper_and_the_lower_sideband():
    rf = np.linspace(390e6, 412e6, 2201)
    density = np.where(rf > 401e6, 3e-17, 1e-17)
    # LO at 401 MHz: the upper sideband at 403.5 MHz, the lower at 398.5 MHz
    assert model.fold_sidebands(rf, density, 401e6, np.array([2.5e6]))[0] == pytest.approx(4e-17)
    # LO at 406 MHz: both sidebands above 401 MHz
    assert model.fold_sidebands(rf, density, 406e6, np.array([2.5e6]))[0] == pytest.approx(6e-17)


def test_folding_refuses_a_grid_that_misses_a_sideband_or_is_garbled():
    rf = np.linspace(400e6, 407e6, 71)
    with pytest.raises(model.ModelError):
        model.fold_sidebands(rf, np.ones_like(rf), 401e6, np.array([2.5e6]))
    with pytest.raises(model.ModelError):
        model.fold_sidebands(rf[::-1], np.ones_like(rf), 403.5e6, np.array([1e6]))
    with pytest.raises(model.ModelError):
        model.fold_sidebands(rf, -np.ones_like(rf), 403.5e6, np.array([1e6]))


def test_output_density_adds_the_folded_noise_through_the_chain():
    folded = np.array([8e-17])
    total = model.output_noise_density(np.array([2.5e6]), np.array([1e-11]), folded, 0.314e-3, np.array([1.27e6]))
    assert total[0] == pytest.approx(1e-11 + 8e-17 * (0.314e-3 * 1.27e6) ** 2)


def test_rms_of_a_flat_density():
    grid = np.linspace(0, 4e6, 101)
    assert model.rms(grid, np.full_like(grid, 1e-10)) == pytest.approx(0.02)
    with pytest.raises(model.ModelError):
        model.rms(grid, np.full(50, 1e-10))
    with pytest.raises(model.ModelError):
        model.rms(grid, -np.full_like(grid, 1e-10))


# ENVELOPE STATISTICS
# DETECTOR OUTPUT LAW
def test_detector_steady_output_of_a_tone():
    detector = model.Detector(10.0, 0.04, 1e-6)
    # Small tones are square law, b (a A)^2 / 4; large ones follow the peak, b (a A - ln(2 pi a A) / 2)
    assert detector.steady(0.01) == pytest.approx(0.04 * 0.1**2 / 4, rel=1e-3)
    assert detector.steady(1.0) == pytest.approx(0.04 * (10.0 - 0.5 * math.log(2 * math.pi * 10.0) + 1 / 80), rel=1e-3)
    # The filtered output of a sampled tone comes to the same level when the pole is far below the tone
    t = np.arange(2**14) * 10e-9
    tone = 0.2 * np.cos(2 * np.pi * 410 / (2**14 * 10e-9) * t)
    assert np.mean(detector.output(tone, 10e-9)) == pytest.approx(float(detector.steady(0.2)), rel=0.01)


def test_detector_pole_in_the_sampled_output():
    # A step of cosh(a v) from 1 to e: y follows 1 + (e - 1)(1 - exp(-t / tau)), and d = b ln y
    detector = model.Detector(1.0, 0.05, 1e-6)
    step = 10e-9
    v = np.zeros(4096)
    v[2048:] = math.acosh(math.e)
    d = detector.output(v, step)
    t = 100 * step
    assert d[2048 + 100] == pytest.approx(0.05 * math.log(1 + (math.e - 1) * (1 - math.exp(-t / 1e-6))), rel=0.02)
    assert d[-1] == pytest.approx(0.05, rel=1e-3)


def test_detector_refuses_garbled_input():
    with pytest.raises(model.ModelError):
        model.Detector(10.0, -0.04, 0.25e-6)
    with pytest.raises(model.ModelError):
        model.Detector(10.0, 0.04, 0.25e-6).output(np.array([0.0, float("nan")] * 10), 10e-9)
    with pytest.raises(model.ModelError):
        model.Detector(10.0, 0.04, 0.25e-6).output(np.zeros(8), 10e-9)


def test_law_fit_finds_the_scales_of_a_known_law():
    known = model.Detector(8.5, 0.048, 0.3e-6)
    amplitude = np.array([0.0, 0.005, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3])
    fitted = model.fit_detector(amplitude, known.steady(amplitude), 0.3e-6)
    assert fitted.scale == pytest.approx(8.5, rel=1e-3)
    assert fitted.swing == pytest.approx(0.048, rel=1e-3)
    # A law twice as large in its output, not in its input
    doubled = model.fit_detector(amplitude, 2 * known.steady(amplitude), 0.3e-6)
    assert doubled.swing == pytest.approx(0.096, rel=1e-3) and doubled.scale == pytest.approx(8.5, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_detector(amplitude[:2], known.steady(amplitude[:2]), 0.3e-6)
    with pytest.raises(model.ModelError):
        model.fit_detector(amplitude, known.steady(amplitude)[:-1], 0.3e-6)


def test_step_time_constant_of_a_known_response():
    t = np.linspace(0, 3e-6, 3001)
    v = 0.5 + np.where(t > 1e-6, 3.2e-3 * (1 - np.exp(-(t - 1e-6) / 0.3e-6)), 0.0)
    tau, gain = model.step_time_constant(t, v, 1e-6, 4e-3)
    assert tau == pytest.approx(0.3e-6, rel=0.02)
    assert gain == pytest.approx(0.8, rel=0.01)
    # A falling response reads the same constant and a negative gain
    tau, gain = model.step_time_constant(t, 1.0 - v, 1e-6, 4e-3)
    assert tau == pytest.approx(0.3e-6, rel=0.02) and gain == pytest.approx(-0.8, rel=0.01)
    with pytest.raises(model.ModelError):
        model.step_time_constant(t, np.full_like(t, 0.5), 1e-6, 4e-3)
    with pytest.raises(model.ModelError):
        model.step_time_constant(t[:500], v[:500], 1e-6, 4e-3)


def flat_density(sigma, low=0.5e6, high=7e6):
    frequency = np.geomspace(2e4, 3e7, 600)
    density = np.where((frequency >= low) & (frequency <= high), 1.0, 0.0)
    return frequency, density * sigma**2 / np.trapezoid(density, frequency)


def test_gaussian_record_has_the_density_rms():
    frequency, density = flat_density(0.024)
    record = model.gaussian_record(frequency, density, 10e-9, 2**18, np.random.default_rng(5))
    assert np.std(record) == pytest.approx(0.024, rel=0.03)
    # Nothing below the band's low edge
    spectrum = np.abs(np.fft.rfft(record)) ** 2
    bins = np.fft.rfftfreq(2**18, 10e-9)
    assert spectrum[(bins > 0) & (bins < 0.4e6)].sum() < 1e-3 * spectrum.sum()
    with pytest.raises(model.ModelError):
        model.gaussian_record(frequency, density, 10e-9, 15, np.random.default_rng(5))
    with pytest.raises(model.ModelError):
        model.gaussian_record(frequency[::-1], density, 10e-9, 1024, np.random.default_rng(5))


def test_upcrossings_follow_rice_for_a_gaussian_record():
    # A flat band from f1 to f2 crosses u upward sqrt((f2^3 - f1^3) / (3 (f2 - f1))) exp(-u^2 / 2 sigma^2) times a second
    frequency, density = flat_density(1.0, 1e6, 5e6)
    record = model.gaussian_record(frequency, density, 10e-9, 2**20, np.random.default_rng(7))
    zero_rate = math.sqrt((5e6**3 - 1e6**3) / (3 * 4e6))
    seconds = 2**20 * 10e-9
    counted = model.upcrossings(record, [0.0, 2.0]) / seconds
    assert counted[0] == pytest.approx(zero_rate, rel=0.03)
    assert counted[1] == pytest.approx(zero_rate * math.exp(-2.0), rel=0.1)
    # A record read as periodic: one fall and one rise cross 0.5 upward once, and exceedances count samples above
    valley = np.concatenate([np.linspace(1, 0, 50), np.linspace(0, 1, 50)])
    assert list(model.upcrossings(valley, [0.5, 1.5])) == [1, 0]
    assert list(model.exceedances(np.arange(10.0), [2.5, 8.5])) == [7, 1]


def test_quiet_law_without_filter_matches_its_closed_form():
    # With a pole far above the band the output is b ln cosh(a v) sample by sample, so it lies above u exactly when
    # |v| > acosh(exp(u / b)) / a, a Gaussian tail known in closed form
    frequency, density = flat_density(0.02)
    detector = model.Detector(12.0, 0.04, 1e-12)
    quiet = model.quiet_output(detector, frequency, density, records=2, length=2**18)
    for level in (0.001, 0.003):
        edge = math.acosh(math.exp(level / 0.04)) / 12.0
        assert quiet.probability(level) == pytest.approx(math.erfc(edge / (0.02 * math.sqrt(2))), rel=0.05)
    # Small noise: the mean output is b a^2 sigma^2 / 2 less its own second-order term
    assert quiet.mean == pytest.approx(0.04 * 144 * 0.02**2 / 2, rel=0.05)


def test_tail_fit_of_a_synthetic_exponential():
    levels = np.linspace(0, 0.02, 201)
    counts = np.floor(1e7 * np.exp(-levels / 0.7e-3))
    tail = model.fit_tail(levels, counts, 0.1)
    assert tail.slope == pytest.approx(0.7e-3, rel=0.02)
    assert tail.at(0.0) == pytest.approx(1e8, rel=0.1)
    assert tail.decades >= 3
    # A tail read backwards does not fall, and a short one spans too few decades
    with pytest.raises(model.ModelError):
        model.fit_tail(levels, counts[::-1], 0.1)
    with pytest.raises(model.ModelError):
        model.fit_tail(levels, np.floor(1e3 * np.exp(-levels / 0.7e-3)), 0.1)
    with pytest.raises(model.ModelError):
        model.fit_tail(levels[:2], counts[:2], 0.1)


def test_detector_noise_rises_four_times_with_twice_the_noise():
    # Square law: the mean rise goes as sigma^2
    frequency, density = flat_density(0.01)
    detector = model.Detector(8.5, 0.048, 0.3e-6)
    small = model.quiet_output(detector, frequency, density, records=1, length=2**18)
    large = model.quiet_output(detector, frequency, 4 * density, records=1, length=2**18)
    assert large.mean / small.mean == pytest.approx(4.0, rel=0.05)
    assert large.rms / small.rms == pytest.approx(4.0, rel=0.1)


# BIT ERROR RATE
def test_ber_counts_misses_and_false_ones():
    frequency, density = flat_density(0.02)
    detector = model.Detector(8.5, 0.048, 0.3e-6)
    quiet = model.quiet_output(detector, frequency, density, records=2, length=2**18)
    clean = model.Slicing(0.02, 0.0)
    # A sure miss costs half; a residual that reaches the threshold costs a quarter more
    assert model.ber_at(1.0, quiet, clean, 0.02) == pytest.approx(0.5, rel=1e-3)
    stuck = model.Slicing(0.02, 0.0, residual=0.02)
    assert model.ber_at(0.0, quiet, stuck, 0.02) == pytest.approx(0.25, rel=1e-3)
    assert model.ber_at(0.0, quiet, clean, 0.02) < 1e-9
    assert model.Slicing(0.02, 0.003).thresholds() == pytest.approx((0.011, 0.029))


def test_miss_chance_falls_with_the_tone():
    frequency, density = flat_density(0.02)
    detector = model.Detector(8.5, 0.048, 0.3e-6)
    noise, carrier = model.tone_record(frequency, density, 2.5e6, length=2**17)
    edge = 0.02
    amplitude = [float(a) for a in np.linspace(0.05, 0.4, 8)]
    chances = [model.miss_chance(detector, noise, carrier, a, edge) for a in amplitude]
    assert chances[0] == pytest.approx(1.0) and chances[-1] == 0.0
    assert all(later <= earlier for earlier, later in zip(chances, chances[1:]))
    # Half the time below the threshold where the tone alone sits on it
    middle = [a for a in np.linspace(0.1, 0.3, 201) if abs(float(detector.steady(a)) - edge) < 1e-4][0]
    assert model.miss_chance(detector, noise, carrier, middle, edge) == pytest.approx(0.5, abs=0.1)


# SENSITIVITY
def test_solver_finds_the_level_of_a_known_curve():
    # BER falls a decade every 5 dB and reaches 1e-3 at -62 dBm
    curve = lambda dbm: float(min(0.5, 1e-3 * 10 ** (-(dbm + 62) / 5)))  # noqa: E731
    assert model.solve_level(curve) == pytest.approx(-62.0, abs=0.02)


def test_solver_reports_a_floor_and_refuses_a_garbled_rate():
    assert model.solve_level(lambda dbm: 0.01) is None
    with pytest.raises(model.ModelError):
        model.solve_level(lambda dbm: 1e-6)
    with pytest.raises(model.ModelError):
        model.solve_level(lambda dbm: float("nan"))
    with pytest.raises(model.ModelError):
        model.solve_level(lambda dbm: 2.0)


def test_worst_if_in_both_orders():
    assert model.worst({"1p5": -68.0, "3p5": -61.0}) == ("3p5", -61.0)
    assert model.worst({"3p5": -61.0, "1p5": -68.0}) == ("3p5", -61.0)
    assert model.worst({"1p5": -68.0, "2p5": None}) == ("2p5", None)
    with pytest.raises(model.ModelError):
        model.worst({})
    with pytest.raises(model.ModelError):
        model.worst({"1p5": float("nan")})


def test_chain_sensitivity_of_a_known_linear_chain():
    # 1000 V/V from EMF to the detector and 1 mV of noise there: the 1 is detected once the tone alone lifts the output
    # past the threshold, at the amplitude where b ln I0(a A) = 20 mV; a slow pole keeps the IF ripple out
    detector = model.Detector(8.5, 0.048, 3e-6)
    amplitude = [a for a in np.linspace(0.1, 0.4, 30001) if float(detector.steady(a)) >= 0.02][0]
    expected = 10 * math.log10((amplitude / 1000 / 2) ** 2 / (2 * 50) / 1e-3)
    if_hz = np.geomspace(1e5, 2e7, 200)
    rf = np.linspace(360e6, 450e6, 901)
    chain = model.Chain(front_end=2.0, conversion=1e-3, if_hz=if_hz, transimpedance=np.full_like(if_hz, 5e5),
                        if_density=np.where((if_hz > 0.5e6) & (if_hz < 7e6), 1.5e-13, 0.0), rf_hz=rf,
                        gate_density=np.full_like(rf, 1e-30), compression=model.Table([0, 10], [0, 10]),
                        detector=detector, slicing=model.Slicing(0.02, 0.0), quiet_records=4)
    assert chain.sensitivity(2.5e6) == pytest.approx(expected, abs=0.2)
    # A higher threshold end needs more input, a lower one less
    spread = dataclasses.replace(chain, slicing=model.Slicing(0.02, 0.001))
    assert spread.sensitivity(2.5e6) > chain.sensitivity(2.5e6)
    # False wakes: none to speak of at the threshold, and a slicer held high below the quiet output's mean
    assert chain.false_wakes(2.5e6, 0.02) < 1e-6
    assert chain.false_wakes(2.5e6, 0.0) == math.inf


# ENVELOPE AMPLITUDE
def test_envelope_step_against_its_quiet_level():
    t = np.linspace(0, 2e-6, 2001)
    reference = np.full_like(t, 0.9)
    env = 0.95 + np.where(t > 1e-6, 0.012, 0.0) + 0.001 * np.sin(2 * np.pi * 5e6 * t)
    assert model.envelope_step(t, env, reference, (0.2e-6, 0.8e-6), (1.2e-6, 2.0e-6)) == pytest.approx(0.012, abs=1e-4)
    # A falling envelope reads negative
    assert model.envelope_step(t, env[::-1], reference, (0.2e-6, 0.8e-6), (1.2e-6, 2.0e-6)) == pytest.approx(-0.012, abs=1e-4)


def test_envelope_step_refuses_windows_outside_the_run():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError):
        model.envelope_step(t, t, t, (0.0, 0.5e-6), (0.8e-6, 1.5e-6))
    with pytest.raises(measure.MeasurementError):
        model.envelope_step(t, t[:50], t, (0.0, 0.5e-6), (0.6e-6, 0.9e-6))


def test_error_db_is_a_size_in_both_orders():
    assert model.error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert model.error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.error_db(0.0, 1.0)

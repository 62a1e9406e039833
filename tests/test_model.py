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
def test_rayleigh_and_rice_known_values():
    assert model.noise_exceeds(2.0, 1.0) == pytest.approx(math.exp(-2.0))
    assert model.rice_cdf(2.0, 0.0, 1.0) == pytest.approx(1 - math.exp(-2.0))
    assert model.rice_cdf(2.0, 1e-9, 1.0) == pytest.approx(1 - math.exp(-2.0), rel=1e-4)
    # A strong tone: the envelope is nearly Gaussian about sqrt(A^2 + sigma^2) = 10.05, so 3.05 and 2.95 sigma
    assert model.rice_cdf(10.0, 10.0, 1.0) == pytest.approx(0.48, abs=0.01)
    assert model.rice_cdf(7.0, 10.0, 1.0) == pytest.approx(0.00114, rel=0.1)
    assert 1 - model.rice_cdf(13.0, 10.0, 1.0) == pytest.approx(0.00159, rel=0.1)


def test_rice_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.rice_cdf(1.0, 1.0, 0.0)
    with pytest.raises(model.ModelError):
        model.rice_cdf(1.0, -1.0, 1.0)


# BIT ERROR RATE
def square_law():
    amplitude = np.linspace(0, 1.0, 201)
    return model.Table(amplitude, amplitude**2)


def test_ber_known_answer_without_offsets():
    # Threshold 0.04 V on a square law is an envelope of 0.2; noise 0.05 puts it 4 sigma out
    slicing = model.Slicing(square_law(), 0.04, 0.0)
    expected_false = math.exp(-8.0)
    expected = 0.5 * model.rice_cdf(0.2, 0.4, 0.05) + 0.5 * expected_false
    assert model.ber(0.4, 0.05, slicing) == pytest.approx(expected, rel=1e-6)
    assert model.ber(0.0, 0.05, slicing) == pytest.approx(0.5, rel=1e-3)


def test_offsets_make_it_worse_in_either_direction():
    base = model.Slicing(square_law(), 0.04, 0.0)
    spread = model.Slicing(square_law(), 0.04, 0.003)
    assert model.ber(0.4, 0.05, spread) > model.ber(0.4, 0.05, base)
    assert model.ber(0.22, 0.05, spread) > model.ber(0.22, 0.05, base)
    assert spread.thresholds() == pytest.approx((0.031, 0.049))


def test_residual_of_a_strong_one_costs_a_quarter_when_it_passes_the_threshold():
    clean = model.Slicing(square_law(), 0.04, 0.0, residual=0.0)
    stuck = model.Slicing(square_law(), 0.04, 0.0, residual=0.05)
    assert model.ber(0.6, 0.02, clean) < 1e-6
    assert model.ber(0.6, 0.02, stuck) == pytest.approx(0.25, rel=1e-3)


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
    # 1000 V/V from EMF to the detector, square law, threshold 0.04 V (envelope 0.2 V), no noise to speak of:
    # the 1 is detected once its amplitude passes 0.2 V, an EMF of 0.2 mV, -70.0 dBm
    if_hz = np.geomspace(1e5, 2e7, 200)
    rf = np.linspace(360e6, 450e6, 901)
    chain = model.Chain(front_end=2.0, conversion=1e-3, if_hz=if_hz, transimpedance=np.full_like(if_hz, 5e5),
                        if_density=np.full_like(if_hz, 1e-18), rf_hz=rf, gate_density=np.full_like(rf, 1e-24),
                        compression=model.Table([0, 10], [0, 10]), slicing=model.Slicing(square_law(), 0.04, 0.0))
    expected = 10 * math.log10((0.2e-3 / 2) ** 2 / (2 * 50) / 1e-3)
    assert chain.sensitivity(2.5e6) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(-70.0, abs=0.01)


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

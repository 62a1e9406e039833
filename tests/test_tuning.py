import importlib.util
from pathlib import Path

import numpy as np
import pytest

from codawake import tuning

ROOT = Path(__file__).resolve().parent.parent


def level_at(source, time):
    """Value of a PWL(...) text at one time, by linear interpolation."""
    numbers = [float(word) for word in source[source.index("(") + 1 : source.rindex(")")].split()]
    times, values = numbers[0::2], numbers[1::2]
    return float(np.interp(time, times, values))


def dco_bench():
    spec = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# CODE TO LEVELS
def test_known_code_sets_the_right_bits():
    levels = tuning.bit_levels([(0b100101, 0b00011)])
    assert [levels[f"coarse{k}"][0] for k in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"fine{k}"][0] for k in range(5)] == [1, 1, 0, 0, 0]


def test_msb_and_lsb_are_not_swapped():
    levels = tuning.bit_levels([(32, 16), (1, 1)])
    assert levels["coarse5"] == [1, 0] and levels["coarse0"] == [0, 1]
    assert levels["fine4"] == [1, 0] and levels["fine0"] == [0, 1]


def test_port_order_matches_the_cell():
    assert tuning.CODE_PORTS[:2] == ["coarse5", "coarse4"] and tuning.CODE_PORTS[-1] == "fine0"


@pytest.mark.parametrize("code", [(64, 0), (-1, 0), (0, 32), (0, -1), (1.5, 0), ("3", 0), (True, 0), (3,), 7, None, (1, 2, 3)])
def test_garbled_or_out_of_range_code_raises(code):
    with pytest.raises(ValueError):
        tuning.check_code(code)


# PWL WRITER
def test_pwl_holds_each_level_for_its_slot():
    source = tuning.pwl([0, 1, 1, 0], [0.0, 10e-9, 20e-9, 30e-9], 1.8, 40e-9, edge=100e-12)
    assert level_at(source, 5e-9) == pytest.approx(0.0)
    assert level_at(source, 10.05e-9) == pytest.approx(0.9)
    assert level_at(source, 15e-9) == pytest.approx(1.8)
    assert level_at(source, 29.9e-9) == pytest.approx(1.8)
    assert level_at(source, 35e-9) == pytest.approx(0.0)
    assert level_at(source, 40e-9) == pytest.approx(0.0)


def test_pwl_for_a_code_drives_only_its_set_bits():
    slots = tuning.plan([(0, 0), (5, 16)])
    levels = tuning.bit_levels([slot.code for slot in slots])
    starts = [slot.start for slot in slots]
    middle = (slots[1].start + slots[1].stop) / 2
    high = {port: level_at(tuning.pwl(levels[port], starts, 1.6, slots[-1].stop), middle) for port in tuning.CODE_PORTS}
    assert {port for port, value in high.items() if value > 0.8} == {"coarse2", "coarse0", "fine4"}
    assert high["coarse2"] == pytest.approx(1.6)


@pytest.mark.parametrize(
    "levels, starts",
    [([0, 2], [0.0, 1e-8]), ([0, 1], [0.0]), ([], []), ([0, 1], [1e-8, 0.0]), ([0, 1], [0.0, 5e-11])],
)
def test_pwl_rejects_bad_input(levels, starts):
    with pytest.raises(ValueError):
        tuning.pwl(levels, starts, 1.8, 1e-7, edge=1e-10)


# SLOT PLAN
def test_slots_follow_each_other_and_the_first_has_startup_time():
    slots = tuning.plan([(1, 0), (2, 0), (3, 0)], settle=5e-9, window=10e-9, startup=20e-9)
    assert slots[0].window == pytest.approx((25e-9, 35e-9))
    assert slots[1].start == pytest.approx(slots[0].stop)
    assert slots[2].window == pytest.approx((55e-9, 65e-9))


def test_plan_takes_one_div_en_and_window_for_each_code():
    slots = tuning.plan([(1, 0), (2, 0)], div_en=[True, False], window=[10e-9, 30e-9])
    assert [slot.div_en for slot in slots] == [True, False]
    assert slots[1].stop - slots[1].start == pytest.approx(tuning.SETTLE + 30e-9)
    with pytest.raises(ValueError):
        tuning.plan([(1, 0), (2, 0)], div_en=[True])
    with pytest.raises(ValueError):
        tuning.plan([])


def test_plan_takes_one_settle_for_each_code():
    slots = tuning.plan([(1, 0), (2, 0)], settle=[5e-9, 40e-9], window=10e-9, startup=0.0)
    assert slots[0].window == pytest.approx((5e-9, 15e-9))
    assert slots[1].window == pytest.approx((55e-9, 65e-9))
    with pytest.raises(ValueError):
        tuning.plan([(1, 0), (2, 0)], settle=[5e-9])


# MEASUREMENTS ON A KNOWN WAVEFORM
def square(t, frequency, vdd=1.8):
    return vdd * (np.sin(2 * np.pi * frequency * t) > 0)


def known_sweep(lo_frequency, div8_frequency, window=40e-9):
    slots = tuning.plan([(0, 0), (1, 0)], window=window, startup=0.0)
    t = np.linspace(0, slots[-1].stop, 400001)
    table = {"time": t, "v(lo)": square(t, lo_frequency), "v(div8)": square(t, div8_frequency), "i(vpre)": np.full_like(t, -2e-6)}
    return tuning.Sweep(slots, 1.8, table)


def test_lo_frequency_of_a_known_square_wave():
    sweep = known_sweep(401e6, 401e6 / 8)
    assert sweep.lo_frequency(0) == pytest.approx(401e6, rel=1e-4)
    assert sweep.lo_frequencies()[1] == pytest.approx(401e6, rel=1e-4)


def test_slot_with_too_few_cycles_raises():
    sweep = known_sweep(50e6, 50e6 / 8)
    with pytest.raises(tuning.TuningError):
        sweep.lo_frequency(0)


def test_lo_per_div8_counts_eight_and_catches_a_divide_by_four():
    assert set(known_sweep(400e6, 50e6, window=200e-9).lo_per_div8(0)) == {8}
    assert set(known_sweep(400e6, 100e6, window=200e-9).lo_per_div8(0)) == {4}


def test_lo_per_div8_is_not_fooled_by_a_div8_edge_on_an_lo_edge():
    sweep = known_sweep(400e6, 50e6, window=200e-9)
    t = sweep.table["time"]
    # div8 edges that wander by 2 ps either side of an LO edge
    wobble = 2e-12 * np.sign(np.sin(2 * np.pi * 25e6 * t + 0.3))
    sweep.table["v(div8)"] = square(t - wobble, 50e6)
    assert set(sweep.lo_per_div8(0)) == {8}


def test_prescaler_current_sign_and_size():
    assert known_sweep(400e6, 50e6).prescaler_current(0) == pytest.approx(2e-6)


def test_a_missing_trace_raises():
    sweep = known_sweep(400e6, 50e6)
    del sweep.table["v(div8)"]
    with pytest.raises(tuning.TuningError):
        sweep.lo_per_div8(0)


# BENCH GAP MEASURE
def test_largest_gap_counts_a_hole_between_coarse_codes():
    gap = dco_bench().largest_gap
    coarse_a = np.arange(390e6, 399e6, 0.5e6)
    coarse_b = np.arange(401e6, 410e6, 0.5e6)
    assert gap(np.concatenate([coarse_a, coarse_b]), 396e6, 408e6) == pytest.approx(401e6 - 398.5e6)
    assert gap(np.concatenate([coarse_b, coarse_a]), 396e6, 408e6) == pytest.approx(2.5e6)


def test_largest_gap_counts_an_uncovered_band_edge():
    gap = dco_bench().largest_gap
    assert gap(np.arange(390e6, 404e6, 0.5e6), 396e6, 408e6) == pytest.approx(408e6 - 403.5e6)
    assert gap(np.arange(399e6, 420e6, 0.5e6), 396e6, 408e6) == pytest.approx(3e6)


# BENCH CODE CHOICE
def curve(code):
    """A coarse curve at fine 0 like the DCO's: 250 MHz at code 0, about 8 MHz a code near 400 MHz."""
    return 250e6 * ((17 + np.asarray(code)) / 17) ** 0.7


def test_likely_codes_hold_the_band_and_a_code_either_side():
    bench = dco_bench()
    codes = bench.likely_codes(bench.SCOUT, curve(bench.SCOUT), 0.04, 396e6, 408e6)
    inside = [code for code in range(64) if curve(code) <= 408e6 and curve(code) * 1.04 >= 396e6]
    assert codes == list(range(codes[0], codes[-1] + 1))
    assert codes[0] < inside[0] and codes[-1] > inside[-1]


def test_likely_codes_stay_inside_the_code_range():
    bench = dco_bench()
    assert bench.likely_codes(bench.SCOUT, curve(bench.SCOUT) * 1.6, 0.04, 396e6, 408e6)[0] == 0
    assert bench.likely_codes(bench.SCOUT, curve(bench.SCOUT) * 0.55, 0.04, 396e6, 408e6)[-1] == 63


def test_touching_codes_and_their_missing_neighbours():
    bench = dco_bench()
    ends = {10: (380e6, 394e6), 11: (389e6, 403e6), 12: (398e6, 412e6), 13: (409e6, 423e6)}
    assert bench.touching_codes(ends, 396e6, 408e6) == [11, 12]
    assert bench.missing_neighbours(ends, [11, 12]) == []
    assert bench.missing_neighbours({11: ends[11], 12: ends[12]}, [11, 12]) == [10, 13]
    assert bench.missing_neighbours({63: (400e6, 420e6)}, [63]) == [62]


def test_fine_span_reaches_past_the_band_by_the_margin():
    bench = dco_bench()
    span = bench.fine_span(380e6, 411e6, 396e6, 408e6, margin=3)
    assert span == list(range(13, 32))
    assert bench.fine_span(390e6, 421e6, 396e6, 408e6, margin=3) == list(range(3, 22))


def test_uncovered_asks_for_the_missing_side_only():
    bench = dco_bench()
    curve = {value: 397e6 + value * 1e6 for value in range(5, 16)}
    assert bench.uncovered(curve, 396e6, 408e6, margin=3) == [2, 3, 4]
    curve = {value: 397e6 + value * 1e6 for value in range(5, 10)}
    assert bench.uncovered(curve, 396e6, 408e6, margin=3) == [2, 3, 4, 10, 11, 12]
    assert bench.uncovered({0: 397e6, 1: 398e6, 31: 409e6}, 396e6, 408e6) == []

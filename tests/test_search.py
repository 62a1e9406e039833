import pytest

from codawake import search


def linear_curve(low=250e6, coarse_step=7.5e6, fine_step=0.5e6):
    return {(c, f): low + c * coarse_step + f * fine_step for c in range(64) for f in range(32)}


def nearest_reachable(curve):
    """The code a correct search must reach on a monotonic curve, found by brute force."""
    coarse = max(c for c in range(64) if search.count(curve[(c, 0)]) <= search.TARGET)
    fine = max(f for f in range(32) if search.count(curve[(coarse, f)]) <= search.TARGET)
    if fine < 31 and abs(search.count(curve[(coarse, fine + 1)]) - search.TARGET) < abs(search.count(curve[(coarse, fine)]) - search.TARGET):
        fine += 1
    return coarse, fine


def test_count_at_the_target_lo():
    assert search.TARGET == 1530
    assert search.count(401.0e6) == 1529
    assert search.count(401.0e6 + 8 * 32768) == 1530
    assert search.count(5e9) == search.COUNTER_MAX


@pytest.mark.parametrize("bad", [-1.0, float("nan"), None, "401e6"])
def test_count_rejects_garbled_frequency(bad):
    with pytest.raises(search.SearchError):
        search.count(bad)


@pytest.mark.parametrize("curve", [linear_curve(), linear_curve(300e6, 5e6, 0.4e6), linear_curve(180e6, 11e6, 0.6e6)])
def test_search_reaches_the_nearest_code(curve):
    result = search.calibrate(search.table_counter(curve))
    assert (result.coarse, result.fine) == nearest_reachable(curve)
    assert result.done and result.restarts == 0
    assert abs(result.count - search.TARGET) <= search.TOLERANCE
    assert result.periods == 15 and result.time_s == pytest.approx(16 / 32768)
    assert abs(curve[(result.coarse, result.fine)] - search.LO_TARGET_HZ) < 0.5e6


def test_bit_order_matters():
    # A curve where only the MSB moves far: swapping MSB and LSB would land near 250 MHz
    curve = {(c, f): 100e6 + (c >> 5) * 290e6 + (c & 31) * 1.0e6 + f * 0.4e6 for c in range(64) for f in range(32)}
    result = search.calibrate(search.table_counter(curve))
    assert result.coarse >= 32 and result.done


def test_settling_bias_forces_one_restart():
    # Code 32 lies at 410 MHz, so a low reading in the MSB trial keeps a wrong bit
    curve = linear_curve(170e6, 7.5e6, 0.5e6)

    def counter(coarse, fine, period):
        # The bias reads 5.5% low during the first four reference periods
        scale = 0.945 if period < 4 else 1.0
        return search.count(curve[(coarse, fine)] * scale)

    result = search.calibrate(counter)
    assert result.restarts == 1 and result.done
    assert (result.coarse, result.fine) == nearest_reachable(curve)
    assert result.periods == 28 and result.time_s < 1e-3


def test_hole_between_coarse_codes_ends_in_a_miss():
    # Fine range of 6.2 MHz against coarse steps of 10 MHz leaves a hole around 401 MHz
    curve = {(c, f): 392e6 + (c - 40) * 10e6 + f * 0.2e6 for c in range(64) for f in range(32)}
    result = search.calibrate(search.table_counter(curve))
    assert not result.done and result.restarts == search.MAX_RESTARTS
    assert abs(result.count - search.TARGET) > search.TOLERANCE


def test_nearest_neighbour_prefers_the_closer_count():
    curve = linear_curve(250e6, 7.5e6, 1.0e6)
    result = search.calibrate(search.table_counter(curve))
    below = search.count(curve[(result.coarse, result.fine)])
    assert abs(below - search.TARGET) <= 2


@pytest.mark.parametrize("bad", [None, -1, 5000, 1530.0, True])
def test_garbled_count_fails(bad):
    with pytest.raises(search.SearchError):
        search.calibrate(lambda coarse, fine, period: bad)


def test_missing_code_fails():
    with pytest.raises(search.SearchError):
        search.calibrate(search.table_counter({(0, 0): 401e6}))


def test_report_prints_the_code_count_and_lo():
    result = search.calibrate(search.table_counter(linear_curve()))
    lines = search.report(result, 401.23456e6)
    assert lines[:3] == [f"cal_coarse = {result.coarse}", f"cal_fine = {result.fine}", f"cal_count = {result.count}"]
    assert lines[3] == f"cal_trials = {len(result.trials)}" and lines[4] == "cal_lo_mhz = 401.2346"


def test_a_final_miss_stops_the_bench():
    done = search.calibrate(search.table_counter(linear_curve()))
    search.require_done(done)
    missed = search.Result(5, 3, 1600, False, 1, 30, [])
    with pytest.raises(SystemExit, match="missed its target"):
        search.require_done(missed)

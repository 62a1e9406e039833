import pytest

from codawake import logiccheck, search

# lo_div8 period of an LO near 401 MHz: 1529.69 periods of it fit in one reference period
NEAR_TARGET_FS = 19950125


def linear_curve(low=250e6, coarse_step=7.5e6, fine_step=0.5e6):
    return {(c, f): low + c * coarse_step + f * fine_step for c in range(64) for f in range(32)}


def test_reference_period_is_exact():
    assert logiccheck.REF_PERIOD_FS == 30517578125
    assert logiccheck.div8_period_fs(401e6) == 19950125
    assert logiccheck.div8_period_fs(401e6, 0.5) == 39900249


def test_pair_on_a_steady_clock():
    assert logiccheck.count_pair(NEAR_TARGET_FS) == (1529, 1530)
    assert logiccheck.count_pair(2 * NEAR_TARGET_FS) == (764, 765)
    assert logiccheck.count_in_pair(1529, NEAR_TARGET_FS)
    assert logiccheck.count_in_pair(1530, NEAR_TARGET_FS)
    assert not logiccheck.count_in_pair(1528, NEAR_TARGET_FS)
    assert not logiccheck.count_in_pair(1531, NEAR_TARGET_FS)


def test_pair_after_a_step_in_the_code():
    # 16.3 ns trial after 21.6 ns cycles: N = 1869.2, and the synchroniser's slow cycles cost about one count
    slow, fast = 21621622, 16326531
    assert logiccheck.count_pair(fast) == (1869, 1870)
    assert logiccheck.count_pair(fast, slow) == (1868, 1869)
    assert not logiccheck.count_in_pair(1870, fast, slow)
    # After faster cycles the range moves up instead
    assert logiccheck.count_pair(slow, fast) == (1412, 1412)
    assert logiccheck.count_pair(slow) == (1411, 1412)
    assert not logiccheck.count_in_pair(1411, slow, fast)


def test_pair_reads_the_counter_top_when_saturated():
    assert logiccheck.count_in_pair(search.COUNTER_MAX, 1_000_000)
    assert not logiccheck.count_in_pair(search.COUNTER_MAX - 1, 1_000_000)


@pytest.mark.parametrize("bad", [0, -5, 1.9e7, None, True])
def test_pair_rejects_a_garbled_period(bad):
    with pytest.raises(ValueError):
        logiccheck.count_pair(bad)


def trace(trials, result, checks=6):
    lines = ["run linear 1000 2000"]
    lines += [f"trial {period} {coarse} {fine} {count} {period_fs}" for period, coarse, fine, count, period_fs in trials]
    lines += [f"checks_harness = {checks}", "result " + " ".join(str(value) for value in result), "end"]
    return "\n".join(lines)


def model_run(curve):
    """The trials that a correct logic would report, with the lowest count that each can read."""
    trials = []

    def counter(coarse, fine, period):
        previous = trials[-1][1:3] if trials else logiccheck.RESET_CODE
        period_fs = logiccheck.div8_period_fs(curve[(coarse, fine)])
        count = logiccheck.count_pair(period_fs, logiccheck.div8_period_fs(curve[previous]))[0]
        trials.append((period, coarse, fine, count, period_fs))
        return count

    result = search.calibrate(counter)
    return trials, (int(result.done), int(not result.done), result.coarse, result.fine, result.restarts, result.periods)


def expected(curve):
    return lambda coarse, fine, period: logiccheck.div8_period_fs(curve[(coarse, fine)])


def test_replay_accepts_a_faithful_run():
    curve = linear_curve()
    trials, result = model_run(curve)
    (run,) = logiccheck.parse(trace(trials, result))
    checks, failures = logiccheck.replay(run, expected(curve))
    assert failures == []
    assert checks == 2 * len(trials) + len(trials) + 6


def test_replay_catches_a_wrong_code_and_a_wrong_count():
    curve = linear_curve()
    trials, result = model_run(curve)
    moved = list(trials)
    period, coarse, fine, count, period_fs = moved[8]
    moved[8] = (period, coarse, fine, count + 3, period_fs)
    (run,) = logiccheck.parse(trace(moved, result))
    _, failures = logiccheck.replay(run, expected(curve))
    assert any("counted" in text for text in failures)

    (run,) = logiccheck.parse(trace(trials, (result[0], result[1], result[2], result[3] ^ 1, result[4], result[5])))
    _, failures = logiccheck.replay(run, expected(curve))
    assert any("final code" in text for text in failures)


def test_replay_catches_missing_trials():
    curve = linear_curve()
    trials, result = model_run(curve)
    (run,) = logiccheck.parse(trace(trials[:-2], result))
    _, failures = logiccheck.replay(run, expected(curve))
    assert any("could not follow" in text for text in failures)


@pytest.mark.parametrize("text", [
    "",
    "run linear 1 2\ntrial 2 32 0 1869\nend",
    "run linear 1 2\ntrial 2 32 0 1869 16326531\nchecks_harness = 6\nresult 1 0 20 2 0 15",
    "run linear 1 2\nwhatever\nend",
    "trial 2 32 0 1869 16326531",
])
def test_garbled_trace_fails(text):
    with pytest.raises(logiccheck.TraceError):
        logiccheck.parse(text)


def test_reachable_codes_hold_both_readings():
    # Code (20, 2) is a fine trial of the search, put at 1530.5 counts: read as 1530 it keeps its bit, as 1531 not
    curve = linear_curve()
    curve[(20, 2)] = 1530.5 * search.PRESCALE * search.REFERENCE_HZ
    asked, unknown = logiccheck.reachable(curve.get)
    assert not unknown
    floors, _ = logiccheck.reachable(curve.get, spread=(0,))
    assert floors < asked
    result = search.calibrate(search.table_counter(curve))
    assert {(coarse, fine) for _, coarse, fine, _ in result.trials} <= floors


def test_reachable_codes_report_what_is_not_measured():
    curve = linear_curve()
    known = {code: f for code, f in curve.items() if code[1] == 0}
    asked, unknown = logiccheck.reachable(known.get)
    assert unknown and all(fine > 0 for _, fine in unknown)
    assert unknown <= asked

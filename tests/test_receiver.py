import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from codawake import measure

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("receiver", ROOT / "benches" / "receiver.py")
receiver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(receiver)


# PREWARPING
def test_prewarp_matches_the_known_factors():
    assert receiver.prewarp(40e-12) == pytest.approx(0.999143, abs=2e-6)
    assert receiver.prewarp(50e-12) == pytest.approx(0.998661, abs=2e-6)


def test_prewarp_shrinks_with_the_step_and_vanishes_for_tiny_steps():
    assert receiver.prewarp(1e-15) == pytest.approx(1.0, abs=1e-9)
    assert receiver.prewarp(50e-12) < receiver.prewarp(40e-12) < 1.0


# CALIBRATION PHASES
def test_cal_done_follows_64_prescaled_cycles_after_settle():
    assert receiver.cal_done_time(401e6, 0.5e-6) == pytest.approx(0.5e-6 + 64 * 8 / 401e6, abs=1e-12)
    assert receiver.cal_done_time(401e6, 2e-6) - 2e-6 == pytest.approx(1.2768e-6, abs=1e-9)


def test_slower_lo_gives_a_later_cal_done():
    assert receiver.cal_done_time(300e6, 1e-6) > receiver.cal_done_time(500e6, 1e-6)


# CODES FOR THE GAIN ROW
CURVE = {(9, 0): 1.30e6, (9, 1): 1.45e6, (9, 2): 1.60e6, (9, 3): 2.40e6, (9, 4): 2.55e6, (9, 5): 3.45e6,
         (9, 6): 3.60e6, (9, 7): 3.90e6}


def test_edge_codes_list_each_side_nearest_the_edge_first():
    assert receiver.edge_codes(CURVE, 1.5e6, True) == ([(9, 2), (9, 3), (9, 4), (9, 5), (9, 6), (9, 7)],
                                                        [(9, 1), (9, 0)])
    inside, beyond = receiver.edge_codes(CURVE, 3.5e6, False)
    assert inside[:2] == [(9, 5), (9, 4)] and beyond == [(9, 6), (9, 7)]


def test_edge_codes_do_not_depend_on_the_order_of_the_curve():
    backwards = dict(reversed(list(CURVE.items())))
    assert receiver.edge_codes(backwards, 1.5e6, True) == receiver.edge_codes(CURVE, 1.5e6, True)


def test_edge_codes_need_a_code_on_each_side():
    inside = {(1, 0): 1.8e6, (1, 1): 2.5e6, (1, 2): 3.1e6}
    for edge, inside_above in ((1.5e6, True), (3.5e6, False)):
        with pytest.raises(ValueError):
            receiver.edge_codes(inside, edge, inside_above)
    with pytest.raises(ValueError):
        receiver.edge_codes({}, 1.5e6, True)


def test_middle_code_is_the_nearest_and_needs_a_curve():
    assert receiver.middle_code(CURVE, 2.5e6) == (9, 4)
    with pytest.raises(ValueError):
        receiver.middle_code({}, 2.5e6)


# GAIN AT A BAND EDGE, LINEAR IN DB AGAINST LOG IF
def test_edge_gain_known_answer():
    # An octave from 40 to 50 dB: log2(1.5) of the way at 1.5 MHz
    assert measure.log_interpolate([(1e6, 40.0), (2e6, 50.0)], 1.5e6) == pytest.approx(45.8496, abs=1e-4)
    assert measure.log_interpolate([(1e6, 40.0), (2e6, 50.0)], 2e6) == pytest.approx(50.0, abs=1e-12)


@pytest.mark.parametrize("points, expected", [
    ([(1.2e6, 52.0), (1.7e6, 56.0)], 54.5626),
    ([(1.2e6, 56.0), (1.7e6, 52.0)], 53.4374),
    ([(3.2e6, 55.0), (3.9e6, 53.0)], 54.0940),
    ([(3.2e6, 53.0), (3.9e6, 55.0)], 53.9060),
])
def test_edge_gain_rising_and_falling_in_either_order(points, expected):
    edge = 1.5e6 if points[0][0] < 2e6 else 3.5e6
    assert measure.log_interpolate(points, edge) == pytest.approx(expected, abs=1e-3)
    assert measure.log_interpolate(points[::-1], edge) == pytest.approx(expected, abs=1e-3)


def test_edge_gain_uses_the_nearest_pair_that_brackets_the_edge():
    points = [(0.7e6, 40.0), (2.2e6, 70.0), (1.2e6, 52.0), (1.7e6, 56.0)]
    assert measure.log_interpolate(points, 1.5e6) == pytest.approx(54.5626, abs=1e-3)


@pytest.mark.parametrize("points", [
    [],
    [(1.4e6, 55.0)],
    [(1.5e6, 55.0)],
    [(1.1e6, 52.0), (1.4e6, 55.0)],
    [(1.6e6, 55.0), (2.1e6, 56.0)],
    [(1.2e6, 52.0), (1.2e6, 53.0), (1.7e6, 56.0)],
    [(1.2e6, float("nan")), (1.7e6, 56.0)],
    [(-1.2e6, 52.0), (1.7e6, 56.0)],
    [(1.2e6,), (1.7e6, 56.0)],
    [("low", 52.0), (1.7e6, 56.0)],
])
def test_edge_gain_refuses_to_extrapolate_or_read_garbled_points(points):
    with pytest.raises(measure.MeasurementError):
        measure.log_interpolate(points, 1.5e6)


# BOARD LOSS AT THE RECEIVER'S STEP
# These run ngspice on the board alone, a few seconds each.
def test_prewarped_board_matches_ac(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert abs(receiver.board_loss_db()) < 0.01


def test_board_without_prewarp_loses_what_the_trapezoidal_rule_detunes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # The tool notes give 2.7 dB at 40 ps
    assert receiver.board_loss_db(factor=1.0, step=40e-12) == pytest.approx(2.7, abs=0.3)


# A RUN THAT PAUSES: SOURCES THAT A SESSION CHANGES
@pytest.fixture
def session_deck(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return receiver.deck("paused run", (22, 5), 20e-6, 1, 0, rf_dbm=-50, burst=4e-6)


def test_a_paused_run_drives_code_settle_and_div_en_from_dc_sources(session_deck):
    assert ".control" not in session_deck
    high = {name for name, level in re.findall(r"(?m)^v(\w+) \w+_drive 0 dc \{vdd \* ([01])\}", session_deck) if level == "1"}
    # code 22 is 010110, fine 5 is 00101; settle high and div_en low as asked
    assert high == {"coarse4", "coarse2", "coarse1", "fine2", "fine0", "settle"}


def test_the_paused_run_burst_starts_where_the_session_puts_it(session_deck, tmp_path):
    from codawake import session

    envelope = [line for line in session_deck.split("\n") if "burst_at" in line]
    text = "* envelope\n" + "\n".join(envelope) + "\nrload envelope 0 1meg\n.tran 10n 20u\n.save v(envelope)\n.end\n"
    run = session.Session(text, "envelope", tmp_path)
    run.run_until(1e-6)
    run.alter("vburst_at", 2e-6)
    run.run_until(8e-6)
    t, value = run.vector("time"), run.vector("v(envelope)")
    at = lambda time: float(np.interp(time, t, value))  # noqa: E731
    # 100 ns edges: half way up 50 ns after the start, full for 4 us, down 100 ns after the end
    assert at(1.9e-6) == pytest.approx(0, abs=1e-9)
    assert at(2.05e-6) == pytest.approx(0.5, abs=0.05)
    assert at(4e-6) == pytest.approx(1, abs=1e-9)
    assert at(6.05e-6) == pytest.approx(0.5, abs=0.05)
    assert at(7e-6) == pytest.approx(0, abs=1e-9)
    run.close()


# BISECTION FOR THE CODE BEYOND A BAND EDGE
def falling_if(fine):
    return 6.0e6 - 0.5e6 * fine  # IF falls as the fine code raises the LO


@pytest.mark.parametrize("edge, expected", [(3.65e6, 4), (1.35e6, 9)])
def test_last_fine_finds_the_boundary_and_measures_both_sides(edge, expected):
    asked = []

    def if_of(fine):
        asked.append(fine)
        return falling_if(fine)

    found = receiver.last_fine(if_of, lambda value: value >= edge)
    assert found == expected
    assert falling_if(found) >= edge > falling_if(found + 1)
    assert {found, found + 1} <= set(asked) and len(asked) <= 6


def test_last_fine_at_the_ends_of_the_range():
    assert receiver.last_fine(falling_if, lambda value: value >= 7e6) == -1
    assert receiver.last_fine(falling_if, lambda value: value >= -20e6) == 31

import math

import numpy as np
import pytest

from codawake import session, spice

RC = """* rc step
vstep in 0 dc 0
rseries in out 1k
cload out 0 1p
.tran 10p 20n
.save v(out)
.end
"""


def test_a_paused_transient_takes_a_changed_source(tmp_path):
    run = session.Session(RC, "rc", tmp_path)
    run.run_until(2e-9)
    assert run.vector("v(out)")[-1] == pytest.approx(0, abs=1e-9)

    # 1 V from 2 ns: the output follows 1 - exp(-t / RC) with RC = 1 ns
    run.alter("vstep", 1.0)
    run.run_until(6e-9)
    t, out = run.vector("time"), run.vector("v(out)")
    assert t[-1] >= 6e-9
    at = np.searchsorted(t, 3e-9)
    assert out[at] == pytest.approx(1 - math.exp(-(t[at] - 2e-9) / 1e-9), abs=0.02)

    # and back to 0 V: the output falls, so a swapped sign would show
    run.alter("vstep", 0.0)
    run.run_until(8e-9)
    assert run.vector("v(out)")[-1] == pytest.approx(math.exp(-2), abs=0.02)
    run.close()
    assert "condition met" in (tmp_path / "rc.log").read_text()


def test_a_second_session_in_the_same_process(tmp_path):
    run = session.Session(RC.replace("dc 0", "dc 2"), "again", tmp_path)
    run.run_until(10e-9)
    assert run.vector("v(out)")[-1] == pytest.approx(2.0, abs=1e-3)
    run.close()


def test_a_missing_vector_fails(tmp_path):
    run = session.Session(RC, "missing", tmp_path)
    run.run_until(1e-9)
    with pytest.raises(spice.SimulationError):
        run.vector("v(nowhere)")
    run.close()


def test_a_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run = session.Session(RC.replace("rseries in out 1k", "mseries out in 0 0 nomodel"), "garbled", tmp_path)
        run.run_until(1e-9)


def test_a_transient_that_ends_early_fails(tmp_path):
    run = session.Session(RC, "short", tmp_path)
    with pytest.raises(spice.SimulationError):
        run.run_until(50e-9)


def test_only_the_saved_vectors_are_kept_across_pauses(tmp_path):
    run = session.Session(RC, "saves", tmp_path)
    run.run_until(1e-9)
    run.run_until(2e-9)
    assert len(run.vector("v(out)")) == len(run.vector("time"))
    with pytest.raises(spice.SimulationError):
        run.vector("v(in)")
    run.close()


def test_drive_moves_only_the_sources_that_change(tmp_path):
    text = RC.replace("vstep in 0 dc 0", "vstep in 0 dc 0\nvhold hold 0 dc 1\nrhold hold 0 1k")
    run = session.Session(text.replace(".save v(out)", ".save v(out) v(hold)"), "drive", tmp_path)
    run.run_until(1e-9)
    run.drive({"step": 0, "hold": 1}, {"step": 1, "hold": 1}, 2.0)
    run.run_until(10e-9)
    assert run.vector("v(out)")[-1] == pytest.approx(2.0, abs=1e-3)
    assert run.vector("v(hold)")[-1] == pytest.approx(1.0, abs=1e-9)
    run.close()

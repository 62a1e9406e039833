import pytest

from codawake import budget


def write_run(folder, values):
    for corner, text in values.items():
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"threshold_mv = 25.7\nfalse_wakes_per_hour = {text}\nfalse_wakes_nominal_per_hour = 1e-4\n")


def test_met_and_missed_in_both_orders(tmp_path):
    write_run(tmp_path / "a", {"tt": "0.02", "ss_cold": "3.5", "ff_hot": "1.2e+03"})
    write_run(tmp_path / "b", {"tt": "1.2e+03", "ss_cold": "3.5", "ff_hot": "0.02"})
    for run, worst in ((tmp_path / "a", "ff_hot"), (tmp_path / "b", "tt")):
        values = budget.read(run)
        assert budget.misses(values) == [worst, "ss_cold"]
        assert budget.main([str(run)]) == 1
    # The nominal figure beside it is not the one judged
    assert budget.read(tmp_path / "a")["tt"] == pytest.approx(0.02)


def test_met_at_every_corner(tmp_path, capsys):
    write_run(tmp_path, {"tt": "0.016", "ss_cold": "0.018", "ff_hot": "4.3e-03"})
    assert budget.main([str(tmp_path)]) == 0
    assert "budget met" in capsys.readouterr().out
    # A budget of one an hour: 1.0 meets it, 2.0 (twice it) does not
    assert budget.misses({"tt": 1.0}) == []
    assert budget.misses({"tt": 2.0}) == ["tt"]
    # A threshold below the quiet output holds the slicer high, which the model prints as an infinite rate
    assert budget.figure("false_wakes_per_hour = inf\n") == float("inf")
    assert budget.misses({"tt": float("inf"), "ss_cold": 0.1}) == ["tt"]


def test_missing_or_garbled_figures_fail(tmp_path):
    write_run(tmp_path / "short", {"tt": "0.01", "ss_cold": "0.01"})
    with pytest.raises(budget.BudgetError):
        budget.read(tmp_path / "short")
    assert budget.main([str(tmp_path / "short")]) == 1
    write_run(tmp_path / "garbled", {"tt": "0.01", "ss_cold": "nan", "ff_hot": "0.01"})
    with pytest.raises(budget.BudgetError):
        budget.read(tmp_path / "garbled")
    with pytest.raises(budget.BudgetError):
        budget.figure("false_wakes_per_hour = many\n")
    with pytest.raises(budget.BudgetError):
        budget.figure("false_wakes_per_hour = 1\nfalse_wakes_per_hour = 2\n")
    with pytest.raises(budget.BudgetError):
        budget.figure("false_wakes_per_hour = -1\n")
    with pytest.raises(budget.BudgetError):
        budget.misses({})

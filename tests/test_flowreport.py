import json
import shutil
from pathlib import Path

import pytest

from codawake import flowreport

CASES = Path(__file__).resolve().parent / "cases" / "flow"
LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


@pytest.fixture
def run(tmp_path):
    for name in ("6_report.json", "5_2_route.json", "6_report.log"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, **values):
    table = json.loads(path.read_text())
    table.update(values)
    path.write_text(json.dumps(table))


def test_known_report(run):
    found = flowreport.figures(run, LIBRARIES)
    assert found == {"route_violations": 0, "setup_slack_ns": 0.388094, "hold_slack_ns": 0.0950257}


def test_negative_slack_and_violations_pass_through(run):
    edit(run / "6_report.json", finish__timing__setup__ws=-0.25, finish__timing__hold__ws=-0.01)
    edit(run / "5_2_route.json", detailedroute__route__drc_errors=7)
    found = flowreport.figures(run, LIBRARIES)
    assert found == {"route_violations": 7, "setup_slack_ns": -0.25, "hold_slack_ns": -0.01}


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "6_report.log"])
def test_missing_report_fails(run, name):
    (run / name).unlink()
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(run, LIBRARIES)


def test_garbled_report_fails(run):
    (run / "6_report.json").write_text('{"finish__timing__setup__ws": 0.3,')
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(run, LIBRARIES)


@pytest.mark.parametrize("value", [None, "0.3", float("nan"), True])
def test_slack_that_is_no_number_fails(run, value):
    edit(run / "6_report.json", finish__timing__hold__ws=value)
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(run, LIBRARIES)


def test_fractional_violation_count_fails(run):
    edit(run / "5_2_route.json", detailedroute__route__drc_errors=1.5)
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(run, LIBRARIES)


def test_one_corner_only_fails(run):
    log = run / "6_report.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "-corner fast" not in line))
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(run, LIBRARIES)

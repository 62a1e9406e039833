import subprocess
import sys
import time

import pytest

from codawake import spice


def burn(seconds):
    """A child process that spins for about this much CPU time."""
    code = f"import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass"
    subprocess.run([sys.executable, "-c", code], check=True)


def test_cpu_seconds_counts_a_finished_child():
    before = spice.cpu_seconds()
    burn(0.4)
    spent = spice.cpu_seconds() - before
    assert 0.35 < spent < 0.7


def test_cpu_seconds_ignores_the_time_a_child_sleeps():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.5)"], check=True)
    assert spice.cpu_seconds() - before < 0.3


def test_cpu_seconds_counts_our_own_work():
    # A session simulates inside the bench's own process
    before = spice.cpu_seconds()
    end = time.process_time() + 0.3
    while time.process_time() < end:
        pass
    assert 0.28 < spice.cpu_seconds() - before < 0.45


# NEIGHBOURING CELLS
def netlists(tmp_path, monkeypatch, text):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return netlist


def test_a_listed_neighbour_comes_from_signoff_alone(tmp_path, monkeypatch):
    netlist = netlists(tmp_path, monkeypatch, ".subckt dco a b\n.ends\n.SUBCKT bias vdd vss\n.ends\n")
    lines = spice.includes(("bias",)).splitlines()
    assert lines == [f'.include "{tmp_path / "header.spice"}"', f'.include "{netlist}"']


def test_an_unlisted_neighbour_comes_from_its_schematic_netlist(tmp_path, monkeypatch):
    netlists(tmp_path, monkeypatch, ".subckt dco a b\n.ends\n.subckt biasx vdd vss\n.ends\n")
    lines = spice.includes(("bias",)).splitlines()
    assert lines[-1] == f'.include "{spice.ROOT / "build" / "netlist" / "bias.spice"}"'
    assert len(lines) == 3


def test_a_neighbour_that_no_netlist_holds_fails(tmp_path, monkeypatch):
    netlists(tmp_path, monkeypatch, ".subckt dco a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.includes(("no_such_cell",))


def test_includes_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.includes()

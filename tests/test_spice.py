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


def test_cpu_seconds_ignores_our_own_work():
    before = spice.cpu_seconds()
    end = time.process_time() + 0.3
    while time.process_time() < end:
        pass
    assert spice.cpu_seconds() - before == pytest.approx(0.0, abs=1e-9)

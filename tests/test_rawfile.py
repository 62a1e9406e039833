import importlib.util
from pathlib import Path

import numpy as np
import pytest

from codawake import rawfile

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "noise_two_devices.txt"


def load_blocks():
    spec = importlib.util.spec_from_file_location("blocks", ROOT / "benches" / "blocks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RAW FILES
def test_reads_a_noise_plot():
    plots = rawfile.read(CASE)
    vectors = plots["Noise Spectral Density Curves"]
    assert vectors["frequency"] == pytest.approx([1e6, 2e6])
    assert vectors["onoise_spectrum"] == pytest.approx([5e-8, 1.3e-7])


def test_contributions_are_squared_device_totals_that_add_up():
    vectors = rawfile.read(CASE)["Noise Spectral Density Curves"]
    devices = rawfile.contributions(vectors)
    assert sorted(devices) == ["onoise.m.xmixer.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.xmixer.xrl.x0.rbody",
                               "onoise_rsource"]
    assert devices["onoise_r.xmixer.xrl.x0.rbody"] == pytest.approx([9e-16, 25e-16])
    assert sum(devices.values()) == pytest.approx(vectors["onoise_spectrum"] ** 2)


def test_cut_or_garbled_files_fail(tmp_path):
    text = CASE.read_text()
    short = tmp_path / "short.raw"
    short.write_text(text[: text.index(" 1\t2.000000e+06")])
    with pytest.raises(rawfile.RawError):
        rawfile.read(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("1.300000e-07", "1.3e-0x"))
    with pytest.raises(rawfile.RawError):
        rawfile.read(garbled)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "missing.raw")
    with pytest.raises(rawfile.RawError):
        rawfile.contributions({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


# MIXER VARIANTS FOR THE NOISE RUNS
MIXER = """* cells
.subckt mixer vdd vss rf lo ifo ifref ibias
XM1 tail rf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad='W/nf'
+ ps='2*W' m=1
XM2 ifo lo tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XRL ifo vdd vss sky130_fd_pr__res_high_po_0p35 L=11 mult=1 m=1
XCIF ifo vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
.ends
.subckt other a b
XCIF a b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
.ends
"""


def test_filter_out_and_half_duty():
    blocks = load_blocks()
    rf = blocks.mixer_variant("mixer_rf", drop_filter=True, text=MIXER)
    assert rf.startswith(".subckt mixer_rf vdd vss rf lo ifo ifref ibias")
    assert "XCIF" not in rf and "XRL" in rf and ".subckt other" not in rf
    half = blocks.mixer_variant("mixer_half", half_duty=True, text=MIXER)
    m1 = [line for line in half.split("\n") if line.startswith("XM1")][0]
    assert "W=6 " in m1 and "nf=2" in m1 and "ps='2*W'" in m1
    assert "XCIF" in half and "W=4 nf=1" in half


def test_variant_of_a_netlist_without_the_parts_fails():
    blocks = load_blocks()
    with pytest.raises(blocks.spice.SimulationError):
        blocks.mixer_variant("mixer_rf", drop_filter=True, text=MIXER.replace("XCIF ifo", "XC9 ifo"))
    with pytest.raises(blocks.spice.SimulationError):
        blocks.mixer_variant("mixer_half", half_duty=True, text=MIXER.replace("nf=4", "nf=3"))
    with pytest.raises(blocks.spice.SimulationError):
        blocks.mixer_variant("mixer_rf", drop_filter=True, text=".subckt other a b\n.ends\n")

"""The mixer's drive in the benches without the ring: an LO source like the drawn buffer, and the RF at the gate."""

import math

import blocks
from blocks import ROOT, spice
from codawake import measure

LO_HZ = 401e6
RF_HZ = blocks.RF_HZ

# DRAWN LO BUFFER
# Edges of the drawn buffer at the dco bench's load (10 to 90%), and that load: M2's gate and a wire estimate
LO_RISE, LO_FALL = 244e-12, 178e-12
LO_LOAD = [
    "xlo_wire lo 0 sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1",
]
# The buffer's last stage as drawn (dco.sch XIlo3p and XIlo3n)
PULL_UP = "sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145"
PULL_DOWN = "sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29"


def buffer_resistance():
    """Output resistance of the drawn buffer's last stage, pulling up and pulling down, as (vdd/2) over the
    current that each device gives at the corner with its gate fully on and its drain held at half supply."""
    text = "\n".join(blocks.deck_head("LO buffer output resistance at half swing") + [
        "vdd vdd 0 {vdd}",
        "vhalf half 0 {vdd / 2}",
        "vup up half 0",
        "vdown half down 0",
        f"xpull_up up 0 vdd vdd {PULL_UP}",
        f"xpull_down down vdd 0 0 {PULL_DOWN}",
        ".control", "op",
        "let r_up = v(half) / abs(i(vup))",
        "let r_down = v(half) / abs(i(vdown))",
        'echo "r_up = $&r_up"', 'echo "r_down = $&r_down"',
        ".endc", ".end"])
    log, _ = blocks.run(text, "lo_buffer")
    found = spice.values(log)
    return found["r_up"], found["r_down"]


def lo_lines(r_up, r_down, rise, fall, lo_hz=LO_HZ):
    """An ideal trapezoid with 0 to 100% ramps rise and fall, behind the buffer's resistance. The resistance
    follows the drive from r_down to r_up, as the pull-up takes over from the pull-down along the edge."""
    period = 1 / lo_hz
    high = period / 2 - (rise + fall) / 2
    return [
        f"vlo_drive lo_drive 0 pulse(0 {{vdd}} 0 {rise:.4e} {fall:.4e} {high:.4e} {period:.6e})",
        f"blo lo_drive lo i = (v(lo_drive) - v(lo)) * (v(lo_drive) / {{vdd}} / {r_up:.2f}"
        f" + (1 - v(lo_drive) / {{vdd}}) / {r_down:.2f})",
        *LO_LOAD,
    ]


def lo_edges(r_up, r_down, rounds=3):
    """Source ramps that give the drawn buffer's edges at the mixer's LO gate, from short runs of the LO alone
    into the cell's LO switch and the wire estimate. Returns (rise, fall, measured rise, measured fall)."""
    rise, fall = LO_RISE / 0.8, LO_FALL / 0.8
    for index in range(rounds):
        measured = _edges(r_up, r_down, rise, fall, f"lo_edges{index}")
        rise *= LO_RISE / measured[0]
        fall *= LO_FALL / measured[1]
    measured = _edges(r_up, r_down, rise, fall, "lo_edges")
    return rise, fall, *measured


def _edges(r_up, r_down, rise, fall, name):
    period = 1 / LO_HZ
    text = "\n".join(blocks.deck_head("LO edges at the mixer's LO switch") + [
        "vdd vdd 0 {vdd}",
        *lo_lines(r_up, r_down, rise, fall),
        "xswitch 0.9 lo 0.5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
        " nrd=0.0725 nrs=0.0725",
        "vdrain 0.9 0 0.9", "vsource 0.5 0 0.5",
        ".option reltol=1e-4 method=gear",
        f".tran 1p {4 * period:.4e} 0 1p",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(lo)", "run",
        f"wrdata {name}.txt v(lo)", ".endc", ".end"])
    _, folder = blocks.run(text, name)
    wave = spice.read_table(folder / f"{name}.txt")
    return _ten_ninety(wave["time"], wave["v(lo)"], 2 * period)


def _ten_ninety(t, v, start):
    vdd = spice.corner()["vdd"]
    low, high = 0.1 * vdd, 0.9 * vdd
    up = measure.crossings(t, v, high, "rise", start)[0] - measure.crossings(t, v, low, "rise", start)[0]
    down = measure.crossings(t, v, low, "fall", start)[0] - measure.crossings(t, v, high, "fall", start)[0]
    return float(up), float(down)


# RF AT THE GATE
def gate_gain():
    """EMF-to-gate gain of the board at 403.5 MHz, AC, with the mixer at the corner and its LO gate held high."""
    text = "\n".join(blocks.deck_head("board gain from EMF to the mixer's gate") + [
        f'.include "{ROOT / "board/frontend.spice"}"',
        *blocks.bias_lines(),
        "vlo lo 0 {vdd}",
        "vemf emf 0 dc 0 ac 1",
        "rsource emf ant 50",
        "xboard ant rf_in 0 frontend",
        "xmixer vdd 0 rf_in lo ifo ifref ib_mix mixer",
        ".control", "op", f"ac lin 1 {RF_HZ:.6e} {RF_HZ:.6e}",
        "let gain = mag(v(rf_in))", 'echo "gate_gain = $&gain"', ".endc", ".end"])
    log, _ = blocks.run(text, "gate_gain")
    return spice.values(log)["gate_gain"]


# The DC block carries the board's own capacitance at the pad (its shunt capacitor and the pad), so that the gate
# bias moves at the board's pace when M1's gate leakage changes with the LO and the carrier
DC_BLOCK = "0.85p"


def rf_lines(amplitude, drive):
    """The carrier from 50 Ohm through a DC block, so that RG keeps the gate's bias; amplitude is an expression in
    volts at the gate, and drive the gate per source amplitude from drive_gain()."""
    return [
        f"brf rf_source 0 v = ({amplitude}) / {drive:.6f} * sin({2 * math.pi * RF_HZ:.9e} * time)",
        "rrf rf_source rf_a 50",
        f"crf rf_a rf_in {DC_BLOCK}",
    ]


def drive_gain():
    """Gate amplitude per source amplitude of rf_lines() at 403.5 MHz, AC, with the LO gate held high."""
    text = "\n".join(blocks.deck_head("gate per source amplitude of the bench's RF drive") + [
        *blocks.bias_lines(),
        "vlo lo 0 {vdd}",
        "vsource rf_source 0 dc 0 ac 1",
        "rrf rf_source rf_a 50",
        f"crf rf_a rf_in {DC_BLOCK}",
        "xmixer vdd 0 rf_in lo ifo ifref ib_mix mixer",
        ".control", "op", f"ac lin 1 {RF_HZ:.6e} {RF_HZ:.6e}",
        "let gain = mag(v(rf_in))", 'echo "drive_gain = $&gain"', ".endc", ".end"])
    log, _ = blocks.run(text, "drive_gain")
    return spice.values(log)["drive_gain"]

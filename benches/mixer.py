"""mixer: conversion gain and the mean shift of ifo against ifref at -50, -35 and -20 dBm."""

import sys

import blocks
import mixer_drive
from blocks import db, emf, spice
from codawake import measure

LEVELS_DBM = (-50, -35, -20)
SMALL = 1e-3  # gate amplitude of the gain segments, as the model's mixer run
START = 1.0e-6  # the gate bias settles from the LO's start
LEAD = 0.35e-6  # the output's mean settles with RL and the IF and coupling capacitors
CYCLES = 3  # whole IF cycles reject the LO that reaches the gate one IF from the carrier


def main():
    r_up, r_down = mixer_drive.buffer_resistance()
    rise, fall, lo_rise, lo_fall = mixer_drive.lo_edges(r_up, r_down)
    gate_gain = mixer_drive.gate_gain()
    drive = mixer_drive.drive_gain()
    f_if = blocks.RF_HZ - mixer_drive.LO_HZ
    segment = LEAD + CYCLES / f_if

    # A SMALL SEGMENT AHEAD OF EACH LEVEL
    # The small segments are the quiet reference: 1 mV at the gate moves the mean by microvolts.
    amplitudes = []
    for dbm in LEVELS_DBM:
        amplitudes += [SMALL, emf(dbm) * gate_gain]
    starts = [START + k * segment for k in range(len(amplitudes))]
    points = [f"0 {SMALL:.6e}"]
    for start, before, amplitude in zip(starts[1:], amplitudes, amplitudes[1:]):
        points += [f"{start:.6e} {before:.6e}", f"{start + 20e-9:.6e} {amplitude:.6e}"]
    stop = starts[-1] + segment
    text = "\n".join(blocks.deck_head("mixer gain and mean shift with the buffer's LO") + [
        *blocks.bias_lines(),
        *blocks._diodes(("ib5", "ib6")),
        *mixer_drive.lo_lines(r_up, r_down, rise, fall),
        f"vamplitude amplitude 0 pwl({' '.join(points)})",
        *mixer_drive.rf_lines("v(amplitude)", drive),
        "vsettle settle 0 0",
        "xmixer vdd 0 rf_in lo ifo ifref ib_mix mixer",
        "* the chain as the mixer's load",
        "xchain vdd 0 ifo ifref ifp ifn settle ib1 ib2 ib3 ib4 ifchain",
        f'.include "{blocks.ROOT / "spice/ifchain.spice"}"',
        spice.RING[0],
        f".tran 1n {stop:.6e} 0 {spice.RING[1]:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(rf_in) v(ifo) v(ifref)", "run",
        "wrdata mixer.txt v(rf_in) v(ifo) v(ifref)", ".endc", ".end"])
    _, folder = blocks.run(text, "mixer")
    wave = spice.read_table(folder / "mixer.txt")
    t, gate, ifo, ifref = wave["time"], wave["v(rf_in)"], wave["v(ifo)"], wave["v(ifref)"]

    def mean(v, window):
        return float(blocks.mean(t, v, *window))

    windows = [(start + LEAD, start + segment) for start in starts]
    print(f"r_up_ohm = {r_up:.1f}")
    print(f"r_down_ohm = {r_down:.1f}")
    print(f"lo_rise_ps = {lo_rise * 1e12:.1f}")
    print(f"lo_fall_ps = {lo_fall * 1e12:.1f}")
    print(f"gate_gain_db = {db(gate_gain):.3f}")
    print(f"ifo_quiet_v = {mean(ifo, windows[0]):.4f}")
    print(f"ifref_quiet_v = {mean(ifref, windows[0]):.4f}")
    gate_small, _ = measure.phasor(t, gate, blocks.RF_HZ, *windows[0])
    if_small, _ = measure.phasor(t, ifo, f_if, *windows[0])
    print(f"mixer_db = {db(if_small / gate_small):.3f}")
    difference = ifo - ifref
    for index, dbm in enumerate(LEVELS_DBM):
        quiet, level = windows[2 * index], windows[2 * index + 1]
        name = f"{-dbm}"
        gate_level, _ = measure.phasor(t, gate, blocks.RF_HZ, *level)
        if_level, _ = measure.phasor(t, ifo, f_if, *level)
        print(f"gate_mv_{name} = {gate_level * 1e3:.2f}")
        print(f"if_mv_{name} = {if_level * 1e3:.2f}")
        print(f"shift_mv_{name} = {(mean(difference, level) - mean(difference, quiet)) * 1e3:.2f}")
        print(f"ifref_shift_mv_{name} = {(mean(ifref, level) - mean(ifref, quiet)) * 1e3:.2f}")
    print(f"simulated_us = {stop * 1e6:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)

"""recovery: the slicer's fall after 10 us bursts at -50, -35 and -20 dBm, with the mixer and its LO in the path."""

import sys

import numpy as np

import blocks
import mixer_drive
from blocks import db, emf, spice
from codawake import measure

LEVELS_DBM = (-50, -35, -20)
RELEASE = 1.5e-6  # settle holds the chain from the LO's start, as calibration does
FIRST = 4.0e-6  # the chain recovers from the release in about 1.1 to 2.3 us
BURST = 10e-6
ZERO = 10e-6
RAMP = 100e-9
SHIFT_WINDOW = 3e-6  # ends each burst, and the quiet before it
BUDGET = 2e-6


def bursts():
    """(start, end) of each burst, the carrier gone at end."""
    return [(FIRST + k * (BURST + ZERO), FIRST + k * (BURST + ZERO) + BURST) for k in range(len(LEVELS_DBM))]


def main():
    # An IF in Hz may be given, for the band's low edge; the LO moves, the carrier stays at 403.5 MHz
    intermediate = float(sys.argv[1]) if len(sys.argv) > 1 else blocks.RF_HZ - mixer_drive.LO_HZ
    lo_hz = blocks.RF_HZ - intermediate
    r_up, r_down = mixer_drive.buffer_resistance()
    rise, fall, lo_rise, lo_fall = mixer_drive.lo_edges(r_up, r_down)
    gate_gain = mixer_drive.gate_gain()
    drive = mixer_drive.drive_gain()
    vdd = spice.corner()["vdd"]

    # CARRIER ENVELOPE
    terms = []
    for (start, end), dbm in zip(bursts(), LEVELS_DBM):
        terms.append(f"{emf(dbm) * gate_gain:.6e} * min(max((time - {start:.6e}) / {RAMP:g}, 0), 1)"
                     f" * min(max(({end:.6e} - time) / {RAMP:g}, 0), 1)")
    stop = bursts()[-1][1] + ZERO
    text = "\n".join(blocks.deck_head("recovery after bursts with the mixer in the path") + [
        f'.include "{blocks.ROOT / "spice/ifchain.spice"}"',
        *blocks.bias_lines(),
        *mixer_drive.lo_lines(r_up, r_down, rise, fall, lo_hz),
        f"benvelope envelope 0 v = {' + '.join(terms)}",
        *mixer_drive.rf_lines("v(envelope)", drive),
        *blocks.settle_lines(RELEASE),
        "xmixer vdd 0 rf_in lo ifo ifref ib_mix mixer",
        "xchain vdd 0 ifo ifref ifp ifn settle ib1 ib2 ib3 ib4 ifchain",
        "xdet vdd 0 ifp ifn env envref ib5 envdet",
        "xslice vdd 0 env envref wake ib6 slicer",
        spice.RING[0],
        f".tran 1n {stop:.6e} 0 {spice.RING[1]:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(rf_in) v(ifo) v(ifref) v(env) v(envref) v(wake)", "run",
        "* every measurement needs 1 ns at most, so the 40 ps points are thinned before they are written",
        "linearize v(rf_in) v(ifo) v(ifref) v(env) v(envref) v(wake)",
        "wrdata recovery.txt v(rf_in) v(ifo) v(ifref) v(env) v(envref) v(wake)", ".endc", ".end"])
    _, folder = blocks.run(text, "recovery")
    wave = spice.read_table(folder / "recovery.txt")
    t, wake = wave["time"], wave["v(wake)"]
    difference = wave["v(ifo)"] - wave["v(ifref)"]

    print(f"if_mhz = {intermediate / 1e6:.3f}")
    print(f"r_up_ohm = {r_up:.1f}")
    print(f"r_down_ohm = {r_down:.1f}")
    print(f"lo_source_rise_ps = {rise * 1e12:.1f}")
    print(f"lo_source_fall_ps = {fall * 1e12:.1f}")
    print(f"lo_rise_ps = {lo_rise * 1e12:.1f}")
    print(f"lo_fall_ps = {lo_fall * 1e12:.1f}")
    print(f"gate_gain_db = {db(gate_gain):.3f}")
    level = vdd / 2
    first = bursts()[0][0]
    print(f"quiet_edges = {sum(measure.edge_count(t, wake, level, RELEASE + 1.28e-6, first))}")
    print(f"quiet_high = {int(wake[np.searchsorted(t, first)] > level)}")

    failed = []
    for (start, end), dbm in zip(bursts(), LEVELS_DBM):
        name = f"{-dbm}"
        zero_end = end + ZERO
        gate, _ = measure.phasor(t, wave["v(rf_in)"], blocks.RF_HZ, end - SHIFT_WINDOW, end - RAMP)
        shift = (blocks.mean(t, difference, end - SHIFT_WINDOW, end - RAMP)
                 - blocks.mean(t, difference, start - SHIFT_WINDOW / 2, start))
        rises = measure.crossings(t, wake, level, "rise", start, end)
        falls = measure.crossings(t, wake, level, "fall", end, zero_end)
        high_at_end = wake[np.searchsorted(t, end)] > level
        if not high_at_end:
            fall_time, after = 0.0, sum(measure.edge_count(t, wake, level, end, zero_end))
        elif len(falls):
            fall_time = float(falls[0] - end)
            after = sum(measure.edge_count(t, wake, level, falls[0] + 1e-9, zero_end))
        else:
            fall_time, after = ZERO, 0
        print(f"gate_mv_{name} = {gate * 1e3:.2f}")
        print(f"shift_mv_{name} = {shift * 1e3:.2f}")
        print(f"rise_us_{name} = {(rises[0] - start) * 1e6 if len(rises) else -1:.3f}")
        print(f"fall_us_{name} = {fall_time * 1e6:.3f}")
        print(f"edges_after_{name} = {after}")
        if fall_time > BUDGET or after:
            failed.append(name)
    print(f"recovery_failures = {len(failed)}")
    print(f"simulated_us = {stop * 1e6:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)

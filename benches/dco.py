import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import spice, tuning  # noqa: E402

BAND = (396e6, 408e6)
TARGET = 401e6
SCOUT = (0, 8, 16, 24, 32, 40, 48, 56, 63)  # coarse codes at fine 0 that locate the band
REACH_MARGIN = 1.3  # on the fine range taken from the top code
COARSE_SETTLE = 40e-9  # after a coarse change, which settles in about 40 ns a code
COARSE_WINDOW = 32e-9  # three cycles at the slowest code
SWING_SETTLE = 150e-9  # after a fine swing, from which the bank's bias recovers in about 100 ns
FINE_SETTLE = 4e-9
FINE_WINDOW = 12e-9
FINE_MARGIN = 3  # fine codes swept past each band edge
DIV8_PERIODS = 3


def largest_gap(frequencies, low, high):
    """Largest gap between neighbouring reachable frequencies over the band; an uncovered edge counts as a gap."""
    points = np.sort(np.asarray(frequencies, dtype=float))
    below, above = points[points <= low], points[points >= high]
    inside = points[(points > low) & (points < high)]
    edges = [below[-1] if len(below) else low] + list(inside) + [above[0] if len(above) else high]
    return float(np.max(np.diff(edges)))


def likely_codes(scout_codes, scout_f, reach, low, high):
    """Coarse codes whose range may touch the band, from the scout curve, with one more code on either side."""
    estimate = np.exp(np.interp(np.arange(64), scout_codes, np.log(scout_f)))
    touching = np.flatnonzero((estimate <= high) & (estimate * (1 + REACH_MARGIN * reach) >= low))
    if not len(touching):
        touching = [int(np.argmin(abs(np.log(estimate / np.sqrt(low * high)))))]
    return list(range(max(0, touching[0] - 2), min(63, touching[-1] + 2) + 1))


def touching_codes(ends, low, high):
    """Coarse codes whose measured range, fine 0 to fine 31, overlaps the band."""
    return sorted(code for code, (bottom, top) in ends.items() if bottom <= high and top >= low)


def missing_neighbours(ends, touching):
    """Codes next to the touching ones (or next to the band) that the band sweeps have not measured yet."""
    if not touching:
        return []
    wanted = {touching[0] - 1, touching[-1] + 1}
    return sorted(code for code in wanted if 0 <= code <= 63 and code not in ends)


def fine_span(bottom, top, low, high, margin=FINE_MARGIN):
    """Fine codes whose frequency, taken as linear between the code's ends, lies within margin LSBs of the band."""
    lsb = (top - bottom) / 31
    if not lsb > 0:
        return list(range(32))
    first = int(np.clip(np.floor((low - bottom) / lsb) - margin, 0, 31))
    last = int(np.clip(np.ceil((high - bottom) / lsb) + margin, 0, 31))
    return list(range(first, last + 1))


def uncovered(curve, low, high, margin=FINE_MARGIN):
    """Fine codes still to sweep so that the measured curve reaches past both band edges, or to its own ends."""
    values = sorted(curve)
    missing = []
    if values[0] > 0 and min(curve.values()) > low:
        missing += range(max(0, values[0] - margin), values[0])
    if values[-1] < 31 and max(curve.values()) < high:
        missing += range(values[-1] + 1, min(31, values[-1] + margin) + 1)
    return missing


def measure_ends(live, codes):
    """Fine 0 of each coarse code going up, then fine 31 coming down.

    The bank's bias recovers slowly from a full fine swing, so the sweep makes only one, and gives it a long settle.
    """
    codes = sorted(codes)
    slots = [(code, 0) for code in codes] + [(code, 31) for code in reversed(codes)]
    settles = [COARSE_SETTLE] * len(slots)
    settles[len(codes)] = SWING_SETTLE
    found = live.curve(slots, settle=settles, window=FINE_WINDOW)
    return {code: (found[index], found[-1 - index]) for index, code in enumerate(codes)}


def main():
    # Every sweep continues one run, so the ring and its bias start once
    live = tuning.LiveSweep(name="dco")

    # SCOUT: SPARSE COARSE CODES AT FINE 0, THEN THE TOP CODE
    scout_slots = [(code, 0) for code in SCOUT] + [(63, 31)]
    settles = [COARSE_SETTLE] * len(SCOUT) + [SWING_SETTLE]
    found = live.curve(scout_slots, settle=settles, window=COARSE_WINDOW)
    scout_f, top = np.array(found[:-1]), found[-1]
    reach = top / scout_f[-1] - 1

    # BAND EDGES: BOTH ENDS OF EVERY COARSE CODE NEAR THE BAND
    # A second pass adds the codes on either side when the scout's estimate missed them.
    ends = measure_ends(live, likely_codes(SCOUT, scout_f, reach, *BAND))
    touching = touching_codes(ends, *BAND)
    extra = missing_neighbours(ends, touching)
    while extra:
        ends.update(measure_ends(live, extra))
        touching = touching_codes(ends, *BAND)
        extra = missing_neighbours(ends, touching)

    # FINE CODES NEAR THE BAND OF EVERY TOUCHING CODE
    # Fine codes far outside the band set no figure. A code whose sweep misses a point on either side of the
    # band, where its range reaches that far, gets the rest of its curve on that side in another sweep.
    fine = {}
    wanted = {code: fine_span(*ends[code], *BAND) for code in touching}
    sweeps = 0
    while wanted:
        # Every other code runs down its fine codes, so that the fine code jumps little between codes. The first
        # fine code of a coarse code still reads up to 1 MHz low 40 ns after the change at ff_hot, so it waits longer.
        codes = [(code, value) for order, (code, values) in enumerate(sorted(wanted.items()))
                 for value in (values if order % 2 == 0 else reversed(values))]
        settles = [SWING_SETTLE if index == 0 or codes[index - 1][0] != code else FINE_SETTLE
                   for index, (code, _) in enumerate(codes)]
        found = live.curve(codes, settle=settles, window=FINE_WINDOW)
        for (code, value), f in zip(codes, found):
            fine.setdefault(code, {})[value] = f
        wanted = {code: values for code in touching if (values := uncovered(fine[code], *BAND))}
        sweeps += 1

    # The fine sweeps stand for the codes they measured; the band sweeps add the ends of the others.
    reachable = list(scout_f) + [top] + [f for curve in fine.values() for f in curve.values()]
    reachable += [f for code, pair in ends.items() for value, f in zip((0, 31), pair) if value not in fine.get(code, {})]
    f_low, f_high = min(reachable), max(reachable)
    step = largest_gap(reachable, *BAND)

    # FINE STEP AND OVERLAP NEAR 401 MHZ
    if fine:
        nearest = min(fine, key=lambda code: min(abs(f - TARGET) for f in fine[code].values()))
        bottom, top_fine = ends[nearest]
        # The LSB from the fine curve itself; the band ends are read soon after a coarse change, which the bias
        # capacitor on vbp slows
        swept = sorted(fine[nearest])
        if len(swept) > 1:
            lsb = (fine[nearest][swept[-1]] - fine[nearest][swept[0]]) / (swept[-1] - swept[0])
        else:
            lsb = (top_fine - bottom) / 31
        coarse_steps = [abs(ends[c + 1][0] - ends[c][0]) for c in (nearest - 1, nearest) if c in ends and c + 1 in ends]
        overlap = (top_fine - bottom) / max(coarse_steps)
        fine_code = (nearest, min(fine[nearest], key=lambda value: abs(fine[nearest][value] - TARGET)))
    else:
        nearest = min(ends, key=lambda code: abs(ends[code][0] - TARGET))
        lsb, overlap, fine_code = float("nan"), float("nan"), (nearest, 0)

    # PRESCALER: RATIO AT BOTH ENDS, LO PULLING BY DIV_EN, DISABLED CURRENT
    slow = 8 * DIV8_PERIODS / scout_f[0] + 4e-9
    fast = 8 * DIV8_PERIODS / top + 4e-9
    # The pulling pair comes first, so that only div_en changes between its slots.
    sweep = live.sweep(
        [fine_code, fine_code, (0, 0), (63, 31)],
        div_en=[True, False, True, True],
        settle=[tuning.SETTLE, tuning.SETTLE, COARSE_SETTLE, COARSE_SETTLE],
        window=[20e-9, 20e-9, slow, fast],
    )
    shift = sweep.lo_frequency(0) - sweep.lo_frequency(1)
    off = sweep.prescaler_current(1)
    ratios = [sweep.lo_per_div8(2), sweep.lo_per_div8(3)]

    # Every code measured, for the datasheet's tuning curves
    points = {(code, 0): f for code, f in zip(SCOUT, scout_f)}
    points[(63, 31)] = top
    points.update({(code, value): f for code, pair in ends.items() for value, f in zip((0, 31), pair)})
    points.update({(code, value): f for code, curve in fine.items() for value, f in curve.items()})
    with open(spice.run_folder() / "tuning.csv", "w") as table:
        table.write("coarse,fine,lo_mhz\n")
        table.writelines(f"{code},{value},{f / 1e6:.4f}\n" for (code, value), f in sorted(points.items()))

    print(f"f_low_mhz = {f_low / 1e6:.3f}")
    print(f"f_high_mhz = {f_high / 1e6:.3f}")
    print(f"step_mhz = {step / 1e6:.4f}")
    print(f"fine_lsb_mhz = {lsb / 1e6:.4f}")
    print(f"coarse_overlap = {overlap:.3f}")
    print(f"div8_ratio_low = {np.mean(ratios[0]):.4f}")
    print(f"div8_ratio_high = {np.mean(ratios[1]):.4f}")
    print(f"prescaler_off_ua = {off * 1e6:.5f}")
    print(f"lo_shift_mhz = {shift / 1e6:.4f}")
    print(f"simulated_us = {live.time * 1e6:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"* coarse code near 401 MHz {nearest}, fine code {fine_code[1]}, codes touching the band {touching}, "
          f"fine codes swept {sum(len(curve) for curve in fine.values())}")
    print("* scout MHz: " + " ".join(f"{code}:{f / 1e6:.1f}" for code, f in zip(SCOUT, scout_f)) + f" top:{top / 1e6:.1f}")
    print("* band MHz: " + " ".join(f"{code}:{a / 1e6:.1f}-{b / 1e6:.1f}" for code, (a, b) in sorted(ends.items())))

    bad = [name for name, counts in (("low", ratios[0]), ("high", ratios[1])) if any(count != 8 for count in counts)]
    if bad:
        print(f"div8 does not divide by exactly 8 at the {' and '.join(bad)} code: {ratios}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, tuning.TuningError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)

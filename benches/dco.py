import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import spice, tuning  # noqa: E402

BAND = (396e6, 408e6)
TARGET = 401e6
COARSE_WINDOW = 32e-9
FINE_WINDOW = 12e-9
FINE_SETTLE = 4e-9
DIV8_PERIODS = 3


def largest_gap(frequencies, low, high):
    """Largest gap between neighbouring reachable frequencies over the band; an uncovered edge counts as a gap."""
    points = np.sort(np.asarray(frequencies, dtype=float))
    below, above = points[points <= low], points[points >= high]
    inside = points[(points > low) & (points < high)]
    edges = [below[-1] if len(below) else low] + list(inside) + [above[0] if len(above) else high]
    return float(np.max(np.diff(edges)))


def main():
    folder = spice.run_folder()

    # COARSE SWEEP AT FINE 0
    coarse = list(range(64))
    coarse_f = np.array(tuning.tuning_curve([(code, 0) for code in coarse], window=COARSE_WINDOW, name="coarse", folder=folder))
    top = tuning.tuning_curve([(63, 31)], window=COARSE_WINDOW, name="top", folder=folder)[0]

    # FINE SWEEPS AT EVERY COARSE CODE WHOSE RANGE MAY REACH THE BAND
    # The fine range is taken as a fraction of frequency from the top code, with margin.
    reach = 1.3 * (top / coarse_f[-1] - 1)
    candidates = [code for code in coarse if coarse_f[code] <= BAND[1] and coarse_f[code] * (1 + reach) >= BAND[0]]
    fine = {}
    for code in candidates:
        codes = [(code, value) for value in range(32)]
        fine[code] = np.array(tuning.tuning_curve(codes, settle=FINE_SETTLE, window=FINE_WINDOW, name=f"fine{code}", folder=folder))

    reachable = list(coarse_f) + [top] + [f for curve in fine.values() for f in curve]
    f_low, f_high = min(reachable), max(reachable)
    step = largest_gap(reachable, *BAND)

    # FINE STEP AND OVERLAP NEAR 401 MHZ
    if fine:
        nearest = min(fine, key=lambda code: min(abs(fine[code] - TARGET)))
        curve = fine[nearest]
        lsb = (curve[-1] - curve[0]) / 31
        coarse_steps = [abs(coarse_f[c + 1] - coarse_f[c]) for c in (nearest - 1, nearest) if 0 <= c < 63]
        overlap = (curve[-1] - curve[0]) / max(coarse_steps)
        fine_code = (nearest, int(np.argmin(abs(curve - TARGET))))
    else:
        nearest = int(np.argmin(abs(coarse_f - TARGET)))
        lsb, overlap, fine_code = float("nan"), float("nan"), (nearest, 0)

    # PRESCALER: RATIO AT BOTH ENDS, LO PULLING BY DIV_EN, DISABLED CURRENT
    slow = 8 * DIV8_PERIODS / coarse_f[0] + 4e-9
    fast = 8 * DIV8_PERIODS / top + 4e-9
    # The pulling pair comes first, so that only div_en changes between its slots.
    sweep = tuning.run_sweep(
        [fine_code, fine_code, (0, 0), (63, 31)],
        div_en=[True, False, True, True],
        window=[20e-9, 20e-9, slow, fast],
        name="prescaler",
        folder=folder,
    )
    shift = sweep.lo_frequency(0) - sweep.lo_frequency(1)
    off = sweep.prescaler_current(1)
    ratios = [sweep.lo_per_div8(2), sweep.lo_per_div8(3)]

    print(f"f_low_mhz = {f_low / 1e6:.3f}")
    print(f"f_high_mhz = {f_high / 1e6:.3f}")
    print(f"step_mhz = {step / 1e6:.4f}")
    print(f"fine_lsb_mhz = {lsb / 1e6:.4f}")
    print(f"coarse_overlap = {overlap:.3f}")
    print(f"div8_ratio_low = {np.mean(ratios[0]):.4f}")
    print(f"div8_ratio_high = {np.mean(ratios[1]):.4f}")
    print(f"prescaler_off_ua = {off * 1e6:.5f}")
    print(f"lo_shift_mhz = {shift / 1e6:.4f}")
    print(f"* coarse code near 401 MHz {nearest}, fine code {fine_code[1]}, candidates {candidates}")
    print("* coarse sweep MHz: " + " ".join(f"{f / 1e6:.1f}" for f in coarse_f))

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

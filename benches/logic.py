import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import logiccheck, search, spice, tuning  # noqa: E402

ROOT = spice.ROOT
HARNESS = ROOT / "build" / "logic" / "Vcal_fsm"
SCOUT = [(code, 0) for code in (0, 8, 16, 24, 32, 40, 48, 56, 63)] + [(32, 31)]
COARSE_SETTLE = 40e-9  # after a coarse change
FINE_SETTLE = 8e-9
WINDOW = 24e-9
MAX_SWEEPS = 6
TT_PHASES = 24
SYNTHETIC_PHASES = 6


# SYNTHETIC CURVES OF THE SEARCH'S TESTS
def linear_curve(low=250e6, coarse_step=7.5e6, fine_step=0.5e6):
    return {(c, f): low + c * coarse_step + f * fine_step for c in range(64) for f in range(32)}


def synthetic_curves():
    """(name, curve, periods read low, low scale, expected (done, restarts)) of each synthetic case."""
    bit_order = {(c, f): 100e6 + (c >> 5) * 290e6 + (c & 31) * 1.0e6 + f * 0.4e6 for c in range(64) for f in range(32)}
    hole = {(c, f): 392e6 + (c - 40) * 10e6 + f * 0.2e6 for c in range(64) for f in range(32)}
    return [
        ("linear", linear_curve(), 0, 1.0, (True, 0)),
        ("linear_steep", linear_curve(300e6, 5e6, 0.4e6), 0, 1.0, (True, 0)),
        ("linear_low", linear_curve(180e6, 11e6, 0.6e6), 0, 1.0, (True, 0)),
        ("wide_fine", linear_curve(250e6, 7.5e6, 1.0e6), 0, 1.0, (True, 0)),
        ("bit_order", bit_order, 0, 1.0, (True, 0)),
        # The bias reads 5.5% low during the first four reference periods, which forces one restart
        ("settling", linear_curve(170e6, 7.5e6, 0.5e6), 4, 0.945, (True, 1)),
        # Fine range of 6.2 MHz against coarse steps of 10 MHz: a hole around 401 MHz and a final miss
        ("hole", hole, 0, 1.0, (False, 1)),
    ]


# TYPICAL CURVE OF THE TRANSISTOR DCO
def guess(measured):
    """LO estimate at any code from the codes measured so far: log-linear in coarse, linear in fine."""
    base = sorted((c, f) for (c, fine), f in measured.items() if fine == 0)
    codes, values = np.array([c for c, _ in base]), np.log([f for _, f in base])
    reach = measured[(32, 31)] / measured[(32, 0)] - 1

    def frequency(code):
        if code in measured:
            return measured[code]
        coarse, fine = code
        row = {f: value for (c, f), value in measured.items() if c == coarse}
        start = row[0] if 0 in row else float(np.exp(np.interp(coarse, codes, values)))
        return start * (1 + reach * fine / 31)

    return frequency


def sweep(codes, name, folder):
    codes = sorted(codes)
    settles = [COARSE_SETTLE if index == 0 or codes[index - 1][0] != code[0] else FINE_SETTLE
               for index, code in enumerate(codes)]
    found = tuning.tuning_curve(codes, div_en=True, settle=settles, window=WINDOW, name=name, folder=folder)
    return dict(zip(codes, found))


def tt_curve(folder):
    """Every code that the search can ask for on the tt DCO, measured with div_en high."""
    measured = sweep(SCOUT, "scout", folder)
    for index in range(MAX_SWEEPS):
        # Codes that the search can reach on the estimate, until the measured codes alone close every path
        asked, _ = logiccheck.reachable(guess(measured))
        wanted = asked - set(measured)
        if not wanted:
            _, unknown = logiccheck.reachable(measured.get)
            if not unknown:
                return measured
            wanted = unknown
        measured.update(sweep(wanted, f"reach{index}", folder))
    raise tuning.TuningError(f"the reachable codes were not closed after {MAX_SWEEPS} sweeps")


# HARNESS RUNS
def phases(count, seed):
    """Reference start and first lo_div8 edge after reset release, spread over a reference period."""
    spread = np.random.default_rng(seed)
    return [(int(logiccheck.REF_PERIOD_FS * (index + spread.uniform()) / count), int(spread.integers(1, 4_000_000)))
            for index in range(count)]


def curve_text(name, curve, settled_from, scale, runs):
    lines = [f"curve {name} {settled_from}"]
    # Codes of no positive frequency (the low end of the hole case) are left out, so that asking for one fails.
    for (coarse, fine), f in sorted(code for code in curve.items() if code[1] > 0):
        early = logiccheck.div8_period_fs(f, scale)
        lines.append(f"code {coarse} {fine} {early} {logiccheck.div8_period_fs(f)}")
    lines += [f"phase {ref} {clock}" for ref, clock in runs]
    return "\n".join(lines + ["end"])


def main():
    folder = spice.run_folder()
    built = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0 or not HARNESS.is_file():
        print(f"the Verilator build failed:\n{built.stdout}{built.stderr}", file=sys.stderr)
        return 1

    cases = [("tt", tt_curve(folder), 0, 1.0, None, TT_PHASES)]
    cases += [(name, curve, settled, scale, expect, SYNTHETIC_PHASES) for name, curve, settled, scale, expect in synthetic_curves()]
    text = "\n".join(curve_text(name, curve, settled, scale, phases(count, seed))
                     for seed, (name, curve, settled, scale, _, count) in enumerate(cases))
    (folder / "curves.txt").write_text(text + "\n")
    done = subprocess.run([str(HARNESS)], input=text + "\n", capture_output=True, text=True, cwd=folder)
    (folder / "harness.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"the harness stopped with exit code {done.returncode}: {done.stderr.strip()}", file=sys.stderr)
        return 1
    runs = logiccheck.parse(done.stdout)

    checks, failures = 0, []
    by_name = {name: (curve, settled, scale, expect) for name, curve, settled, scale, expect, _ in cases}
    for run in runs:
        curve, settled, scale, expect = by_name[run.curve]
        checks += (run.checks or 0) + len(run.failures)
        failures += run.failures

        def expected_period(coarse, fine, period, curve=curve, settled=settled, scale=scale):
            return logiccheck.div8_period_fs(curve[(coarse, fine)], scale if period < settled else 1.0)

        made, missed = logiccheck.replay(run, expected_period)
        checks, failures = checks + made, failures + missed
        if expect is not None and run.result is not None:
            checks += 1
            if (bool(run.result[0]), run.result[4]) != expect:
                failures.append(f"{run.label}: ended with cal_done {run.result[0]} after {run.result[4]} restarts, "
                                f"the case is built for {int(expect[0])} after {expect[1]}")

    tt_runs = [run for run in runs if run.curve == "tt" and run.result]
    codes = sorted({tuple(run.result[2:4]) for run in tt_runs})
    curve = cases[0][1]
    print(f"* tt curve: {len(curve)} codes swept; calibrated codes {codes} at "
          + " ".join(f"{curve[code] / 1e6:.3f}" for code in codes) + " MHz")
    for text in failures:
        print(f"* failed: {text}")
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, tuning.TuningError, logiccheck.TraceError, search.SearchError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

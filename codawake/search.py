"""The calibration search of the DCO code, as the calibration logic runs it, trial by trial."""

import dataclasses
import math

REFERENCE_HZ = 32768.0
PRESCALE = 8
LO_TARGET_HZ = 401.0e6
TARGET = round(LO_TARGET_HZ / PRESCALE / REFERENCE_HZ)  # 1530 counts, 262 kHz of LO each
TOLERANCE = 3  # counts allowed at the recount
COUNTER_MAX = 4095  # 12-bit saturating counter
WAIT_PERIODS = 2
MAX_RESTARTS = 1
COARSE_BITS = 6
FINE_BITS = 5


class SearchError(ValueError):
    pass


def count(f_lo, reference_hz=REFERENCE_HZ, prescale=PRESCALE):
    """lo_div8 rising edges that one reference period holds, as the saturating counter reads them."""
    if not (isinstance(f_lo, (int, float)) and math.isfinite(f_lo) and f_lo >= 0):
        raise SearchError(f"LO frequency {f_lo!r} is not a finite frequency")
    return min(COUNTER_MAX, int(math.floor(f_lo / prescale / reference_hz)))


@dataclasses.dataclass
class Result:
    coarse: int
    fine: int
    count: int
    done: bool  # cal_done; False after a final miss, when cal_error is raised instead
    restarts: int
    periods: int  # reference periods from reset release to the fall of div_en
    trials: list  # (period, coarse, fine, count) of every trial

    @property
    def time_s(self):
        # One more period for the reference synchroniser ahead of the first trial
        return (self.periods + 1) / REFERENCE_HZ


def calibrate(counter, target=TARGET, tolerance=TOLERANCE, max_restarts=MAX_RESTARTS):
    """Run the search against counter(coarse, fine, period) -> count of one trial."""
    trials, period = [], WAIT_PERIODS

    def trial(coarse, fine):
        nonlocal period
        value = counter(coarse, fine, period)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= COUNTER_MAX:
            raise SearchError(f"trial ({coarse}, {fine}) returned {value!r}, not a count of 0 to {COUNTER_MAX}")
        trials.append((period, coarse, fine, value))
        period += 1
        return value

    for attempt in range(max_restarts + 1):
        # COARSE SEARCH, FINE AT 0
        coarse, fine, kept = 0, 0, 0
        for bit in reversed(range(COARSE_BITS)):
            value = trial(coarse | 1 << bit, 0)
            if value <= target:
                coarse, kept = coarse | 1 << bit, value

        # FINE SEARCH
        for bit in reversed(range(FINE_BITS)):
            value = trial(coarse, fine | 1 << bit)
            if value <= target:
                fine, kept = fine | 1 << bit, value

        # NEAREST OF TWO NEIGHBOURS
        if fine < (1 << FINE_BITS) - 1:
            value = trial(coarse, fine + 1)
            if abs(value - target) < abs(kept - target):
                fine, kept = fine + 1, value

        # RECOUNT
        value = trial(coarse, fine)
        if abs(value - target) <= tolerance:
            return Result(coarse, fine, value, True, attempt, period, trials)
    return Result(coarse, fine, value, False, max_restarts, period, trials)


def report(result, lo_hz):
    """The lines that a bench prints for a search: its code, its last count and the LO at that code."""
    return [f"cal_coarse = {result.coarse}", f"cal_fine = {result.fine}", f"cal_count = {result.count}",
            f"cal_trials = {len(result.trials)}", f"cal_lo_mhz = {lo_hz / 1e6:.4f}"]


def require_done(result):
    """Stop a bench whose search ended in a final miss, as the logic would raise cal_error."""
    if not result.done:
        raise SystemExit(f"the search missed its target: code ({result.coarse}, {result.fine}) counts {result.count}")


def table_counter(frequencies):
    """A counter over a static tuning curve {(coarse, fine): f_lo in Hz}."""

    def counter(coarse, fine, period):
        if (coarse, fine) not in frequencies:
            raise SearchError(f"the tuning curve has no frequency for code ({coarse}, {fine})")
        return count(frequencies[(coarse, fine)])

    return counter


def if_hz(f_lo, f_rf=403.5e6):
    """IF of the carrier with the LO below it."""
    return f_rf - f_lo

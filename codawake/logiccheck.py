"""Checks of the calibration logic's trials against the DCO model and the Python search."""

import dataclasses

from codawake import search

FEMTO = 10**15
REF_PERIOD_FS = FEMTO // 32768  # exactly 30517578125 fs
SYNC_CYCLES = 2  # reference synchroniser stages ahead of the edge detector
RESET_CODE = (32, 0)  # the logic holds the first trial's code from reset
assert REF_PERIOD_FS * 32768 == FEMTO


class TraceError(ValueError):
    pass


def div8_period_fs(f_lo, scale=1.0):
    """lo_div8 period in whole femtoseconds of an LO at f_lo Hz, read scale times fast."""
    frequency = f_lo * scale
    if not frequency > 0:
        raise ValueError(f"LO frequency {frequency!r} is not positive")
    return round(search.PRESCALE * FEMTO / frequency)


def count_pair(period_fs, previous_fs=None):
    """Lowest and highest count that one trial can read at a lo_div8 period of period_fs.

    On a steady clock these are floor(N) and floor(N) + 1, with N the periods that one reference period holds.
    A trial starts on the edge that changes the code, and the reference edge that opens it has passed the
    synchroniser on SYNC_CYCLES to SYNC_CYCLES + 1 cycles of the previous code, of previous_fs each, while
    the closing edge passes it on cycles of the trial's own code. After a step in the code the range moves
    by about SYNC_CYCLES (previous_fs / period_fs - 1) and widens to span that step.
    """
    previous_fs = period_fs if previous_fs is None else previous_fs
    for value in (period_fs, previous_fs):
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ValueError(f"period {value!r} is not a whole number of femtoseconds")
    if previous_fs == period_fs:
        low = REF_PERIOD_FS // period_fs
        return low, low + 1
    # ceil((reference period - the synchroniser's cycles at the previous code) / period), plus its cycles
    low = -(((SYNC_CYCLES + 1) * previous_fs - REF_PERIOD_FS) // period_fs) + SYNC_CYCLES
    high = -((SYNC_CYCLES * previous_fs - REF_PERIOD_FS) // period_fs) + SYNC_CYCLES
    return low, high


def count_in_pair(count, period_fs, previous_fs=None):
    # The counter saturates, so a range above its top reads the top.
    low, high = count_pair(period_fs, previous_fs)
    return min(low, search.COUNTER_MAX) <= count <= min(high, search.COUNTER_MAX)


@dataclasses.dataclass
class Run:
    curve: str
    ref_fs: int
    clock_fs: int
    trials: list = dataclasses.field(default_factory=list)  # (period, coarse, fine, count, period_fs)
    result: tuple = None  # (done, error, coarse, fine, restarted, periods)
    failures: list = dataclasses.field(default_factory=list)
    checks: int = None

    @property
    def label(self):
        return f"{self.curve} ref {self.ref_fs} fs, clock {self.clock_fs} fs"


def parse(text):
    """The runs of the harness's output, each with its trials, result and the harness's own checks."""
    runs, run = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "run":
                if run is not None:
                    raise TraceError("a run starts inside another")
                run = Run(words[1], int(words[2]), int(words[3]))
            elif words[0] == "failure:":
                run.failures.append(line.split(":", 1)[1].strip())
            elif words[0] == "trial":
                run.trials.append(tuple(int(word) for word in words[1:6]))
                if len(words) != 6:
                    raise TraceError("a trial needs five numbers")
            elif words[0] == "result":
                if len(words) != 7:
                    raise TraceError("a result needs six numbers")
                run.result = tuple(int(word) for word in words[1:])
            elif words[0] == "checks_harness":
                run.checks = int(words[2])
            elif words[0] == "end":
                if run.checks is None and not run.failures:
                    raise TraceError(f"run {run.label} ended without its checks")
                runs.append(run)
                run = None
            else:
                raise TraceError(f"unknown line {line!r}")
        except (AttributeError, IndexError, ValueError) as error:
            raise TraceError(f"harness output line {number} ({line!r}): {error}") from None
    if run is not None:
        raise TraceError(f"the harness output stops inside run {run.label}")
    if not runs:
        raise TraceError("the harness printed no run")
    return runs


def replay(run, expected_period):
    """Checks of one run: each count against its pair, then the Python search fed the logic's own counts.

    expected_period(coarse, fine, period) gives the lo_div8 period in fs that the model should have run.
    Returns (checks, failures).
    """
    checks, failures = 0, []

    def check(good, what):
        nonlocal checks
        checks += 1
        if not good:
            failures.append(f"{run.label}: {what}")

    if run.result is None:
        return 1, [f"{run.label}: the run ended with no result"] + [f"{run.label}: {text}" for text in run.failures]

    # COUNTS AGAINST THE MODEL
    previous = RESET_CODE
    for period, coarse, fine, count, period_fs in run.trials:
        wanted = expected_period(coarse, fine, period)
        before = expected_period(*previous, period - 1)
        check(period_fs == wanted, f"trial at ({coarse}, {fine}) in period {period} ran at {period_fs} fs, not {wanted} fs")
        low, high = count_pair(wanted, before)
        check(count_in_pair(count, wanted, before),
              f"trial at ({coarse}, {fine}) in period {period} counted {count}, not {low} to {high}")
        previous = (coarse, fine)

    # THE SEARCH ON THE SAME COUNTS
    counts = iter(run.trials)

    def counter(coarse, fine, period):
        trial = next(counts, None)
        if trial is None:
            raise search.SearchError(f"the search asked for a trial at ({coarse}, {fine}) after the logic's last")
        return trial[3]

    try:
        model = search.calibrate(counter)
    except search.SearchError as error:
        check(False, f"the search could not follow the logic: {error}")
        return checks, failures
    done, error, coarse, fine, restarted, periods = run.result
    logic_trials = [trial[:4] for trial in run.trials]
    check(len(model.trials) == len(logic_trials), f"the logic made {len(logic_trials)} trials, the search {len(model.trials)}")
    for index, (mine, theirs) in enumerate(zip(logic_trials, model.trials)):
        check(tuple(mine) == tuple(theirs), f"trial {index}: logic (period, coarse, fine, count) {mine}, search {theirs}")
    check((coarse, fine) == (model.coarse, model.fine), f"final code ({coarse}, {fine}), search ({model.coarse}, {model.fine})")
    check(restarted == model.restarts, f"restarts {restarted}, search {model.restarts}")
    check(bool(done) == model.done, f"cal_done {done}, search done {model.done}")
    check(bool(error) == (not model.done), f"cal_error {error}, search done {model.done}")
    check(periods == model.periods, f"periods {periods}, search {model.periods}")
    return checks, failures


def reachable(frequency, scale=lambda period: 1.0, near=6, spread=(0, 1)):
    """Codes that the search can ask for when any count may read floor(N) + each of spread.

    frequency(code) gives the LO in Hz or None where the curve is not known yet. Counts within near of the
    target branch; farther ones read floor(N), since a count off by one there changes no decision.
    Returns (codes asked for, codes not known).
    """
    asked, unknown = set(), set()

    class Missing(Exception):
        pass

    def follow(prefix):
        used, branch = [], []

        def counter(coarse, fine, period):
            asked.add((coarse, fine))
            f = frequency((coarse, fine))
            if f is None:
                unknown.add((coarse, fine))
                raise Missing
            low = search.count(f * scale(period))
            index = len(used)
            extra = prefix[index] if index < len(prefix) else spread[0]
            used.append(extra)
            if index >= len(prefix) and abs(low - search.TARGET) <= near:
                branch.append(index)
            return min(search.COUNTER_MAX, low + extra)

        try:
            search.calibrate(counter)
        except Missing:
            pass
        for index in branch:
            for extra in spread[1:]:
                follow(used[:index] + [extra])

    follow([])
    return asked, unknown

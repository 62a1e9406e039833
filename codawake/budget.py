"""The false-wake budget, read from the model bench's figures in a run folder of signoff.

Signoff's goals bound only the figures of specification rows, so this check stands in for a goal on
model.false_wakes_per_hour until a locked row carries it.
"""

import argparse
import math
import re
import sys
from pathlib import Path

LIMIT = 1.0  # false wakes an hour, with the threshold at the low 3-sigma end of its offsets
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = "false_wakes_per_hour"


class BudgetError(ValueError):
    pass


def figure(text, name=FIGURE):
    """The one value printed as 'name = number' in a bench's log."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BudgetError(f"{len(found)} lines give {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"{name} = {found[0]} is not a number") from None
    # An infinite rate is a threshold below the detector's quiet output, which holds the slicer high
    if math.isnan(value) or value < 0:
        raise BudgetError(f"{name} = {found[0]} is not a rate")
    return value


def read(run, corners=CORNERS, bench="model"):
    """{corner: false wakes an hour} from each corner's command.log under RUN/spec/BENCH/."""
    values = {}
    for corner in corners:
        # A corner's nominal run has the shortest folder name of those that start with it
        found = sorted((Path(run) / "spec" / bench).glob(f"{corner}*/command.log"), key=lambda path: len(str(path)))
        if not found:
            raise BudgetError(f"no command.log of the {bench} bench at {corner} under {run}")
        values[corner] = figure(found[0].read_text())
    return values


def misses(values, limit=LIMIT):
    """Corners over the limit, worst first."""
    if not values:
        raise BudgetError("no corner to judge")
    over = {corner: value for corner, value in values.items() if value > limit}
    return sorted(over, key=over.get, reverse=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/codawake")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    try:
        values = read(options.run, options.corners.split(","))
        worst = misses(values)
    except BudgetError as error:
        print(f"false-wake budget not judged: {error}")
        return 1
    for corner, value in values.items():
        print(f"false wakes an hour at {corner}: {value:.4g}")
    if worst:
        print(f"false-wake budget missed: {', '.join(f'{values[c]:.4g} an hour at {c}' for c in worst)} "
              f"(at most {LIMIT:g})")
        return 1
    print(f"false-wake budget met (at most {LIMIT:g} an hour at every corner)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

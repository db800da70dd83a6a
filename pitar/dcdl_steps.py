"""The delay line's step bench, measured and estimated codes apart, against its full 128-code sweep."""

import argparse
import sys
from pathlib import Path

import numpy as np

from pitar.dcdl_table import CODES, TableError, read_delays

OUTPUTS = ("out", "outb")


def read_measured(path):
    """Sorted codes from a file of one measured code a line."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing file {path}")
    if not path.read_text().strip():
        raise TableError(f"{path} is empty")
    try:
        values = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise TableError(f"{path} does not hold one code a line")
    if not np.all(np.isfinite(values)) or not np.array_equal(values, np.round(values)):
        raise TableError(f"{path} holds a code that is not a whole number")
    codes = values.astype(int)
    if codes.min() < 0 or codes.max() >= CODES:
        raise TableError(f"{path} holds a code outside 0 to {CODES - 1}")
    if np.unique(codes).size != codes.size:
        raise TableError(f"{path} holds a code twice")
    return np.sort(codes)


def largest_difference(difference, codes):
    """Largest magnitude in a (code, output) array over the given codes, with its code and output."""
    if len(codes) == 0:
        return None
    part = np.abs(difference[codes])
    row, column = np.unravel_index(np.argmax(part), part.shape)
    return float(part[row, column]), int(codes[row]), OUTPUTS[column]


def step_extremes(delays):
    """Smallest and largest of the 127 steps of out and outb, each with its upper code."""
    steps = np.diff(delays, axis=0)
    low = np.unravel_index(np.argmin(steps), steps.shape)[0]
    high = np.unravel_index(np.argmax(steps), steps.shape)[0]
    return (float(steps.min()), int(low) + 1), (float(steps.max()), int(high) + 1)


def compare(steps_path, measured_path, sweep_path):
    """Differences of the step bench from the sweep, as a dictionary of figures."""
    steps = read_delays(steps_path)
    sweep = read_delays(sweep_path)
    measured = read_measured(measured_path)
    estimated = np.setdiff1d(np.arange(CODES), measured)
    difference = steps - sweep
    steps_min, steps_max = step_extremes(steps)
    sweep_min, sweep_max = step_extremes(sweep)
    return {
        "measured": largest_difference(difference, measured),
        "estimated": largest_difference(difference, estimated),
        "measured_count": len(measured),
        "estimated_count": len(estimated),
        "step_min": (steps_min, sweep_min, steps_min[0] - sweep_min[0]),
        "step_max": (steps_max, sweep_max, steps_max[0] - sweep_max[0]),
    }


def report(result):
    """A few lines for a reader."""
    lines = []
    for group in ("measured", "estimated"):
        count = result[f"{group}_count"]
        worst = result[group]
        if worst is None:
            lines.append(f"{group} codes (0): none")
        else:
            value, code, output = worst
            lines.append(f"{group} codes ({count}): largest difference {value:.2f} ps at code {code} on {output}")
    for name, title in (("step_min", "smallest step"), ("step_max", "largest step")):
        (steps, steps_code), (sweep, sweep_code), change = result[name]
        lines.append(
            f"{title}: {steps:.2f} ps at code {steps_code} against {sweep:.2f} ps at code {sweep_code} "
            f"in the sweep ({change:+.2f} ps)"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steps", help="dcdl_delays.txt of the step bench")
    parser.add_argument("measured", help="dcdl_measured.txt of the step bench")
    parser.add_argument("sweep", help="dcdl_delays.txt of the full sweep")
    args = parser.parse_args(argv)
    try:
        result = compare(args.steps, args.measured, args.sweep)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The delay line's summed short table against its full 128-code sweep."""

import argparse
import sys
from pathlib import Path

import numpy as np

CODES = 128


class TableError(ValueError):
    """A delay file that is missing or does not hold every code once."""


def read_delays(path):
    """Out and outb delays in ps, one row a code, from a file of `code out outb` lines."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing file {path}")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if rows.shape != (CODES, 3) or not np.array_equal(rows[:, 0], np.arange(CODES)):
        raise TableError(f"{path} does not hold codes 0 to {CODES - 1} in order, each with two delays")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{path} holds a delay that is not a number")
    return rows[:, 1:]


def largest_difference(table_path, sweep_path):
    """Largest difference in ps over both outputs, with its code and output."""
    difference = np.abs(read_delays(table_path) - read_delays(sweep_path))
    code, column = np.unravel_index(np.argmax(difference), difference.shape)
    return float(difference[code, column]), int(code), ("out", "outb")[column]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="dcdl_table.txt of the short table deck")
    parser.add_argument("sweep", help="dcdl_delays.txt of the full sweep")
    args = parser.parse_args(argv)
    try:
        difference, code, output = largest_difference(args.table, args.sweep)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"largest difference {difference:.2f} ps at code {code} on {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Stand-in lanes with the receive() of pitar.model.LaneModel and known answers."""

import numpy as np

from pitar.prbs import prbs7_at

CODES = 128

# a failing code flips every 37th bit of the stream
FLIP_SPACING = 37


class TableLane:
    """Clean PRBS7 at the passing codes, flipped bits at the others.

    runs holds (first, last) code pairs, both passing. Codes in failing fail
    even inside a run.
    """

    def __init__(self, runs=(), failing=()):
        self.passing = np.zeros(CODES, dtype=bool)
        for first, last in runs:
            if not 0 <= first <= last < CODES:
                raise ValueError(f"run {first}..{last} is outside the codes")
            self.passing[first:last + 1] = True
        self.passing[list(failing)] = False

    def receive(self, code, n_bits, start_bit):
        index = np.arange(start_bit, start_bit + n_bits)
        bits = prbs7_at(index)
        if not self.passing[code]:
            bits = bits ^ (index % FLIP_SPACING == 0)
        return bits.astype(np.uint8)


class StuckLane:
    """A lane whose slicers decide the same level at every code."""

    def __init__(self, level):
        self.level = level

    def receive(self, code, n_bits, start_bit):
        return np.full(n_bits, self.level, dtype=np.uint8)


class ShortLane:
    """A garbled lane that returns one bit too few."""

    def receive(self, code, n_bits, start_bit):
        return np.zeros(n_bits - 1, dtype=np.uint8)

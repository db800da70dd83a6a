"""PRBS7 (x^7 + x^6 + 1) streams and their packing into words."""

import numpy as np

PERIOD = 127


def _as_bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must be 0 or 1")
    return array.astype(np.uint8)


def prbs7(n, seed=0x7F):
    """First n bits of PRBS7 in wire order, b[k] = b[k-7] ^ b[k-6].

    The seed is the generator's register before the first bit: seed bit 0
    holds the newest bit b[-1] and seed bit 6 the oldest b[-7], as in a
    register that shifts left and takes the new bit into bit 0.
    """
    if int(n) != n or n < 0:
        raise ValueError("n must be a non-negative integer")
    if int(seed) != seed or not 0 < seed < 128:
        raise ValueError("seed must be a non-zero 7-bit value")
    history = [(int(seed) >> (6 - i)) & 1 for i in range(7)]
    bits = np.empty(int(n) + 7, dtype=np.uint8)
    bits[:7] = history
    for k in range(7, int(n) + 7):
        bits[k] = bits[k - 7] ^ bits[k - 6]
    return bits[7:]


_PERIOD_BITS = prbs7(PERIOD)


def prbs7_at(index):
    """PRBS7 bits (seed all ones) at any integer bit indices, negative too.

    The stream is taken as periodic, as if the link had been sending it
    forever, so index -1 is the last bit of the previous period.
    """
    index = np.asarray(index)
    if not np.issubdtype(index.dtype, np.integer):
        raise ValueError("bit indices must be integers")
    return _PERIOD_BITS[np.mod(index, PERIOD)]


def check_errors(bits):
    """Errors a self-synchronising PRBS7 checker counts over a stream.

    Every bit from the eighth on is predicted from the seven before it, so
    the count needs no alignment. A stuck-at-zero stream gives no errors.
    """
    bits = _as_bits(bits)
    if bits.size < 8:
        raise ValueError("a PRBS7 check needs at least 8 bits")
    predicted = bits[:-7] ^ bits[1:-6]
    return int(np.count_nonzero(predicted != bits[7:]))


def to_words(bits, width):
    """Cut a bit stream into words of width bits, bit 0 the earliest."""
    bits = _as_bits(bits)
    if width not in (8, 16):
        raise ValueError("width must be 8 or 16")
    if bits.size % width:
        raise ValueError(f"{bits.size} bits do not fill whole {width}-bit words")
    weights = 1 << np.arange(width, dtype=np.int64)
    return (bits.reshape(-1, width).astype(np.int64) * weights).sum(axis=1)


def from_words(words, width):
    """Bit stream of words of width bits, bit 0 of each word first."""
    if width not in (8, 16):
        raise ValueError("width must be 8 or 16")
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise ValueError("words must be a non-empty 1-D sequence")
    if not np.issubdtype(words.dtype, np.integer):
        raise ValueError("words must be integers")
    if np.any(words < 0) or np.any(words >= 1 << width):
        raise ValueError(f"a word does not fit in {width} bits")
    shifts = np.arange(width, dtype=np.int64)
    return ((words.astype(np.int64)[:, None] >> shifts) & 1).astype(np.uint8).ravel()


"""Measurements on lane waveforms: eye, bit errors, energy and scan edges."""

from typing import NamedTuple

import numpy as np

UNLOCKED_ERROR_FRACTION = 0.25


class Eye(NamedTuple):
    """Eye figures, with phases in UI from the start of a bit's slot."""

    height_v: float     # best lowest one less highest zero
    width_ui: float
    phase_ui: float     # phase of the best height
    left_ui: float      # open region, NaN when closed
    right_ui: float
    margin_v: float     # best distance of the eye from the threshold


def _finite_vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must be a 1-D array of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _finite_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _waveform(t, v):
    t = _time_axis(t)
    v = _finite_vector("v", v, minimum=2)
    if v.size != t.size:
        raise ValueError("t and v differ in length")
    return t, v


def _bit_vector(name, values, minimum=1):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must be a 1-D sequence of at least {minimum} bits")
    if array.dtype == bool:
        return array.astype(np.uint8)
    if not np.issubdtype(array.dtype, np.number) or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def _time_axis(t):
    t = _finite_vector("t", t, minimum=2)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t


def eye_phases(samples_per_ui):
    """Sampling phases of an eye in UI of a bit's slot, from -0.5 to 1.5 UI."""
    if int(samples_per_ui) != samples_per_ui or samples_per_ui < 4 or samples_per_ui % 2:
        raise ValueError("samples_per_ui must be an even integer of at least 4")
    half = int(samples_per_ui) // 2
    return np.arange(-half, 3 * half) / samples_per_ui


def eye(t, v, bits, t_first, ui, threshold, samples_per_ui=64):
    """Eye of a waveform v(t) that carries bits, bit k in [t_first + k*ui, t_first + (k+1)*ui).

    Each bit is sampled at phases from -0.5 to 1.5 UI of its own slot, so an
    eye that straddles the slot boundary (t_first off by up to half a UI) is
    still measured whole. Phases are in UI from t_first, height and margin in
    the units of v. Bits whose sampled span leaves the waveform are skipped.
    """
    t, v = _waveform(t, v)
    bits = _bit_vector("bits", bits, minimum=2)
    t_first = _finite_scalar("t_first", t_first)
    ui = _finite_scalar("ui", ui)
    threshold = _finite_scalar("threshold", threshold)
    if ui <= 0:
        raise ValueError("ui must be positive")

    phases = eye_phases(samples_per_ui)
    index = np.arange(bits.size)
    inside = (t_first + (index + phases[0]) * ui >= t[0]) & (t_first + (index + phases[-1]) * ui <= t[-1])
    if not np.any(inside):
        raise ValueError("no bit lies wholly inside the waveform")
    times = t_first + (index[inside][None, :] + phases[:, None]) * ui
    samples = np.interp(times, t, v)
    return eye_from_samples(phases, samples, bits[inside], threshold)


def _plateau_centre(values, tolerance):
    # a flat top gives its middle, not its first point
    first = int(np.argmax(values))
    last = first
    while last + 1 < values.size and values[last + 1] >= values[first] - tolerance:
        last += 1
    return (first + last) // 2


def eye_from_samples(phases, samples, bits, threshold):
    """Eye from samples[phase, bit] taken at evenly spaced phases (UI)."""
    phases = _finite_vector("phases", phases, minimum=2)
    steps = np.diff(phases)
    if np.any(steps <= 0) or not np.allclose(steps, steps[0]):
        raise ValueError("phases must be evenly spaced and increasing")
    bits = _bit_vector("bits", bits)
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (phases.size, bits.size):
        raise ValueError("samples must have one row a phase and one column a bit")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold NaN or infinite values")
    threshold = _finite_scalar("threshold", threshold)
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("an eye needs both ones and zeros")

    lowest_one = samples[:, bits == 1].min(axis=1)
    highest_zero = samples[:, bits == 0].max(axis=1)
    height = lowest_one - highest_zero
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    best = _plateau_centre(height, 1e-9 * (samples.max() - samples.min()))
    centre = best if margin[best] > 0 else int(np.argmax(margin))
    if margin[centre] <= 0:
        return Eye(float(height[best]), 0.0, float(phases[best]), np.nan, np.nan, float(margin.max()))

    # open run around the centre, ends interpolated on the margin
    first = centre
    while first > 0 and margin[first - 1] > 0:
        first -= 1
    last = centre
    while last < phases.size - 1 and margin[last + 1] > 0:
        last += 1
    left = phases[first]
    if first > 0:
        left -= steps[0] * margin[first] / (margin[first] - margin[first - 1])
    right = phases[last]
    if last < phases.size - 1:
        right += steps[0] * margin[last] / (margin[last] - margin[last + 1])
    width = min(right - left, 1.0)
    return Eye(float(height[best]), float(width), float(phases[best]), float(left), float(right),
               float(margin.max()))


def find_t_first(t, v, bits, ui, t_min, t_max, steps_per_ui=32):
    """Start of bit 0's slot, found by correlating v with the bits over [t_min, t_max].

    The best correlation gives the latency and the eye then centres it, so
    that the eye's best phase sits at 0.5 UI of the returned slot. Of equal
    correlations the earliest wins.
    """
    t, v = _waveform(t, v)
    bits = _bit_vector("bits", bits, minimum=8)
    ui = _finite_scalar("ui", ui)
    t_min = _finite_scalar("t_min", t_min)
    t_max = _finite_scalar("t_max", t_max)
    if ui <= 0 or t_max < t_min:
        raise ValueError("ui must be positive and t_max not below t_min")
    if t_min < t[0] or t_max + bits.size * ui > t[-1]:
        raise ValueError("the search window puts bits outside the waveform")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("the bits need both ones and zeros")

    candidates = np.arange(t_min, t_max + ui / (2 * steps_per_ui), ui / steps_per_ui)
    centres = candidates[:, None] + (np.arange(bits.size)[None, :] + 0.5) * ui
    samples = np.interp(centres, t, v)
    samples -= samples.mean(axis=1, keepdims=True)
    correlation = (samples * (2.0 * bits - 1.0)).mean(axis=1)
    start = float(candidates[int(np.argmax(correlation))])

    found = eye(t, v, bits, start, ui, float(np.median(v)))
    if found.width_ui > 0:
        start += (found.phase_ui - 0.5) * ui
    return start


def compare_bits(sent, received, max_latency=None):
    """Bit errors of a received stream against the bits sent.

    received[latency + i] is compared with sent[i] for every i, at each
    latency from 0 to max_latency (default: as far as received allows), and
    the latency with the fewest errors wins (the lower one of a tie). When
    more than a quarter of the bits are wrong even there, the lane is taken
    as not locked, every sent bit counts as an error and the latency is
    None. Returns (errors, bits compared, latency).
    """
    sent = _bit_vector("sent", sent, minimum=8)
    received = _bit_vector("received", received)
    room = received.size - sent.size
    if room < 0:
        raise ValueError("received is shorter than sent")
    if max_latency is not None:
        if int(max_latency) != max_latency or max_latency < 0:
            raise ValueError("max_latency must be a non-negative integer")
        if max_latency > room:
            raise ValueError(f"received holds no room for a latency of {max_latency}")
        room = int(max_latency)

    windows = np.lib.stride_tricks.sliding_window_view(received[:sent.size + room], sent.size)
    errors = np.count_nonzero(windows != sent[None, :], axis=1)
    latency = int(np.argmin(errors))
    if errors[latency] > UNLOCKED_ERROR_FRACTION * sent.size:
        return sent.size, sent.size, None
    return int(errors[latency]), sent.size, latency


def _integral(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def energy_per_bit(t, currents_by_supply, volts, t_start, t_stop, bits):
    """Energy from the supplies over [t_start, t_stop], in pJ a bit.

    Currents are those ngspice reports for the supply sources (A), which are
    negative while a source delivers power, so the energy is -V*I
    integrated. volts is one voltage for every supply or a mapping by
    supply name. A supply that takes in net energy over the window raises,
    because its current sign is reversed.
    """
    t = _time_axis(t)
    t_start = _finite_scalar("t_start", t_start)
    t_stop = _finite_scalar("t_stop", t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("the window must lie inside t and have t_start before t_stop")
    if int(bits) != bits or bits <= 0:
        raise ValueError("bits must be a positive integer")
    if not currents_by_supply:
        raise ValueError("no supply currents given")

    total = 0.0
    for name, current in currents_by_supply.items():
        current = _finite_vector(f"current of {name}", current, minimum=2)
        if current.size != t.size:
            raise ValueError(f"current of {name} differs in length from t")
        if isinstance(volts, dict):
            if name not in volts:
                raise ValueError(f"no voltage given for supply {name}")
            voltage = volts[name]
        else:
            voltage = volts
        voltage = _finite_scalar(f"voltage of {name}", voltage)
        power = -voltage * current
        energy = _integral(t, power, t_start, t_stop)
        # allow numerical noise on a quiet supply, nothing more
        if energy < -1e-3 * _integral(t, np.abs(power), t_start, t_stop) - 1e-21:
            raise ValueError(f"supply {name} takes in energy; its current sign looks reversed")
        total += energy
    return total / bits * 1e12


def inside_runs(passing):
    """Passing runs (first, last) of codes with both edges inside the range, lowest first.

    A run that touches the first or the last code is not one of them.
    """
    passing = _bit_vector("passing", passing, minimum=3).astype(bool)
    change = np.flatnonzero(np.diff(np.concatenate([[0], passing.astype(np.int8), [0]])))
    return [(int(first), int(stop) - 1) for first, stop in zip(change[::2], change[1::2])
            if first > 0 and stop < passing.size]


def edges(passing):
    """Longest passing run of codes whose two edges lie inside the range, as the phase scan keeps it.

    A run that touches the first or the last code is not used. Of runs of equal
    length the one whose centre lies nearest the middle of the range wins, and of
    two equally near the lower. Returns (left, right, centre) with the centre
    rounded down, or None when no run qualifies.
    """
    runs = inside_runs(passing)
    if not runs:
        return None
    middle_twice = len(passing) - 1
    # longer first, then nearer the middle; min keeps the first, the lower, of equal keys
    left, right = min(runs, key=lambda run: (-(run[1] - run[0]), abs(run[0] + run[1] - middle_twice)))
    return left, right, (left + right) // 2


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    # t may repeat a point, as read_wrdata lets it, so only a decreasing t raises
    t = _finite_vector("t", t, minimum=2)
    v = _finite_vector("v", v, minimum=2)
    if v.size != t.size:
        raise ValueError("t and v differ in length")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    v = v - _finite_scalar("level", level)
    if rising:
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def settling_time(t, v, level, tolerance, reference_cycles=4, average_cycles=1):
    """When a clock's duty cycle has settled: the start of the first rising-edge cycle
    after which the duty, averaged over average_cycles whole cycles from each cycle on,
    stays within tolerance of the mean duty of the last reference_cycles cycles. Duty
    and tolerance are fractions of a period.
    """
    t, v = _waveform(t, v)
    level = _finite_scalar("level", level)
    tolerance = _finite_scalar("tolerance", tolerance)
    if not 0 < tolerance < 0.5:
        raise ValueError("tolerance must lie between 0 and 0.5 of a period")
    for name, count in (("reference_cycles", reference_cycles), ("average_cycles", average_cycles)):
        if int(count) != count or count < 1:
            raise ValueError(f"{name} must be a positive integer")

    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)

    duty = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise ValueError(f"the cycle from {start:.4g} s has {inside.size} falling crossings, not one")
        duty.append((inside[0] - start) / (stop - start))
    duty = np.array(duty)
    if duty.size < max(reference_cycles, average_cycles) + 1:
        raise ValueError(f"only {duty.size} whole cycles, too few to judge settling")

    final = duty[-reference_cycles:].mean()
    averaged = np.convolve(duty, np.ones(int(average_cycles)) / average_cycles, mode="valid")
    outside = np.flatnonzero(np.abs(averaged - final) > tolerance)
    first_settled = 0 if outside.size == 0 else outside[-1] + 1
    if first_settled > duty.size - reference_cycles:
        raise ValueError("the duty cycle is still moving in the last cycles")
    return float(rising[first_settled])


def wander(edges, least=16):
    """Peak-to-peak and rms spread of a clock's edge times about their best straight line (s).

    The line takes out the clock's period and any frequency offset, so what stays is
    the edges' own movement from cycle to cycle.
    """
    edges = _finite_vector("edges", edges, minimum=least)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    residual = edges - (offset + slope * index)
    return float(np.ptp(residual)), float(np.sqrt(np.mean(residual**2)))

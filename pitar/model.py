"""Bit-by-bit model of one PITAR data lane, built from block simulations."""

import os
from dataclasses import dataclass, fields, replace
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.signal import fftconvolve
from scipy.special import log_ndtr

from pitar import measure, prbs

CODES = 128
NEIGHBOUR_SHIFTS = (42, 85)
JITTER_TABLE_BITS = 1 << 17
CHUNK = 1 << 16

_ARRAYS = ("pulse_victim", "pulse_victim_odd", "pulse_left", "pulse_right", "delay_ps", "delay_outb_ps")
_PULSES = ("pulse_victim", "pulse_victim_odd", "pulse_left", "pulse_right")


_number = measure._finite_scalar


def _array(name, values):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _integer(name, value, minimum=None, maximum=None):
    try:
        whole = not isinstance(value, (bool, np.bool_, str)) and int(value) == value
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise ValueError(f"{name} must be an integer")
    value = int(value)
    if (minimum is not None and value < minimum) or (maximum is not None and value > maximum):
        raise ValueError(f"{name} = {value} is out of range")
    return value


@dataclass(kw_only=True)
class LaneParameters:
    """Figures of one lane at one corner, as the block simulations give them.

    Pulses are the slicer-input response (V, zero level removed) to one
    1 on a 0 background, sampled every dt_ps from the bit's launch at the TX
    serialiser: pulse_victim for an even victim bit, pulse_victim_odd for an
    odd one, pulse_left and pulse_right for a bit on each neighbour. Launches
    lie on the even bits' grid (k UI from bit 0), so an odd bit that the TX's
    last 2:1 mux starts late and cuts short carries both in its own pulse.
    delay_ps holds the delay of the delay line's out rising edge at each
    code, and delay_outb_ps that of outb's rising edge from the input's
    falling edge. clock_offset_ps is the time from an even bit's launch to
    the delay-line input's rising edge that samples it, and
    clock_offset_odd_ps that from an odd bit's launch to the falling edge
    that samples it; left out, it is clock_offset_ps, as for an input clock
    of exactly 50% duty. A positive skew_ps makes the lane sample later
    against its data.
    wander_clock_ps is the sampling clock's bounded wander, peak to peak,
    which the clock neighbours' crosstalk puts on the forwarded clock; it
    adds to the random clock jitter.
    """

    ui_ps: float = 500.0
    dt_ps: float
    pulse_victim: np.ndarray
    pulse_victim_odd: np.ndarray
    pulse_left: np.ndarray
    pulse_right: np.ndarray
    v_zero: float
    delay_ps: np.ndarray
    delay_outb_ps: np.ndarray
    clock_offset_ps: float
    clock_offset_odd_ps: float | None = None
    threshold_v: float
    offset_v: float = 0.0
    skew_ps: float = 0.0
    jitter_clock_ps: float = 3.0
    jitter_data_ps: float = 3.0
    wander_clock_ps: float = 0.0
    seed: int = 1

    def __post_init__(self):
        if self.clock_offset_odd_ps is None:
            self.clock_offset_odd_ps = self.clock_offset_ps
        for name in _ARRAYS:
            setattr(self, name, _array(name, getattr(self, name)))
        for item in fields(self):
            if item.name not in _ARRAYS and item.name != "seed":
                setattr(self, item.name, _number(item.name, getattr(self, item.name)))
        self.seed = _integer("seed", self.seed, minimum=0)

        if self.ui_ps <= 0 or self.dt_ps <= 0:
            raise ValueError("ui_ps and dt_ps must be positive")
        if self.dt_ps > self.ui_ps / 8:
            raise ValueError("dt_ps must resolve the UI by at least 8 points")
        if len({getattr(self, name).size for name in _PULSES}) != 1:
            raise ValueError("the four pulses must have the same length")
        if self.pulse_victim.size * self.dt_ps < self.ui_ps:
            raise ValueError("the pulses are shorter than one UI")
        for name in ("delay_ps", "delay_outb_ps"):
            if getattr(self, name).size != CODES:
                raise ValueError(f"{name} must hold {CODES} delays")
        # outb measured from the input's rising edge would put every odd bit a UI late
        if abs(np.median(self.delay_outb_ps - self.delay_ps)) > self.ui_ps / 2:
            raise ValueError("delay_outb_ps must be measured from the input's falling edge")
        # an odd offset a UI away from the even one would move every odd bit to its neighbour's slot
        if abs(self.clock_offset_odd_ps - self.clock_offset_ps) > self.ui_ps / 2:
            raise ValueError("clock_offset_odd_ps must lie within half a UI of clock_offset_ps")
        if abs(self.skew_ps) > self.ui_ps:
            raise ValueError("skew_ps is limited to one UI either way")
        if self.jitter_clock_ps < 0 or self.jitter_data_ps < 0 or self.wander_clock_ps < 0:
            raise ValueError("jitter must not be negative")

    @classmethod
    def from_measurements(cls, *, dt_ps, pulse_victim, pulse_victim_odd, pulse_left, pulse_right, v_zero,
                          delay_table, clock_offset_ps, threshold_v, **options):
        """Parameters from measured arrays; delay_table is a file path or (out, outb)."""
        if isinstance(delay_table, (str, os.PathLike)):
            delay_out, delay_outb = read_delay_table(delay_table)
        else:
            delay_out, delay_outb = delay_table
        return cls(dt_ps=dt_ps, pulse_victim=pulse_victim, pulse_victim_odd=pulse_victim_odd, pulse_left=pulse_left,
                   pulse_right=pulse_right, v_zero=v_zero, delay_ps=delay_out,
                   delay_outb_ps=delay_outb, clock_offset_ps=clock_offset_ps,
                   threshold_v=threshold_v, **options)

    def save(self, path):
        # write through a file object, because np.savez appends .npz to a bare name
        with open(path, "wb") as stream:
            np.savez(stream, **{item.name: np.asarray(getattr(self, item.name)) for item in fields(self)})

    @classmethod
    def load(cls, path):
        data = np.load(path)
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise ValueError(f"{path} is not an .npz archive")
        with data:
            names = {item.name for item in fields(cls)}
            if set(data.files) == names - {"pulse_victim_odd", "clock_offset_odd_ps"}:
                raise ValueError(f"{path} holds a lane model with one victim pulse for even and odd bits; "
                                 "run the model bench again for a model of both")
            if set(data.files) != names:
                raise ValueError(f"{path} does not hold exactly the lane parameters")
            values = {name: data[name] for name in names}
        for name in names - set(_ARRAYS):
            values[name] = values[name].item()
        return cls(**values)


def read_delay_table(path):
    """Delays of out and outb (ps) at codes 0 to 127 from `code delay_out_ps delay_outb_ps` lines."""
    delay_out = np.full(CODES, np.nan)
    delay_outb = np.full(CODES, np.nan)
    with open(path) as table:
        for number, line in enumerate(table, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            try:
                code = int(words[0])
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if len(values) != 2 or not 0 <= code < CODES:
                raise ValueError(f"{path}:{number}: expected a code and two delays")
            if not np.isnan(delay_out[code]):
                raise ValueError(f"{path}:{number}: code {code} given twice")
            delay_out[code], delay_outb[code] = values
    missing = np.flatnonzero(np.isnan(delay_out) | np.isnan(delay_outb))
    if missing.size:
        raise ValueError(f"{path}: no finite delays for codes {missing.tolist()[:8]}")
    return delay_out, delay_outb


def pulse_from_waveform(t_ps, v, t_launch_ps, dt_ps, length_ps, v_zero):
    """Resample a measured single-bit response onto the model's grid from the bit's launch."""
    t_ps = _array("t_ps", t_ps)
    v = _array("v", v)
    if t_ps.size != v.size or t_ps.size < 2 or np.any(np.diff(t_ps) <= 0):
        raise ValueError("t_ps must increase strictly and match v")
    t_launch_ps = _number("t_launch_ps", t_launch_ps)
    dt_ps = _number("dt_ps", dt_ps)
    length_ps = _number("length_ps", length_ps)
    if dt_ps <= 0 or length_ps <= dt_ps:
        raise ValueError("dt_ps must be positive and length_ps longer than it")
    grid = t_launch_ps + np.arange(int(round(length_ps / dt_ps))) * dt_ps
    if grid[0] < t_ps[0] or grid[-1] > t_ps[-1]:
        raise ValueError("the pulse window runs outside the waveform")
    return np.interp(grid, t_ps, v) - _number("v_zero", v_zero)


def at_supplies(parameters, vdd_tx, vdd_rx, vdd):
    """The same lane with its TX die at vdd_tx and its RX die at vdd_rx.

    The driver's swing, and with it every pulse and the zero level, scales
    with the TX supply, while ref is a divider on the RX supply. The
    parameters must have been measured with both dies at vdd.
    """
    vdd = _number("vdd", vdd)
    vdd_tx = _number("vdd_tx", vdd_tx)
    vdd_rx = _number("vdd_rx", vdd_rx)
    if vdd <= 0 or vdd_tx <= 0 or vdd_rx <= 0:
        raise ValueError("supplies must be positive")
    tx = vdd_tx / vdd
    rx = vdd_rx / vdd
    return replace(parameters,
                   pulse_victim=parameters.pulse_victim * tx,
                   pulse_victim_odd=parameters.pulse_victim_odd * tx,
                   pulse_left=parameters.pulse_left * tx,
                   pulse_right=parameters.pulse_right * tx,
                   v_zero=parameters.v_zero * tx,
                   threshold_v=parameters.threshold_v * rx)


class VoltageMargin(NamedTuple):
    """Vertical eye at one code's sampling instants, the worse of the even and odd slicer."""

    height_v: float      # lowest one less highest zero
    centre_v: float      # midway between them
    threshold_v: float   # ref plus the slicer's offset
    margin_v: float      # half the height less the threshold's distance from the centre


SPLIT_CASES = {"tx_high_rx_low": (1.26, 1.14), "tx_low_rx_high": (1.14, 1.26)}


def split_supply_margins(parameters, code, vdd, cases=None, n_bits=1270):
    """Voltage margin at a trained code with the two dies on different supplies.

    Each case is (vdd_tx, vdd_rx); the default pair puts one die 5% high and the
    other 5% low. The eye centres on half the TX supply while ref is half the RX
    supply, and the margin is half the eye height less that threshold error, at the
    code's mean sampling instants. No random jitter or voltage noise is added, so
    the figure is the deterministic margin left for offset, noise and kickback.
    """
    cases = SPLIT_CASES if cases is None else cases
    if not cases:
        raise ValueError("no supply case given")
    margins = {}
    for name, (vdd_tx, vdd_rx) in cases.items():
        split = at_supplies(parameters, vdd_tx, vdd_rx, vdd)
        margins[name] = LaneModel(split).voltage_margin(code, n_bits)
    return margins


def _lobe_centre(pulse, name):
    # middle of the run above half the peak around the peak, in grid points
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ValueError(f"the {name} victim pulse has no positive lobe")
    above = pulse >= 0.5 * pulse[peak]
    first = peak
    while first > 0 and above[first - 1]:
        first -= 1
    last = peak
    while last < pulse.size - 1 and above[last + 1]:
        last += 1
    return 0.5 * (first + last)


class LaneModel:
    """One lane sending PRBS7 (seed all ones) from bit 0, launched at k * UI.

    The slicer input is

        v(t) = v_zero + sum_j b[j] p[j](t - j UI - jd[j]) + sum_j l[j] pl(t - j UI) + sum_j r[j] pr(t - j UI)

    and bit k is decided as v(s[k]) > threshold + offset at

        s[k] = k UI + clock_offset[k] + delay[k](code) + skew + jc[k],

    where p, clock_offset and delay are the even pulse, the even offset and
    the out table for even k, and the odd pulse, the odd offset and the outb
    table for odd k; jd, jc are the data and clock jitter. neighbours="prbs" sends the
    same PRBS7 on both neighbours, shifted by fixed numbers of bits, and
    "quiet" holds them at 0. The stream is periodic, so the bits before bit
    0 are the previous period's.
    """

    def __init__(self, parameters, neighbours="prbs"):
        if not isinstance(parameters, LaneParameters):
            raise ValueError("parameters must be LaneParameters")
        if neighbours not in ("prbs", "quiet"):
            raise ValueError("neighbours must be 'prbs' or 'quiet'")
        self.parameters = parameters
        self.neighbours = neighbours
        self._prepare()

    def _prepare(self):
        lane = self.parameters
        self._grid = np.arange(lane.pulse_victim.size) * lane.dt_ps
        # one row a parity, flattened, so that a victim bit's pulse is a single gather
        self._victim_pulses = np.concatenate([lane.pulse_victim, lane.pulse_victim_odd])

        # bits that can reach one sample, with room for jitter either way
        self._span = int(np.ceil(self._grid[-1] / lane.ui_ps)) + 3

        # Jitter comes from fixed tables indexed by bit number, so that a bit
        # gets the same jitter however the stream is cut into calls.
        generator = np.random.default_rng(lane.seed)
        self._clock_jitter = generator.standard_normal(JITTER_TABLE_BITS) * lane.jitter_clock_ps
        self._data_jitter = generator.standard_normal(JITTER_TABLE_BITS) * lane.jitter_data_ps
        # the wander is drawn after the jitter, so a lane without it keeps its old draws
        self._clock_jitter += (generator.random(JITTER_TABLE_BITS) - 0.5) * lane.wander_clock_ps

    def __getstate__(self):
        return {"parameters": self.parameters, "neighbours": self.neighbours}

    def __setstate__(self, state):
        self.parameters = state["parameters"]
        self.neighbours = state["neighbours"]
        self._prepare()

    def _grid_points(self, tau):
        # linear interpolation on the even grid, zero before launch and after the end
        position = tau / self.parameters.dt_ps
        index = np.floor(position).astype(np.int64)
        fraction = position - index
        inside = (index >= 0) & (index < self.parameters.pulse_victim.size - 1)
        return np.where(inside, index, 0), np.where(inside, fraction, 0.0), inside

    @staticmethod
    def _interpolate(pulse, points):
        index, fraction, inside = points
        value = pulse[index] + fraction * (pulse[index + 1] - pulse[index])
        return np.where(inside, value, 0.0)

    def _pulse(self, pulse, tau):
        return self._interpolate(pulse, self._grid_points(tau))

    def _victim_pulse(self, bit, tau):
        # even bits take the even pulse and odd bits the odd one; bit & 1 is 1 for negative odd bits too
        index, fraction, inside = self._grid_points(tau)
        index = index + (bit & 1) * self.parameters.pulse_victim.size
        pulses = self._victim_pulses
        return np.where(inside, pulses[index] + fraction * (pulses[index + 1] - pulses[index]), 0.0)

    def _own_streams(self):
        if self.neighbours == "quiet":
            return prbs.prbs7_at, None, None
        return (prbs.prbs7_at,
                lambda bit: prbs.prbs7_at(bit + NEIGHBOUR_SHIFTS[0]),
                lambda bit: prbs.prbs7_at(bit + NEIGHBOUR_SHIFTS[1]))

    @staticmethod
    def _stream_bits(name, stream, bit):
        values = np.asarray(stream(bit))
        if values.shape != bit.shape or values.dtype.kind not in "biu" or values.size and (
                values.min() < 0 or values.max() > 1):
            raise ValueError(f"the {name} stream must give one bit, 0 or 1, for every bit number")
        return values.astype(np.int8)

    def _slicer_input_chunk(self, times, jitter, streams):
        lane = self.parameters
        victim, left, right = streams
        newest = np.floor(times / lane.ui_ps).astype(np.int64) + 1
        bit = newest[:, None] - np.arange(self._span)[None, :]
        tau = times[:, None] - bit * lane.ui_ps
        tau_victim = tau - self._data_jitter[np.mod(bit, JITTER_TABLE_BITS)] if jitter else tau
        v = (self._stream_bits("victim", victim, bit) * self._victim_pulse(bit, tau_victim)).sum(axis=1)
        # the neighbours carry no data jitter, so they share one set of grid points
        points = self._grid_points(tau) if left is not None or right is not None else None
        for name, stream, pulse in (("left", left, lane.pulse_left), ("right", right, lane.pulse_right)):
            if stream is not None:
                v += (self._stream_bits(name, stream, bit) * self._interpolate(pulse, points)).sum(axis=1)
        return lane.v_zero + v

    def _waveform_by_convolution(self, n_points):
        # bits land on the grid, so the waveform is the pulses convolved with
        # impulse trains that start early enough to be in steady state
        lane = self.parameters
        per_ui = int(round(lane.ui_ps / lane.dt_ps))
        history = self._span
        bit = np.arange(-history, n_points // per_ui + 2)
        victim = prbs.prbs7_at(bit)
        pairs = [(np.where(bit % 2 == 0, victim, 0), lane.pulse_victim),
                 (np.where(bit % 2 == 1, victim, 0), lane.pulse_victim_odd)]
        if self.neighbours == "prbs":
            pairs.append((prbs.prbs7_at(bit + NEIGHBOUR_SHIFTS[0]), lane.pulse_left))
            pairs.append((prbs.prbs7_at(bit + NEIGHBOUR_SHIFTS[1]), lane.pulse_right))
        v = np.zeros(bit.size * per_ui + lane.pulse_victim.size)
        for bits, pulse in pairs:
            train = np.zeros(bit.size * per_ui)
            train[::per_ui] = bits
            v[:train.size + pulse.size - 1] += fftconvolve(train, pulse)
        start = history * per_ui
        return lane.v_zero + v[start:start + n_points]

    def slicer_input(self, times_ps, jitter=True, streams=None):
        """Slicer-input voltage at the given times (ps from bit 0's launch).

        streams, if given, is (victim, left, right): functions from bit numbers to
        the bits sent, with None for a quiet neighbour. Without it the lane's own
        PRBS7 streams are sent.
        """
        times = np.asarray(times_ps, dtype=float)
        flat = times.ravel()
        if not np.all(np.isfinite(flat)):
            raise ValueError("times must be finite")
        streams = self._own_streams() if streams is None else streams
        if len(streams) != 3 or not callable(streams[0]) or not all(s is None or callable(s) for s in streams[1:]):
            raise ValueError("streams must be a victim function and two neighbour functions or None")
        v = np.empty_like(flat)
        for start in range(0, flat.size, CHUNK):
            v[start:start + CHUNK] = self._slicer_input_chunk(flat[start:start + CHUNK], jitter, streams)
        return v.reshape(times.shape)

    def sample_times(self, code, n_bits, start_bit, jitter=True):
        """Sampling instants (ps) of bits start_bit .. start_bit + n_bits - 1 at a code."""
        lane = self.parameters
        code = _integer("code", code, 0, CODES - 1)
        n_bits = _integer("n_bits", n_bits, minimum=1)
        start_bit = _integer("start_bit", start_bit)
        bit = start_bit + np.arange(n_bits, dtype=np.int64)
        delay = np.where(bit % 2 == 0, lane.clock_offset_ps + lane.delay_ps[code],
                         lane.clock_offset_odd_ps + lane.delay_outb_ps[code])
        times = bit * lane.ui_ps + delay + lane.skew_ps
        if jitter:
            times = times + self._clock_jitter[np.mod(bit, JITTER_TABLE_BITS)]
        return times

    def receive(self, code, n_bits, start_bit):
        """Bits the two slicers decide for TX bits start_bit .. start_bit + n_bits - 1, in wire order."""
        times = self.sample_times(code, n_bits, start_bit)
        decision = self.slicer_input(times) > self.parameters.threshold_v + self.parameters.offset_v
        return decision.astype(np.uint8)

    def receive_stream(self, code, n_bits, start_bit, victim, left=None, right=None):
        """receive() for any bits sent: victim, left and right map bit numbers to bits.

        A neighbour given as None is quiet. The functions are asked for every bit
        whose pulse reaches a sample, which runs a few bits past the last one
        decided, because the clock path delays the samples.
        """
        if not callable(victim):
            raise ValueError("the victim stream must be a function of the bit number")
        times = self.sample_times(code, n_bits, start_bit)
        v = self.slicer_input(times, streams=(victim, left, right))
        return (v > self.parameters.threshold_v + self.parameters.offset_v).astype(np.uint8)

    def reach_bits(self):
        """How many bits past a decided bit its sample can need, at any code and skew."""
        lane = self.parameters
        latest = max(lane.clock_offset_ps + lane.delay_ps.max(), lane.clock_offset_odd_ps + lane.delay_outb_ps.max())
        latest += lane.ui_ps
        latest += 8 * max(lane.jitter_clock_ps, lane.jitter_data_ps) + lane.wander_clock_ps / 2
        return max(int(np.ceil(latest / lane.ui_ps)) + 1, 1)

    def scan_errors(self, settle_words=8, window_words=16, word_bits=16, first_bit=0):
        """Errors at every code as the phase scan's self-synchronising checker counts them.

        Codes follow one another as in the scan, each taking settle_words and
        then window_words of the stream; the checker seeds on the 7 bits
        before the window.
        """
        settle_words = _integer("settle_words", settle_words, minimum=1)
        window_words = _integer("window_words", window_words, minimum=1)
        word_bits = _integer("word_bits", word_bits, minimum=1)
        first_bit = _integer("first_bit", first_bit)
        window = window_words * word_bits
        settle = settle_words * word_bits
        if settle < 7:
            raise ValueError("the settle time must cover the checker's 7 seed bits")
        errors = np.empty(CODES, dtype=np.int64)
        for code in range(CODES):
            start = first_bit + code * (settle + window) + settle - 7
            errors[code] = prbs.check_errors(self.receive(code, window + 7, start))
        return errors

    def waveform(self, n_bits, jitter=False):
        """Slicer input over the first n_bits UI, on the pulses' time grid (t_ps, v)."""
        n_bits = _integer("n_bits", n_bits, minimum=1)
        lane = self.parameters
        t = np.arange(0.0, n_bits * lane.ui_ps, lane.dt_ps)
        per_ui = lane.ui_ps / lane.dt_ps
        if not jitter and abs(per_ui - round(per_ui)) < 1e-9:
            return t, self._waveform_by_convolution(t.size)
        return t, self.slicer_input(t, jitter=jitter)

    def latency_ps(self):
        """Start of bit 0's slot at the slicer input, centred between the even and odd pulses' main lobes.

        A lobe is the run above half the peak around the peak, so that a
        flat-topped pulse is centred too.
        """
        lane = self.parameters
        centres = [_lobe_centre(pulse, name) for name, pulse in
                   (("even", lane.pulse_victim), ("odd", lane.pulse_victim_odd))]
        return float(np.mean(centres) * lane.dt_ps - lane.ui_ps / 2)

    def eye(self, n_bits=1270, jitter=False, samples_per_ui=64):
        """Eye at the slicer input against ref plus offset, as measure.eye defines it.

        Without jitter it is measured on the waveform. With jitter every bit
        is sampled directly, with its data jitter in the pulses and its clock
        jitter on the sampling instant.
        """
        lane = self.parameters
        n_bits = _integer("n_bits", n_bits, minimum=2)
        threshold = lane.threshold_v + lane.offset_v
        t_first = self.latency_ps()
        bits = prbs.prbs7_at(np.arange(n_bits))
        if not jitter:
            tail = int(np.ceil((t_first + 1.5 * lane.ui_ps) / lane.ui_ps)) + 1
            t, v = self.waveform(n_bits + max(tail, 0))
            return measure.eye(t, v, bits, t_first, lane.ui_ps, threshold, samples_per_ui)
        phases = measure.eye_phases(samples_per_ui)
        bit = np.arange(n_bits)
        times = t_first + (bit[None, :] + phases[:, None]) * lane.ui_ps
        times = times + self._clock_jitter[np.mod(bit, JITTER_TABLE_BITS)][None, :]
        samples = self.slicer_input(times, jitter=True)
        return measure.eye_from_samples(phases, samples, bits, threshold)

    def eye_width_ui(self, n_bits=1270, jitter=False):
        """Eye width (UI) at the slicer input over n_bits of PRBS7 on the victim and both neighbours.

        Without jitter it holds ISI and crosstalk only. With jitter every bit carries
        its own draw of the parameters' clock and data jitter (3 ps rms each by
        default), so the width closes by the few sigma that n_bits can reach, not by
        what a rate of 1e-12 would see (see bathtub).
        """
        return self.eye(n_bits, jitter=jitter).width_ui

    def parity_eyes(self, n_bits=1270, samples_per_ui=64):
        """Eyes of the even bits alone and of the odd bits alone, without jitter, as eye() measures them.

        Phases count from the same slot start as eye()'s. Where the TX sends odd bits late
        or short, the two eyes sit apart and differ in width, and eye(), which overlays
        both, is no wider than the narrower one.
        """
        lane = self.parameters
        n_bits = _integer("n_bits", n_bits, minimum=4)
        threshold = lane.threshold_v + lane.offset_v
        t_first = self.latency_ps()
        tail = int(np.ceil((t_first + 1.5 * lane.ui_ps) / lane.ui_ps)) + 1
        t, v = self.waveform(n_bits + max(tail, 0))
        phases = measure.eye_phases(samples_per_ui)
        bit = np.arange(n_bits)
        inside = (t_first + (bit + phases[0]) * lane.ui_ps >= t[0]) & (t_first + (bit + phases[-1]) * lane.ui_ps <= t[-1])
        bit = bit[inside]
        samples = np.interp(t_first + (bit[None, :] + phases[:, None]) * lane.ui_ps, t, v)
        bits = prbs.prbs7_at(bit)
        return tuple(measure.eye_from_samples(phases, samples[:, bit % 2 == parity], bits[bit % 2 == parity], threshold)
                     for parity in (0, 1))

    def _slicer_phases(self, code):
        # mean sampling phase (UI) of the out and the outb slicer against their decided bit's slot
        lane = self.parameters
        latency = self.latency_ps()
        return ((lane.clock_offset_ps + lane.delay_ps[code] + lane.skew_ps - latency) / lane.ui_ps,
                (lane.clock_offset_odd_ps + lane.delay_outb_ps[code] + lane.skew_ps - latency) / lane.ui_ps)

    @staticmethod
    def _placed(phase, parity, centres):
        """Slot offset of a slicer's sample and the parity of the bits in that slot.

        The slot is the one whose own bits' eye centre lies nearest the sample, so a
        clock path of several UI may put the out slicer on odd bits.
        """
        base = int(np.floor(phase))
        shifts = range(base - 2, base + 3)
        shift = min(shifts, key=lambda s: abs(phase - s - centres[(parity + s) % 2]))
        return shift, (parity + shift) % 2

    def slicer_centres_ui(self, code, n_bits=1270):
        """Each slicer's mean sampling instant less the centre of the eye of the bits it takes (UI, positive late).

        The model's counterpart of the transistor lane's figure, keyed by slicer: even is
        the out slicer and odd the outb slicer, each against the eye of the bits its
        samples land on, without jitter.
        """
        code = _integer("code", code, 0, CODES - 1)
        eyes = self.parity_eyes(n_bits)
        if min(found.width_ui for found in eyes) <= 0:
            raise ValueError("an eye of the even or the odd bits is closed, so no sample can be placed in it")
        centres = [0.5 * (found.left_ui + found.right_ui) for found in eyes]
        placed = {}
        for name, parity, phase in zip(("even", "odd"), (0, 1), self._slicer_phases(code)):
            shift, taken = self._placed(phase, parity, centres)
            placed[name] = float(phase - shift - centres[taken])
        return placed

    def _sampled_slot(self, offset_ps):
        # slot at the slicer input, counted from the decided bit, that a sample falls in
        lane = self.parameters
        return int(np.floor((offset_ps + lane.skew_ps - self.latency_ps()) / lane.ui_ps))

    def voltage_margin(self, code, n_bits=1270):
        """Vertical eye at a code's mean sampling instants, as VoltageMargin.

        Even bits are sampled on the out table and odd bits on the outb table, and
        the worse of the two is returned. Each sample is judged against the bit
        whose slot it falls in. There is no jitter and no voltage noise in it.
        """
        lane = self.parameters
        code = _integer("code", code, 0, CODES - 1)
        n_bits = _integer("n_bits", n_bits, minimum=4)
        threshold = lane.threshold_v + lane.offset_v
        bit = np.arange(n_bits, dtype=np.int64)
        v = self.slicer_input(self.sample_times(code, n_bits, 0, jitter=False), jitter=False)
        worst = None
        for parity, offset in ((0, lane.clock_offset_ps + lane.delay_ps[code]),
                               (1, lane.clock_offset_odd_ps + lane.delay_outb_ps[code])):
            mine = bit % 2 == parity
            sent = prbs.prbs7_at(bit[mine] + self._sampled_slot(offset))
            lowest_one = v[mine][sent == 1].min()
            highest_zero = v[mine][sent == 0].max()
            height = lowest_one - highest_zero
            centre = 0.5 * (lowest_one + highest_zero)
            found = VoltageMargin(float(height), float(centre), float(threshold),
                                  float(0.5 * height - abs(centre - threshold)))
            if worst is None or found.margin_v < worst.margin_v:
                worst = found
        return worst

    def jitter_terms(self, n_bits=1270):
        """The dual-Dirac terms that bathtub() assumes, in UI: (DJ, RJ rms).

        DJ is the closure of the eye without jitter over n_bits of PRBS7 on the
        victim and both neighbours (ISI and crosstalk) plus the clock's wander;
        RJ is the clock and data jitter in quadrature (4.24 ps for 3 ps on each).
        Duty error, supply noise and the slicer's aperture are in neither.
        """
        lane = self.parameters
        width = self.eye(n_bits, jitter=False).width_ui
        closure = 1.0 - width + lane.wander_clock_ps / lane.ui_ps
        return float(closure), float(np.hypot(lane.jitter_clock_ps, lane.jitter_data_ps) / lane.ui_ps)

    def _dirac_edges(self, n_bits, found=None):
        """The dual-Dirac edges (UI) and the random jitter's sigma (UI), or None for a closed eye.

        found, where given, is an eye of one parity to take instead of the whole eye without
        jitter. Bits of one parity may last longer than a UI, so its own right edge counts
        where the whole eye's width stops at one UI.
        """
        lane = self.parameters
        whole = found is None
        found = self.eye(n_bits, jitter=False) if whole else found
        if found.width_ui <= 0:
            return None
        right = found.left_ui + found.width_ui if whole else found.right_ui
        # the clock's wander moves both edges inward by half its peak to peak
        half_wander = 0.5 * lane.wander_clock_ps / lane.ui_ps
        left, right = found.left_ui + half_wander, right - half_wander
        if right <= left:
            return None
        return left, right, np.hypot(lane.jitter_clock_ps, lane.jitter_data_ps) / lane.ui_ps

    def bathtub_curve(self, phases_ui, n_bits=1270):
        """log10 of the bit error rate at each sampling phase (UI, as the eye counts them), in bathtub()'s form.

        Every transition is taken at the edge, so 0 (a rate of 1) stands for a phase beyond
        an edge without random jitter; a closed eye gives 0 everywhere.
        """
        phases = np.asarray(phases_ui, dtype=float)
        if not np.all(np.isfinite(phases)):
            raise ValueError("phases must be finite")
        found = self._dirac_edges(n_bits)
        if found is None:
            return np.zeros_like(phases)
        left, right, sigma = found
        if sigma == 0:
            return np.where((phases > left) & (phases < right), -np.inf, 0.0)
        tails = np.logaddexp(log_ndtr(-(phases - left) / sigma), log_ndtr(-(right - phases) / sigma))
        return np.minimum(tails / np.log(10), 0.0)

    def _bathtub_edges(self, ber, n_bits, eye=None):
        ber = _number("ber", ber)
        if not 0 < ber < 0.5:
            raise ValueError("ber must lie between 0 and 0.5")
        found = self._dirac_edges(n_bits, eye)
        if found is None:
            return None
        left, right, sigma = found
        if sigma == 0:
            return left, right

        def log_excess(x):
            tails = np.logaddexp(log_ndtr(-(x - left) / sigma), log_ndtr(-(right - x) / sigma))
            return tails - np.log(ber)

        centre = 0.5 * (left + right)
        if log_excess(centre) >= 0:
            return None
        return brentq(log_excess, left, centre, xtol=1e-9), brentq(log_excess, centre, right, xtol=1e-9)

    def code_margin_ui(self, code, ber=1e-12, n_bits=1270):
        """Timing margin (UI) at a bit error rate around one code's sampling instants.

        Each slicer is judged in the bathtub of the bits it takes alone (parity_eyes),
        so an even/odd width difference from the TX and a duty error of the RX clock
        both count. The margin is twice the distance from the worse slicer's mean
        sampling instant to the nearer edge of its bathtub at that rate, so a centred
        code gets the bathtub's whole opening and a code off centre costs twice its
        offset. Negative when an instant lies outside the opening, 0 when either
        bathtub has none. The jitter assumed is that of bathtub().
        """
        code = _integer("code", code, 0, CODES - 1)
        openings = [self._bathtub_edges(ber, n_bits, found) for found in self.parity_eyes(n_bits)]
        if any(opening is None for opening in openings):
            return 0.0
        centres = [0.5 * (start + stop) for start, stop in openings]
        worst = np.inf
        for parity, phase in enumerate(self._slicer_phases(code)):
            shift, taken = self._placed(phase, parity, centres)
            start, stop = openings[taken]
            worst = min(worst, phase - shift - start, stop - phase + shift)
        return float(2 * worst)

    def bathtub(self, ber=1e-12, n_bits=1270):
        """Timing margin (UI) at a bit error rate, in the dual-Dirac form.

        The deterministic jitter is taken as two Diracs at the edges of the eye
        without jitter (ISI and both neighbours' crosstalk over n_bits of PRBS7),
        each moved inward by half the clock's wander, and the random jitter as a
        Gaussian of the clock and data jitter in quadrature, 4.24 ps rms for the
        default 3 ps on each, around each edge.
        We take every transition at the edge (transition density 1), which is
        the conservative end of the form. The rate is an estimate: duty error,
        supply noise and the slicer's aperture are not in it.
        """
        found = self._bathtub_edges(ber, n_bits)
        if found is None:
            return 0.0
        start, stop = found
        return float(stop - start)


def receive_lanes(models, codes, n_bits, start_bit, streams):
    """receive_stream() of several lanes at once, each at its own code and with its own streams.

    The lanes must share their pulses, zero level and time grid, as the lanes of one
    module at one corner do; skew, jitter seed, delay tables, threshold and offset
    may differ. The result is exactly what each lane's receive_stream() gives, as
    one row a lane, at a fraction of the cost.
    """
    models = list(models)
    if not models or len(codes) != len(models) or len(streams) != len(models):
        raise ValueError("give one code and one set of streams for every lane")
    first = models[0].parameters
    for model in models[1:]:
        lane = model.parameters
        if (lane.ui_ps, lane.dt_ps, lane.v_zero) != (first.ui_ps, first.dt_ps, first.v_zero) or not all(
                np.array_equal(getattr(lane, name), getattr(first, name))
                for name in _PULSES):
            raise ValueError("the lanes do not share their pulses")
    for victim, left, right in streams:
        if not callable(victim) or not all(s is None or callable(s) for s in (left, right)):
            raise ValueError("streams must be a victim function and two neighbour functions or None")

    times = np.stack([model.sample_times(code, n_bits, start_bit) for model, code in zip(models, codes)])
    span = models[0]._span
    bit = np.floor(times / first.ui_ps).astype(np.int64)[:, :, None] + 1 - np.arange(span)[None, None, :]
    tau = times[:, :, None] - bit * first.ui_ps
    table_index = np.mod(bit, JITTER_TABLE_BITS)
    tau_victim = tau - np.stack([model._data_jitter[table_index[row]] for row, model in enumerate(models)])

    def sent(position, choose):
        values = np.zeros(bit.shape, dtype=np.int8)
        for row, lane_streams in enumerate(streams):
            stream = lane_streams[position]
            if stream is not None:
                values[row] = LaneModel._stream_bits(choose, stream, bit[row])
        return values

    model = models[0]
    v = (sent(0, "victim") * model._victim_pulse(bit, tau_victim)).sum(axis=2)
    points = model._grid_points(tau)
    v += (sent(1, "left") * model._interpolate(first.pulse_left, points)).sum(axis=2)
    v += (sent(2, "right") * model._interpolate(first.pulse_right, points)).sum(axis=2)
    level = np.array([m.parameters.threshold_v + m.parameters.offset_v for m in models])[:, None]
    return (first.v_zero + v > level).astype(np.uint8)

"""Bit-by-bit model of one PITAR data lane, built from block simulations."""

import os
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import brentq
from scipy.signal import fftconvolve
from scipy.special import log_ndtr

from pitar import measure, prbs

CODES = 128
NEIGHBOUR_SHIFTS = (42, 85)
JITTER_TABLE_BITS = 1 << 17
CHUNK = 1 << 16

_ARRAYS = ("pulse_victim", "pulse_left", "pulse_right", "delay_ps", "delay_outb_ps")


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
    UI-wide 1 on a 0 background, sampled every dt_ps from the bit's launch
    at the TX serialiser: pulse_victim for the victim's own bit, pulse_left
    and pulse_right for a bit on each neighbour. delay_ps holds the delay of
    the delay line's out rising edge at each code, and delay_outb_ps that of
    outb's rising edge from the input's falling edge. clock_offset_ps is the
    time from a bit's launch to the delay-line input edge that samples it.
    A positive skew_ps makes the lane sample later against its data.
    """

    ui_ps: float = 500.0
    dt_ps: float
    pulse_victim: np.ndarray
    pulse_left: np.ndarray
    pulse_right: np.ndarray
    v_zero: float
    delay_ps: np.ndarray
    delay_outb_ps: np.ndarray
    clock_offset_ps: float
    threshold_v: float
    offset_v: float = 0.0
    skew_ps: float = 0.0
    jitter_clock_ps: float = 3.0
    jitter_data_ps: float = 3.0
    seed: int = 1

    def __post_init__(self):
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
        lengths = {self.pulse_victim.size, self.pulse_left.size, self.pulse_right.size}
        if len(lengths) != 1:
            raise ValueError("the three pulses must have the same length")
        if self.pulse_victim.size * self.dt_ps < self.ui_ps:
            raise ValueError("the pulses are shorter than one UI")
        for name in ("delay_ps", "delay_outb_ps"):
            if getattr(self, name).size != CODES:
                raise ValueError(f"{name} must hold {CODES} delays")
        # outb measured from the input's rising edge would put every odd bit a UI late
        if abs(np.median(self.delay_outb_ps - self.delay_ps)) > self.ui_ps / 2:
            raise ValueError("delay_outb_ps must be measured from the input's falling edge")
        if abs(self.skew_ps) > self.ui_ps:
            raise ValueError("skew_ps is limited to one UI either way")
        if self.jitter_clock_ps < 0 or self.jitter_data_ps < 0:
            raise ValueError("jitter must not be negative")

    @classmethod
    def from_measurements(cls, *, dt_ps, pulse_victim, pulse_left, pulse_right, v_zero,
                          delay_table, clock_offset_ps, threshold_v, **options):
        """Parameters from measured arrays; delay_table is a file path or (out, outb)."""
        if isinstance(delay_table, (str, os.PathLike)):
            delay_out, delay_outb = read_delay_table(delay_table)
        else:
            delay_out, delay_outb = delay_table
        return cls(dt_ps=dt_ps, pulse_victim=pulse_victim, pulse_left=pulse_left,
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
    tx = _number("vdd_tx", vdd_tx) / vdd
    rx = _number("vdd_rx", vdd_rx) / vdd
    if vdd <= 0 or tx <= 0 or rx <= 0:
        raise ValueError("supplies must be positive")
    return replace(parameters,
                   pulse_victim=parameters.pulse_victim * tx,
                   pulse_left=parameters.pulse_left * tx,
                   pulse_right=parameters.pulse_right * tx,
                   v_zero=parameters.v_zero * tx,
                   threshold_v=parameters.threshold_v * rx)


class LaneModel:
    """One lane sending PRBS7 (seed all ones) from bit 0, launched at k * UI.

    The slicer input is

        v(t) = v_zero + sum_j b[j] p(t - j UI - jd[j]) + sum_j l[j] pl(t - j UI) + sum_j r[j] pr(t - j UI)

    and bit k is decided as v(s[k]) > threshold + offset at

        s[k] = k UI + clock_offset + delay(code) + skew + jc[k],

    where delay is the out table for even k and the outb table for odd k,
    and jd, jc are the data and clock jitter. neighbours="prbs" sends the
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

        # bits that can reach one sample, with room for jitter either way
        self._span = int(np.ceil(self._grid[-1] / lane.ui_ps)) + 3

        # Jitter comes from fixed tables indexed by bit number, so that a bit
        # gets the same jitter however the stream is cut into calls.
        generator = np.random.default_rng(lane.seed)
        self._clock_jitter = generator.standard_normal(JITTER_TABLE_BITS) * lane.jitter_clock_ps
        self._data_jitter = generator.standard_normal(JITTER_TABLE_BITS) * lane.jitter_data_ps

    def __getstate__(self):
        return {"parameters": self.parameters, "neighbours": self.neighbours}

    def __setstate__(self, state):
        self.parameters = state["parameters"]
        self.neighbours = state["neighbours"]
        self._prepare()

    def _pulse(self, pulse, tau):
        # linear interpolation on the even grid, zero before launch and after the end
        position = tau / self.parameters.dt_ps
        index = np.floor(position).astype(np.int64)
        fraction = position - index
        inside = (index >= 0) & (index < pulse.size - 1)
        index = np.where(inside, index, 0)
        value = pulse[index] + fraction * (pulse[index + 1] - pulse[index])
        return np.where(inside, value, 0.0)

    def _slicer_input_chunk(self, times, jitter):
        lane = self.parameters
        newest = np.floor(times / lane.ui_ps).astype(np.int64) + 1
        bit = newest[:, None] - np.arange(self._span)[None, :]
        tau = times[:, None] - bit * lane.ui_ps
        tau_victim = tau - self._data_jitter[np.mod(bit, JITTER_TABLE_BITS)] if jitter else tau
        v = (prbs.prbs7_at(bit) * self._pulse(lane.pulse_victim, tau_victim)).sum(axis=1)
        if self.neighbours == "prbs":
            v += (prbs.prbs7_at(bit + NEIGHBOUR_SHIFTS[0]) * self._pulse(lane.pulse_left, tau)).sum(axis=1)
            v += (prbs.prbs7_at(bit + NEIGHBOUR_SHIFTS[1]) * self._pulse(lane.pulse_right, tau)).sum(axis=1)
        return lane.v_zero + v

    def _waveform_by_convolution(self, n_points):
        # bits land on the grid, so the waveform is the pulses convolved with
        # impulse trains that start early enough to be in steady state
        lane = self.parameters
        per_ui = int(round(lane.ui_ps / lane.dt_ps))
        history = self._span
        bit = np.arange(-history, n_points // per_ui + 2)
        pairs = [(prbs.prbs7_at(bit), lane.pulse_victim)]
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

    def slicer_input(self, times_ps, jitter=True):
        """Slicer-input voltage at the given times (ps from bit 0's launch)."""
        times = np.asarray(times_ps, dtype=float)
        flat = times.ravel()
        if not np.all(np.isfinite(flat)):
            raise ValueError("times must be finite")
        v = np.empty_like(flat)
        for start in range(0, flat.size, CHUNK):
            v[start:start + CHUNK] = self._slicer_input_chunk(flat[start:start + CHUNK], jitter)
        return v.reshape(times.shape)

    def sample_times(self, code, n_bits, start_bit, jitter=True):
        """Sampling instants (ps) of bits start_bit .. start_bit + n_bits - 1 at a code."""
        lane = self.parameters
        code = _integer("code", code, 0, CODES - 1)
        n_bits = _integer("n_bits", n_bits, minimum=1)
        start_bit = _integer("start_bit", start_bit)
        bit = start_bit + np.arange(n_bits, dtype=np.int64)
        delay = np.where(bit % 2 == 0, lane.delay_ps[code], lane.delay_outb_ps[code])
        times = bit * lane.ui_ps + lane.clock_offset_ps + delay + lane.skew_ps
        if jitter:
            times = times + self._clock_jitter[np.mod(bit, JITTER_TABLE_BITS)]
        return times

    def receive(self, code, n_bits, start_bit):
        """Bits the two slicers decide for TX bits start_bit .. start_bit + n_bits - 1, in wire order."""
        times = self.sample_times(code, n_bits, start_bit)
        decision = self.slicer_input(times) > self.parameters.threshold_v + self.parameters.offset_v
        return decision.astype(np.uint8)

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
        """Start of bit 0's slot at the slicer input, centred on the pulse's main lobe.

        The lobe is the run above half the peak around the peak, so that a
        flat-topped pulse is centred too.
        """
        lane = self.parameters
        pulse = lane.pulse_victim
        peak = int(np.argmax(pulse))
        if pulse[peak] <= 0:
            raise ValueError("the victim pulse has no positive lobe")
        above = pulse >= 0.5 * pulse[peak]
        first = peak
        while first > 0 and above[first - 1]:
            first -= 1
        last = peak
        while last < pulse.size - 1 and above[last + 1]:
            last += 1
        return float(0.5 * (first + last) * lane.dt_ps - lane.ui_ps / 2)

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
        return self.eye(n_bits, jitter=jitter).width_ui

    def bathtub(self, ber=1e-12, n_bits=1270):
        """Timing margin (UI) at a bit error rate, in the dual-Dirac form.

        The deterministic eye edges come from the eye without jitter, and the
        clock and data jitter add in quadrature around each edge. We take
        every transition at the edge (transition density 1), which is the
        conservative end of the form.
        """
        ber = _number("ber", ber)
        if not 0 < ber < 0.5:
            raise ValueError("ber must lie between 0 and 0.5")
        lane = self.parameters
        found = self.eye(n_bits, jitter=False)
        if found.width_ui <= 0:
            return 0.0
        left, right = found.left_ui, found.left_ui + found.width_ui
        sigma = np.hypot(lane.jitter_clock_ps, lane.jitter_data_ps) / lane.ui_ps
        if sigma == 0:
            return found.width_ui

        def log_excess(x):
            tails = np.logaddexp(log_ndtr(-(x - left) / sigma), log_ndtr(-(right - x) / sigma))
            return tails - np.log(ber)

        centre = 0.5 * (left + right)
        if log_excess(centre) >= 0:
            return 0.0
        start = brentq(log_excess, left, centre, xtol=1e-9)
        stop = brentq(log_excess, centre, right, xtol=1e-9)
        return float(stop - start)

import numpy as np
import pytest

from pitar.measure import compare_bits, crossings, edges, energy_per_bit, inside_runs, eye, find_t_first, settling_time, wander
from pitar.prbs import prbs7

UI = 500.0


def nrz(bits, t_first, low=0.2, high=1.0, rise=1.0, dt=1.0, tail=3):
    """Waveform with linear edges of `rise` ps that start at each slot boundary."""
    t = np.arange(0.0, t_first + (len(bits) + tail) * UI, dt)
    slot = np.floor((t - t_first) / UI).astype(int)
    level = np.where((slot >= 0) & (slot < len(bits)), np.asarray(bits)[np.clip(slot, 0, len(bits) - 1)], 0)
    width = max(int(round(rise / dt)), 1)
    ramped = np.convolve(level.astype(float), np.ones(width) / width)[:t.size]
    return t, low + (high - low) * ramped


# eye

def test_rectangular_eye_is_one_ui_and_full_height():
    bits = prbs7(254)
    t, v = nrz(bits, 700.0)
    found = eye(t, v, bits, 700.0, UI, 0.6)
    assert found.height_v == pytest.approx(0.8, abs=1e-9)
    assert found.width_ui == pytest.approx(1.0, abs=0.02)
    assert found.phase_ui == pytest.approx(0.5, abs=0.05)
    assert found.margin_v == pytest.approx(0.4, abs=1e-9)

    # half the swing gives half the height
    t, v = nrz(bits, 700.0, low=0.4, high=0.8)
    assert eye(t, v, bits, 700.0, UI, 0.6).height_v == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("threshold", [0.4, 0.8])
def test_ramp_edges_give_known_width(threshold):
    # a quarter of the swing from either rail: the rising and falling
    # crossings lie half the ramp apart, so the eye is 1 - rise / (2 UI)
    bits = prbs7(254)
    t, v = nrz(bits, 700.0, rise=100.0)
    found = eye(t, v, bits, 700.0, UI, threshold)
    assert found.width_ui == pytest.approx(0.9, abs=0.003)
    assert found.height_v == pytest.approx(0.8, abs=1e-9)
    assert found.left_ui == pytest.approx(0.15, abs=0.003)


def test_ramp_at_mid_swing_is_fully_open():
    bits = prbs7(254)
    t, v = nrz(bits, 700.0, rise=100.0)
    assert eye(t, v, bits, 700.0, UI, 0.6).width_ui == pytest.approx(1.0, abs=0.003)


@pytest.mark.parametrize("shift, phase", [(0.4, 0.2), (-0.4, 1.0)])
def test_eye_across_the_slot_boundary(shift, phase):
    # the flat top of the height runs from the end of the ramp (0.2 UI) to
    # the next slot (1.0 UI), and the best phase is its middle
    bits = prbs7(254)
    t, v = nrz(bits, 700.0, rise=100.0)
    found = eye(t, v, bits, 700.0 + shift * UI, UI, 0.4)
    assert found.width_ui == pytest.approx(0.9, abs=0.003)
    assert found.phase_ui == pytest.approx(phase, abs=0.02)
    assert found.left_ui == pytest.approx(0.15 - shift, abs=0.003)


def test_swapped_bits_close_the_eye():
    bits = prbs7(254)
    t, v = nrz(bits, 700.0)
    found = eye(t, v, 1 - bits, 700.0, UI, 0.6)
    assert found.width_ui == 0.0
    assert found.height_v == pytest.approx(-0.8, abs=1e-9)


@pytest.mark.parametrize("order", [(0.9, 0.95), (0.95, 0.9)])
def test_worst_one_and_zero_are_picked(order):
    bits = prbs7(254)
    t, v = nrz(bits, 700.0)
    ones = np.flatnonzero(bits)
    zeros = np.flatnonzero(bits == 0)
    for index, level in zip((ones[10], ones[80]), order):
        inside = (t >= 700.0 + index * UI) & (t < 700.0 + (index + 1) * UI)
        v[inside] = level
    for index, level in zip((zeros[20], zeros[90]), (0.3, 0.25) if order[0] < order[1] else (0.25, 0.3)):
        inside = (t >= 700.0 + index * UI) & (t < 700.0 + (index + 1) * UI)
        v[inside] = level
    found = eye(t, v, bits, 700.0, UI, 0.6)
    assert found.height_v == pytest.approx(0.9 - 0.3, abs=1e-9)
    assert found.margin_v == pytest.approx(0.3, abs=1e-9)


def test_find_t_first():
    bits = prbs7(127)
    t, v = nrz(bits, 1234.0, rise=60.0)
    found = find_t_first(t, v, bits, UI, 0.0, 2000.0)
    # the eye of a ramp at mid swing centres 30 ps after the slot start
    assert found == pytest.approx(1234.0 + 30.0, abs=10.0)


@pytest.mark.parametrize("call", [
    lambda t, v, b: eye(t, np.where(t > 3000, np.nan, v), b, 700.0, UI, 0.6),
    lambda t, v, b: eye(t, v[:-1], b, 700.0, UI, 0.6),
    lambda t, v, b: eye(t[::-1], v, b, 700.0, UI, 0.6),
    lambda t, v, b: eye(t, v, [], 700.0, UI, 0.6),
    lambda t, v, b: eye(t, v, b * 2, 700.0, UI, 0.6),
    lambda t, v, b: eye(t, v, np.ones_like(b), 700.0, UI, 0.6),
    lambda t, v, b: eye(t, v, b, 700.0, 0.0, 0.6),
    lambda t, v, b: eye(t, v, b, 700.0, UI, np.nan),
    lambda t, v, b: eye(t, v, b, 1e9, UI, 0.6),
    lambda t, v, b: eye(t, v, b, 700.0, UI, 0.6, samples_per_ui=3),
    lambda t, v, b: eye(t, v, b, None, UI, 0.6),
    lambda t, v, b: find_t_first(t, v, b, UI, 0.0, 1e6),
])
def test_eye_bad_input_raises(call):
    bits = prbs7(64)
    t, v = nrz(bits, 700.0)
    with pytest.raises(ValueError):
        call(t, v, bits)


# bit comparison

def test_compare_finds_latency_and_counts_errors():
    sent = prbs7(200)
    received = np.concatenate((np.ones(13, dtype=np.uint8), sent, np.zeros(7, dtype=np.uint8)))
    assert compare_bits(sent, received) == (0, 200, 13)
    received[13 + np.array([5, 77, 150])] ^= 1
    assert compare_bits(sent, received) == (3, 200, 13)
    assert compare_bits(sent, received, max_latency=20) == (3, 200, 13)


def test_compare_unlocked_lane_counts_every_bit():
    sent = prbs7(200)
    assert compare_bits(sent, np.zeros(230, dtype=np.uint8)) == (200, 200, None)
    assert compare_bits(sent, np.ones(230, dtype=np.uint8)) == (200, 200, None)
    assert compare_bits(sent, 1 - sent) == (200, 200, None)
    # just under and just over a quarter of the bits wrong
    for wrong, expected in ((50, (50, 200, 0)), (51, (200, 200, None))):
        received = sent.copy()
        received[:wrong] ^= 1
        assert compare_bits(sent, received, max_latency=0) == expected


@pytest.mark.parametrize("flips, expected", [((5, 1), (1, 127, 127)), ((1, 5), (1, 127, 0))])
def test_compare_picks_the_cleaner_latency(flips, expected):
    sent = prbs7(127)
    copies = []
    for count in flips:
        copy = sent.copy()
        copy[10:10 + 7 * count:7] ^= 1
        copies.append(copy)
    assert compare_bits(sent, np.concatenate(copies)) == expected


def test_compare_tie_goes_to_lower_latency():
    sent = np.tile([0, 1], 20)
    received = np.tile([0, 1], 22)
    assert compare_bits(sent, received) == (0, 40, 0)


def test_compare_latency_outside_window_is_not_found():
    sent = prbs7(100)
    received = np.concatenate((np.zeros(30, dtype=np.uint8), sent))
    assert compare_bits(sent, received, max_latency=30) == (0, 100, 30)
    assert compare_bits(sent, received, max_latency=29)[2] is None


@pytest.mark.parametrize("sent, received, options", [
    (prbs7(100), prbs7(99), {}),
    (prbs7(100), prbs7(120), {"max_latency": 21}),
    (prbs7(100), prbs7(120), {"max_latency": -1}),
    (prbs7(100), np.full(120, 2), {}),
    (prbs7(100), np.full(120, np.nan), {}),
    ([], prbs7(10), {}),
    (prbs7(100), None, {}),
])
def test_compare_bad_input_raises(sent, received, options):
    with pytest.raises(ValueError):
        compare_bits(sent, received, **options)


# energy

def test_energy_of_a_constant_draw():
    # 1 mA from 1.2 V for 10 ns is 12 pJ, over 20 bits 0.6 pJ a bit
    t = np.array([0.0, 1e-9, 2.5e-9, 7e-9, 12e-9])
    current = np.full(t.size, -1e-3)
    assert energy_per_bit(t, {"vdd": current}, 1.2, 1e-9, 11e-9, 20) == pytest.approx(0.6, rel=1e-9)
    assert energy_per_bit(t, {"vdd": current}, 1.2, 1e-9, 11e-9, 40) == pytest.approx(0.3, rel=1e-9)


def test_energy_adds_supplies_at_their_own_voltages():
    t = np.linspace(0.0, 10e-9, 101)
    currents = {"vdd_tx": np.full(t.size, -2e-3), "vdd_clk": -1e-3 * (1 + np.sin(2 * np.pi * t / 1e-9))}
    volts = {"vdd_tx": 1.2, "vdd_clk": 0.6}
    # 2 mA x 1.2 V x 10 ns + 1 mA x 0.6 V x 10 ns = 30 pJ
    assert energy_per_bit(t, currents, volts, 0.0, 10e-9, 10) == pytest.approx(3.0, rel=1e-3)
    swapped = {"vdd_tx": 0.6, "vdd_clk": 1.2}
    assert energy_per_bit(t, currents, swapped, 0.0, 10e-9, 10) == pytest.approx(2.4, rel=1e-3)


def test_energy_with_charge_returned_at_times():
    # delivering on average, with a short stretch of current flowing back
    t = np.array([0.0, 4e-9, 4e-9 + 1e-15, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([-1e-3, -1e-3, 0.5e-3, 0.5e-3, -1e-3, -1e-3])
    expected = 1.2 * (1e-3 * 9e-9 - 0.5e-3 * 1e-9) * 1e12
    assert energy_per_bit(t, {"vdd": current}, 1.2, 0.0, 10e-9, 1) == pytest.approx(expected, rel=1e-4)


def test_energy_reversed_sign_raises():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(t, {"vdd": np.full(t.size, 1e-3)}, 1.2, 0.0, 10e-9, 20)


@pytest.mark.parametrize("currents, volts, window, bits", [
    ({}, 1.2, (0.0, 5e-9), 10),
    ({"vdd": np.full(11, np.nan)}, 1.2, (0.0, 5e-9), 10),
    ({"vdd": np.full(10, -1e-3)}, 1.2, (0.0, 5e-9), 10),
    ({"vdd": np.full(11, -1e-3)}, {"vss": 1.2}, (0.0, 5e-9), 10),
    ({"vdd": np.full(11, -1e-3)}, 1.2, (5e-9, 1e-9), 10),
    ({"vdd": np.full(11, -1e-3)}, 1.2, (0.0, 20e-9), 10),
    ({"vdd": np.full(11, -1e-3)}, 1.2, (0.0, 5e-9), 0),
    ({"vdd": np.full(11, -1e-3)}, np.nan, (0.0, 5e-9), 10),
])
def test_energy_bad_input_raises(currents, volts, window, bits):
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        energy_per_bit(t, currents, volts, window[0], window[1], bits)


# scan edges

def passing_codes(*runs, codes=128):
    passing = np.zeros(codes, dtype=bool)
    for first, last in runs:
        passing[first:last + 1] = True
    return passing


def test_edges_of_one_run():
    assert edges(passing_codes((40, 70))) == (40, 70, 55)
    assert edges(passing_codes((40, 71))) == (40, 71, 55)


def test_runs_touching_the_range_are_not_used():
    assert edges(passing_codes((0, 30), (60, 70))) == (60, 70, 65)
    assert edges(passing_codes((60, 70), (100, 127))) == (60, 70, 65)
    assert edges(passing_codes((0, 127))) is None
    assert edges(passing_codes()) is None


@pytest.mark.parametrize("runs, expected", [
    (((10, 20), (40, 60)), (40, 60, 50)),
    (((10, 30), (40, 50)), (10, 30, 20)),
    (((5, 30), (52, 76)), (5, 30, 17)),
    (((50, 74), (100, 125)), (100, 125, 112)),
])
def test_longest_run_wins_wherever_it_lies(runs, expected):
    assert edges(passing_codes(*runs)) == expected


@pytest.mark.parametrize("runs, expected", [
    (((20, 30), (60, 70)), (60, 70, 65)),
    (((55, 65), (100, 110)), (55, 65, 60)),
    (((2, 29), (52, 79), (102, 126)), (52, 79, 65)),
])
def test_equal_runs_keep_the_one_nearer_the_middle(runs, expected):
    assert edges(passing_codes(*runs)) == expected


def test_equally_near_runs_keep_the_lower():
    # centres 45 and 82, each 18.5 codes from 63.5
    assert edges(passing_codes((40, 50), (77, 87))) == (40, 50, 45)
    assert edges(passing_codes((10, 20), (107, 117))) == (10, 20, 15)
    # one code higher, the upper run is nearer
    assert edges(passing_codes((10, 20), (106, 116))) == (106, 116, 111)


def test_middle_follows_the_range():
    # on 64 codes the middle is 31.5
    assert edges(passing_codes((5, 15), (30, 40), codes=64)) == (30, 40, 35)
    assert edges(passing_codes((20, 30), (40, 50), codes=64)) == (20, 30, 25)


def test_one_failing_code_splits_a_run():
    passing = passing_codes((40, 70))
    passing[50] = False
    assert edges(passing) == (51, 70, 60)


@pytest.mark.parametrize("passing", [[], [1, 2, 0], [np.nan] * 10, "pass", [1, 0]])
def test_edges_bad_input_raises(passing):
    with pytest.raises(ValueError):
        edges(passing)


def _clock(high_of_cycle, period=1e-9, cycles=40, edge=20e-12):
    """A clock with its high time (at mid-swing) given a cycle, and linear edges."""
    times, levels = [0.0], [0.0]
    for k in range(cycles):
        start = (k + 0.25) * period
        stop = start + high_of_cycle(k)
        times += [start - edge / 2, start + edge / 2, stop - edge / 2, stop + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    t = np.linspace(0, cycles * period, cycles * 200 + 1)
    return t, np.interp(t, times, levels)


def test_settling_time_of_a_converging_duty():
    # high time 800 ps falling to 500 ps with a 4-cycle constant: off by more than 1% up to cycle 13
    t, v = _clock(lambda k: 500e-12 + 300e-12 * np.exp(-k / 4))
    expected_cycle = int(np.ceil(4 * np.log(300 / 10)))
    assert settling_time(t, v, 0.5, 0.01) == pytest.approx((expected_cycle + 0.25) * 1e-9, abs=2e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_either_side(sign):
    # a duty that starts high or low must give the same time
    t, v = _clock(lambda k: 500e-12 + sign * 150e-12 * (k < 6))
    assert settling_time(t, v, 0.5, 0.02) == pytest.approx(6.25e-9, abs=2e-12)


def test_settled_clock_settles_at_its_first_edge():
    t, v = _clock(lambda k: 480e-12)
    assert settling_time(t, v, 0.5, 0.01) == pytest.approx(0.25e-9, abs=2e-12)


def test_settling_time_late_move_raises():
    t, v = _clock(lambda k: 500e-12 + 100e-12 * (k >= 37))
    with pytest.raises(ValueError, match="still moving"):
        settling_time(t, v, 0.5, 0.01)


@pytest.mark.parametrize("call", [
    lambda t, v: settling_time(t, v, 0.5, 0.6),
    lambda t, v: settling_time(t, v, 0.5, 0.01, reference_cycles=0),
    lambda t, v: settling_time(t[:30], v[:30], 0.5, 0.01),
    lambda t, v: settling_time(t, np.where(t > 5e-9, np.nan, v), 0.5, 0.01),
    lambda t, v: settling_time(t, v, 2.0, 0.01),
])
def test_settling_time_bad_input_raises(call):
    t, v = _clock(lambda k: 500e-12)
    with pytest.raises(ValueError):
        call(t, v)


def test_settling_time_averages_cycle_to_cycle_noise():
    # +-15 ps of alternating duty noise hides settling per cycle but not over two-cycle averages
    t, v = _clock(lambda k: 500e-12 + 15e-12 * (-1) ** k + 100e-12 * (k < 10))
    with pytest.raises(ValueError, match="still moving"):
        settling_time(t, v, 0.5, 0.01)
    assert settling_time(t, v, 0.5, 0.01, average_cycles=2) == pytest.approx(10.25e-9, abs=2e-12)


# wander

def test_wander_takes_out_period_and_offset():
    index = np.arange(60)
    steady = 3e-9 + index * 1.0002e-9
    assert wander(steady) == pytest.approx((0.0, 0.0), abs=1e-18)
    alternating = steady + np.where(index % 2, 5e-12, -5e-12)
    peak, rms = wander(alternating)
    assert peak == pytest.approx(10e-12, rel=0.02)
    assert rms == pytest.approx(5e-12, rel=0.02)


def test_wander_of_one_late_edge():
    edges_s = np.arange(40) * 1e-9
    edges_s[20] += 8e-12
    peak, rms = wander(edges_s)
    assert peak == pytest.approx(8e-12, rel=0.01)
    assert rms == pytest.approx(8e-12 * np.sqrt(39) / 40, rel=0.01)


@pytest.mark.parametrize("edges_s", [np.arange(10) * 1e-9, np.r_[np.arange(30) * 1e-9, np.nan],
                                     np.r_[np.arange(30), 28.5] * 1e-9, np.ones((20, 2))])
def test_wander_bad_input_raises(edges_s):
    with pytest.raises(ValueError):
        wander(edges_s)


# crossings

def triangle(times_ns, points=60, seed=3):
    """A piecewise-linear wave through (ns, V) vertices, sampled at irregular times that include each vertex."""
    times_ns = np.asarray(times_ns, dtype=float)
    generator = np.random.default_rng(seed)
    between = generator.uniform(times_ns[0], times_ns[-1], points)
    return np.unique(np.concatenate((times_ns, between))) * 1e-9


@pytest.mark.parametrize("level, rising_ns, falling_ns", [
    (0.3, [0.5, 5.25], [4.25, 8.25]),
    (0.9, [1.5, 5.75], [2.75, 6.75]),
])
def test_crossings_of_a_triangle_in_both_directions(level, rising_ns, falling_ns):
    vertices_ns = [0.0, 2.0, 5.0, 6.0, 9.0]
    vertices_v = [0.0, 1.2, 0.0, 1.2, 0.0]
    t = triangle(vertices_ns)
    v = np.interp(t, np.array(vertices_ns) * 1e-9, vertices_v)
    assert crossings(t, v, level, rising=True) == pytest.approx(np.array(rising_ns) * 1e-9, rel=1e-12)
    assert crossings(t, v, level, rising=False) == pytest.approx(np.array(falling_ns) * 1e-9, rel=1e-12)

    # the same wave upside down swaps the directions
    assert crossings(t, 1.2 - v, 1.2 - level, rising=True) == pytest.approx(np.array(falling_ns) * 1e-9, rel=1e-12)
    assert crossings(t, 1.2 - v, 1.2 - level, rising=False) == pytest.approx(np.array(rising_ns) * 1e-9, rel=1e-12)


def test_crossing_on_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert crossings(t, [0.0, 0.5, 1.0, 0.5, 0.0], 0.5, rising=True) == pytest.approx([1.0])
    assert crossings(t, [0.0, 0.5, 1.0, 0.5, 0.0], 0.5, rising=False) == pytest.approx([3.0])
    assert crossings(t, [0.0, 0.2, 0.4, 0.2, 0.0], 0.5).size == 0


@pytest.mark.parametrize("call", [
    lambda t, v: crossings(t, v, np.nan),
    lambda t, v: crossings(t[::-1], v, 0.5),
    lambda t, v: crossings(t[:1], v[:1], 0.5),
    lambda t, v: crossings(np.stack((t, t)), np.stack((v, v)), 0.5),
])
def test_crossings_bad_input_raises(call):
    t, v = _clock(lambda k: 500e-12)
    with pytest.raises(ValueError):
        call(t, v)


# NaN and unequal lengths in every waveform measurement

def spoiled(kind, t, v):
    t = np.array(t, dtype=float)
    v = np.array(v, dtype=float)
    if kind == "NaN in t":
        t[t.size // 2] = np.nan
    elif kind == "NaN in v":
        v[v.size // 2] = np.nan
    elif kind == "t short":
        t = t[:-1]
    elif kind == "v short":
        v = v[:-1]
    return t, v


def _eye_case():
    bits = prbs7(64)
    t, v = nrz(bits, 700.0)
    return t, v, lambda t, v: eye(t, v, bits, 700.0, UI, 0.6)


def _t_first_case():
    bits = prbs7(127)
    t, v = nrz(bits, 1234.0, rise=60.0)
    return t, v, lambda t, v: find_t_first(t, v, bits, UI, 0.0, 2000.0)


def _crossings_case():
    t, v = _clock(lambda k: 500e-12)
    return t, v, lambda t, v: crossings(t, v, 0.5)


def _settling_case():
    t, v = _clock(lambda k: 500e-12)
    return t, v, lambda t, v: settling_time(t, v, 0.5, 0.01)


def _energy_case():
    t = np.linspace(0.0, 10e-9, 11)
    return t, np.full(t.size, -1e-3), lambda t, current: energy_per_bit(t, {"vdd": current}, 1.2, 0.0, 5e-9, 10)


@pytest.mark.parametrize("kind", ["NaN in t", "NaN in v", "t short", "v short"])
@pytest.mark.parametrize("case", [_eye_case, _t_first_case, _crossings_case, _settling_case, _energy_case])
def test_waveform_faults_raise(case, kind):
    t, v, measure = case()
    measure(t, v)
    with pytest.raises(ValueError):
        measure(*spoiled(kind, t, v))


@pytest.mark.parametrize("fault", [np.nan, np.inf])
@pytest.mark.parametrize("place", [0, 20, -1])
def test_wander_of_an_edge_not_finite_raises(fault, place):
    edges_s = np.arange(40) * 1e-9
    wander(edges_s)
    edges_s[place] = fault
    with pytest.raises(ValueError):
        wander(edges_s)


def test_inside_runs_lists_runs_off_both_ends_lowest_first():
    passing = passing_codes((0, 9), (20, 30), (40, 40), (100, 127))
    assert inside_runs(passing) == [(20, 30), (40, 40)]
    assert inside_runs(passing_codes((1, 126))) == [(1, 126)]
    assert inside_runs(passing_codes()) == []
    with pytest.raises(ValueError):
        inside_runs([0, 2, 1, 0])
    with pytest.raises(ValueError):
        inside_runs([1, 0])

import pickle
from dataclasses import replace

import numpy as np
import pytest
from scipy.special import ndtri

from pitar.measure import compare_bits, edges
from pitar.model import (CODES, LaneModel, LaneParameters, at_supplies, pulse_from_waveform, read_delay_table,
                         receive_lanes, split_supply_margins)
from pitar.prbs import prbs7, prbs7_at

UI = 500.0
DT = 1.0
ARRIVAL = 300.0
STEP = 8.0


def trapezoid(amplitude=0.6, rise=DT, arrival=ARRIVAL, length=3000):
    """Response of a linear system with ramp edges: rises from arrival, falls one UI later."""
    tau = np.arange(length) * DT
    return amplitude * (np.clip((tau - arrival) / rise, 0, 1) - np.clip((tau - arrival - UI) / rise, 0, 1))


def parameters(**changes):
    # one pulse for even and odd bits unless a test gives the odd one
    if "pulse_victim_odd" not in changes:
        changes["pulse_victim_odd"] = changes.get("pulse_victim", trapezoid())
    values = dict(
        dt_ps=DT,
        pulse_victim=trapezoid(),
        pulse_left=np.zeros(3000),
        pulse_right=np.zeros(3000),
        v_zero=0.3,
        delay_ps=100.0 + STEP * np.arange(CODES),
        delay_outb_ps=100.0 + STEP * np.arange(CODES),
        clock_offset_ps=0.0,
        threshold_v=0.6,
        jitter_clock_ps=0.0,
        jitter_data_ps=0.0,
    )
    values.update(changes)
    return LaneParameters(**values)


# eye

def test_rectangular_pulse_gives_a_full_eye():
    found = LaneModel(parameters()).eye()
    assert found.width_ui == pytest.approx(1.0, abs=0.01)
    assert found.height_v == pytest.approx(0.6, abs=1e-6)
    assert found.margin_v == pytest.approx(0.3, abs=1e-6)


def test_ramp_edges_give_a_predictable_width():
    # ref a quarter of the swing above the zero level: 1 - rise / (2 UI)
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.45))
    assert model.eye_width_ui() == pytest.approx(0.9, abs=0.005)
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.6))
    assert model.eye_width_ui() == pytest.approx(1.0, abs=0.005)


def test_offset_moves_the_decision_level():
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.45, offset_v=0.15))
    assert model.eye_width_ui() == pytest.approx(1.0, abs=0.005)
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.6, offset_v=-0.15))
    assert model.eye_width_ui() == pytest.approx(0.9, abs=0.005)


@pytest.mark.parametrize("left, right", [(0.05, 0.02), (0.02, 0.05)])
def test_crosstalk_closes_the_eye_by_both_neighbours(left, right):
    model = LaneModel(parameters(pulse_left=trapezoid(amplitude=left), pulse_right=trapezoid(amplitude=right)))
    assert model.eye().height_v == pytest.approx(0.6 - left - right, abs=1e-6)
    quiet = LaneModel(model.parameters, neighbours="quiet")
    assert quiet.eye().height_v == pytest.approx(0.6, abs=1e-6)


def test_sampled_eye_matches_the_waveform_eye():
    # with no jitter the directly sampled eye and the waveform eye must agree
    lane = parameters(pulse_victim=trapezoid(rise=100.0), pulse_left=trapezoid(amplitude=0.04, rise=60.0),
                      threshold_v=0.5)
    model = LaneModel(lane)
    waveform_eye = model.eye(n_bits=300)
    sampled_eye = model.eye(n_bits=300, jitter=True)
    assert sampled_eye.width_ui == pytest.approx(waveform_eye.width_ui, abs=1e-9)
    assert sampled_eye.height_v == pytest.approx(waveform_eye.height_v, abs=1e-9)


def test_jitter_narrows_the_eye():
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), jitter_clock_ps=3.0, jitter_data_ps=3.0))
    clean = model.eye_width_ui()
    jittered = model.eye_width_ui(jitter=True)
    # 4.24 ps rms over some 600 transitions spreads each edge by about 3 sigma
    assert 0.94 < jittered < clean - 0.03


def test_bathtub_follows_the_dual_dirac_form():
    model = LaneModel(parameters(jitter_clock_ps=3.0, jitter_data_ps=3.0))
    sigma = np.hypot(3.0, 3.0) / UI
    expected = 1.0 + 2 * ndtri(1e-12) * sigma
    assert model.bathtub(1e-12) == pytest.approx(expected, abs=0.002)
    assert model.bathtub(1e-12) < model.bathtub(1e-6)
    clean = LaneModel(parameters())
    assert clean.bathtub(1e-12) == pytest.approx(clean.eye_width_ui(), abs=1e-9)


# sampling

def test_delay_table_step_moves_the_sampling_instant():
    delay = 100.0 + STEP * np.arange(CODES) + 0.5 * np.arange(CODES) ** 1.2
    delay_outb = delay + 20.0 + 0.3 * np.arange(CODES)
    model = LaneModel(parameters(delay_ps=delay, delay_outb_ps=delay_outb, jitter_clock_ps=3.0))
    for code in (0, 63, 126):
        step = model.sample_times(code + 1, 10, 4) - model.sample_times(code, 10, 4)
        expected = np.where(np.arange(4, 14) % 2 == 0,
                            delay[code + 1] - delay[code], delay_outb[code + 1] - delay_outb[code])
        assert np.allclose(step, expected)
    assert np.allclose(np.diff(model.sample_times(0, 6, 0, jitter=False)),
                       UI + np.array([1, -1, 1, -1, 1]) * (delay_outb[0] - delay[0]))


def test_middle_of_the_eye_returns_the_prbs_without_latency():
    # code 62 samples 596 ps after launch, the middle of the 350 to 850 ps eye
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0)))
    received = model.receive(62, 400, 0)
    assert np.array_equal(received, prbs7(400))
    assert compare_bits(prbs7(300), received) == (0, 300, 0)


def test_a_later_eye_returns_the_next_bit():
    # one UI of extra clock delay samples the next bit's eye
    model = LaneModel(parameters(clock_offset_ps=UI))
    assert np.array_equal(model.receive(62, 200, 10), prbs7_at(np.arange(11, 211)))


def test_sampling_outside_the_eye_gives_errors():
    # ref at a quarter of the swing: the eye spans 375 to 825 ps from launch
    # (mod 1 UI), so codes 29 to 34 and 91 to 96 sample inside the crossings
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.45))
    errors = model.scan_errors()
    assert np.all(errors[35:91] == 0)
    assert np.all(errors[29:35] > 0)
    assert np.all(errors[91:97] > 0)
    assert edges(errors == 0) == (35, 90, 62)
    sent = prbs7(300)
    assert compare_bits(sent, model.receive(32, 330, 0))[0] > 0


@pytest.mark.parametrize("skew, expected", [(40.0, (30, 85, 57)), (-40.0, (40, 95, 67))])
def test_skew_delays_the_sampling(skew, expected):
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.45, skew_ps=skew))
    assert edges(model.scan_errors() == 0) == expected


@pytest.mark.parametrize("jitter", ["jitter_clock_ps", "jitter_data_ps"])
def test_jitter_makes_edge_codes_fail(jitter):
    # code 35 samples 5 ps inside the eye: clean without jitter, not with 20 ps rms
    base = dict(pulse_victim=trapezoid(rise=100.0), threshold_v=0.45)
    assert LaneModel(parameters(**base)).scan_errors()[35] == 0
    assert LaneModel(parameters(**base, **{jitter: 20.0})).scan_errors()[35] > 0


@pytest.mark.parametrize("offset, level", [(0.35, 0), (-0.35, 1)])
def test_offset_shifts_the_decision(offset, level):
    # the input swings from 0.3 to 0.9 V around ref at 0.6 V
    model = LaneModel(parameters(offset_v=offset))
    assert np.all(model.receive(62, 200, 0) == level)


def test_receive_is_deterministic_however_it_is_cut():
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), jitter_clock_ps=30.0, jitter_data_ps=30.0))
    whole = model.receive(35, 64, 1000)
    pieces = np.concatenate([model.receive(35, 16, 1000 + 16 * i) for i in range(4)])
    assert np.array_equal(whole, pieces)
    assert not np.array_equal(whole, prbs7_at(np.arange(1000, 1064)))
    again = pickle.loads(pickle.dumps(model))
    assert np.array_equal(again.receive(35, 64, 1000), whole)
    other = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), jitter_clock_ps=30.0,
                                 jitter_data_ps=30.0, seed=2))
    assert not np.array_equal(other.receive(35, 400, 1000), model.receive(35, 400, 1000))


# supplies

def test_split_supplies_move_the_eye_against_ref():
    # TX at 1.26 V and RX at 1.14 V: the swing grows 5% and ref drops 5%
    lane = parameters(v_zero=0.0, pulse_victim=trapezoid(amplitude=1.2))
    high_low = LaneModel(at_supplies(lane, 1.26, 1.14, 1.2)).eye()
    assert high_low.height_v == pytest.approx(1.26, abs=1e-6)
    assert high_low.margin_v == pytest.approx(0.57, abs=1e-6)
    low_high = LaneModel(at_supplies(lane, 1.14, 1.26, 1.2)).eye()
    assert low_high.margin_v == pytest.approx(1.14 - 0.63, abs=1e-6)


# parameters in and out

def test_save_and_load(tmp_path):
    lane = parameters(skew_ps=-120.0, seed=7, jitter_clock_ps=2.5)
    path = tmp_path / "lane_parameters"
    lane.save(path)
    loaded = LaneParameters.load(path)
    assert loaded.seed == 7 and loaded.skew_ps == -120.0 and loaded.jitter_clock_ps == 2.5
    assert np.array_equal(loaded.pulse_victim, lane.pulse_victim)
    assert np.array_equal(loaded.delay_outb_ps, lane.delay_outb_ps)
    np.savez(tmp_path / "other.npz", dt_ps=1.0)
    np.save(tmp_path / "array.npy", np.zeros(3))
    (tmp_path / "text.npz").write_text("not an archive\n")
    for name in ("other.npz", "array.npy", "text.npz"):
        with pytest.raises(ValueError):
            LaneParameters.load(tmp_path / name)
    with pytest.raises(FileNotFoundError):
        LaneParameters.load(tmp_path / "missing.npz")


def test_from_measurements_reads_the_delay_table(tmp_path):
    table = tmp_path / "dcdl_delays.txt"
    table.write_text("# code out outb\n" + "".join(f"{code} {100 + 8 * code} {110 + 8 * code}\n"
                                                   for code in reversed(range(CODES))))
    lane = LaneParameters.from_measurements(
        dt_ps=DT, pulse_victim=trapezoid(), pulse_victim_odd=trapezoid(), pulse_left=np.zeros(3000),
        pulse_right=np.zeros(3000),
        v_zero=0.3, delay_table=table, clock_offset_ps=0.0, threshold_v=0.6, skew_ps=10.0)
    assert lane.delay_ps[5] == 140.0 and lane.delay_outb_ps[5] == 150.0 and lane.skew_ps == 10.0


@pytest.mark.parametrize("text", [
    "".join(f"{code} 1 2\n" for code in range(CODES - 1)),
    "".join(f"{code} 1 2\n" for code in range(CODES)) + "5 1 2\n",
    "".join(f"{code} 1 2\n" for code in range(CODES)).replace("7 1 2", "7 1 x"),
    "".join(f"{code} 1 2\n" for code in range(CODES)).replace("7 1 2", "7 1"),
    "".join(f"{code} 1 2\n" for code in range(CODES)).replace("7 1 2", "7 1 nan"),
    "".join(f"{code} 1 2\n" for code in range(CODES)) + "128 1 2\n",
    "",
])
def test_bad_delay_table_raises(tmp_path, text):
    table = tmp_path / "dcdl_delays.txt"
    table.write_text(text)
    with pytest.raises(ValueError):
        read_delay_table(table)


def test_missing_delay_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_delay_table(tmp_path / "dcdl_delays.txt")


def test_pulse_from_waveform():
    t = np.arange(0.0, 5000.0, 2.0)
    v = 0.1 + np.where((t >= 1300.0) & (t < 1800.0), 0.5, 0.0)
    pulse = pulse_from_waveform(t, v, 1000.0, 1.0, 2000.0, 0.1)
    assert pulse.size == 2000
    assert pulse[298] == pytest.approx(0.0) and pulse[300] == pytest.approx(0.5) and pulse[798] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        pulse_from_waveform(t, v, 4000.0, 1.0, 2000.0, 0.1)


@pytest.mark.parametrize("changes", [
    {"pulse_victim": np.full(3000, np.nan)},
    {"pulse_left": np.zeros(2000)},
    {"pulse_victim": []},
    {"delay_ps": np.zeros(127)},
    {"delay_outb_ps": np.full(CODES, np.inf)},
    {"dt_ps": 0.0},
    {"dt_ps": 100.0},
    {"delay_outb_ps": 600.0 + STEP * np.arange(CODES)},
    {"skew_ps": 501.0},
    {"jitter_clock_ps": -1.0},
    {"wander_clock_ps": -1.0},
    {"threshold_v": None},
    {"seed": 1.5},
])
def test_bad_parameters_raise(changes):
    with pytest.raises(ValueError):
        parameters(**changes)


@pytest.mark.parametrize("code, n_bits, start_bit", [(128, 16, 0), (-1, 16, 0), (3, 0, 0), (3, 16, 0.5), (3.5, 16, 0)])
def test_bad_receive_raises(code, n_bits, start_bit):
    with pytest.raises(ValueError):
        LaneModel(parameters()).receive(code, n_bits, start_bit)


def test_bad_model_options_raise():
    with pytest.raises(ValueError):
        LaneModel(parameters(), neighbours="random")
    with pytest.raises(ValueError):
        LaneModel(parameters()).bathtub(0.0)


# any stream sent

def test_receive_stream_of_the_prbs_is_receive():
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), pulse_left=trapezoid(amplitude=0.05),
                                 jitter_clock_ps=20.0, jitter_data_ps=20.0))
    left = lambda bit: prbs7_at(bit + 42)  # noqa: E731
    right = lambda bit: prbs7_at(bit + 85)  # noqa: E731
    assert np.array_equal(model.receive_stream(33, 300, 17, prbs7_at, left, right), model.receive(33, 300, 17))


def test_receive_stream_returns_any_bits_at_the_eye_centre():
    sent = np.random.default_rng(3).integers(0, 2, 600).astype(np.uint8)
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0)))
    received = model.receive_stream(62, 500, 20, lambda bit: np.where(bit >= 0, sent[np.clip(bit, 0, 599)], 0))
    assert np.array_equal(received, sent[20:520])


def test_receive_stream_takes_crosstalk_from_the_neighbour_given():
    # a neighbour held at 1 adds 0.35 V, lifting every zero (0.3 V) over ref (0.6 V)
    sent = prbs7(300)
    model = LaneModel(parameters(pulse_left=trapezoid(amplitude=0.35)))
    victim = lambda bit: prbs7_at(bit)  # noqa: E731
    assert np.array_equal(model.receive_stream(62, 300, 0, victim), sent)
    assert np.all(model.receive_stream(62, 300, 0, victim, left=lambda bit: np.ones(bit.shape, np.uint8)) == 1)
    assert np.array_equal(model.receive_stream(62, 300, 0, victim, right=lambda bit: np.ones(bit.shape, np.uint8)),
                          sent)


def test_receive_stream_asks_only_bits_within_reach():
    model = LaneModel(parameters(skew_ps=UI, jitter_clock_ps=3.0))
    asked = []

    def victim(bit):
        asked.append(int(bit.max()))
        return prbs7_at(bit)

    model.receive_stream(CODES - 1, 64, 1000, victim)
    assert max(asked) < 1000 + 64 + model.reach_bits()
    assert max(asked) >= 1000 + 64 + model.reach_bits() - 3


@pytest.mark.parametrize("stream", [
    lambda bit: np.zeros(bit.size - 1),
    lambda bit: np.full(bit.shape, 2),
    lambda bit: np.full(bit.shape, 0.5),
])
def test_garbled_stream_raises(stream):
    with pytest.raises(ValueError):
        LaneModel(parameters()).receive_stream(62, 16, 0, stream)
    with pytest.raises(ValueError):
        LaneModel(parameters()).receive_stream(62, 16, 0, prbs7_at, left=stream)
    with pytest.raises(ValueError):
        LaneModel(parameters()).receive_stream(62, 16, 0, "not a stream")


# voltage margin at a code

def test_voltage_margin_at_the_eye_centre():
    found = LaneModel(parameters()).voltage_margin(62)
    assert found.height_v == pytest.approx(0.6, abs=1e-9)
    assert found.centre_v == pytest.approx(0.6, abs=1e-9)
    assert found.margin_v == pytest.approx(0.3, abs=1e-9)
    # ref 150 mV below the centre leaves half the height less 150 mV
    assert LaneModel(parameters(threshold_v=0.45)).voltage_margin(62).margin_v == pytest.approx(0.15, abs=1e-9)
    assert LaneModel(parameters(offset_v=0.2)).voltage_margin(62).margin_v == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("late", ["delay_ps", "delay_outb_ps"])
def test_voltage_margin_takes_the_worse_slicer(late):
    # one slicer samples 76 ps into the bit's 100 ps ramp, the other at the eye centre
    tables = {"delay_ps": 100.0 + STEP * np.arange(CODES), "delay_outb_ps": 100.0 + STEP * np.arange(CODES)}
    tables[late] = tables[late] - 220.0
    found = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), **tables)).voltage_margin(62)
    assert found.height_v == pytest.approx(0.6 * (2 * 0.76 - 1), abs=1e-6)
    assert found.margin_v == pytest.approx(0.3 * (2 * 0.76 - 1), abs=1e-6)


def test_voltage_margin_outside_the_eye_is_negative():
    # code 32 samples in the crossing of a 100 ps ramp, with ref at a quarter of the swing
    model = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.45))
    assert model.voltage_margin(32).margin_v < 0


def test_split_supplies_at_a_code():
    # the eye centres on half the TX supply while ref is half the RX supply
    lane = parameters(v_zero=0.0, pulse_victim=trapezoid(amplitude=1.2))
    margins = split_supply_margins(lane, 62, 1.2)
    assert set(margins) == {"tx_high_rx_low", "tx_low_rx_high"}
    high_low, low_high = margins["tx_high_rx_low"], margins["tx_low_rx_high"]
    assert (high_low.height_v, high_low.centre_v, high_low.threshold_v) == pytest.approx((1.26, 0.63, 0.57), abs=1e-9)
    assert high_low.margin_v == pytest.approx(0.63 - 0.06, abs=1e-9)
    assert (low_high.height_v, low_high.centre_v, low_high.threshold_v) == pytest.approx((1.14, 0.57, 0.63), abs=1e-9)
    assert low_high.margin_v == pytest.approx(0.57 - 0.06, abs=1e-9)
    with pytest.raises(ValueError):
        split_supply_margins(lane, 62, 1.2, cases={})
    with pytest.raises(ValueError):
        split_supply_margins(lane, 62, 0.0)


# timing margin at a code

def test_jitter_terms():
    dj, rj = LaneModel(parameters(jitter_clock_ps=3.0, jitter_data_ps=4.0)).jitter_terms()
    assert dj == pytest.approx(0.0, abs=0.002) and rj == pytest.approx(5.0 / UI)
    dj, _ = LaneModel(parameters(pulse_victim=trapezoid(rise=100.0), threshold_v=0.45)).jitter_terms()
    assert dj == pytest.approx(0.1, abs=0.005)


def test_clock_wander_is_deterministic_jitter():
    quiet = LaneModel(parameters(jitter_clock_ps=3.0, jitter_data_ps=3.0))
    wandering = LaneModel(parameters(jitter_clock_ps=3.0, jitter_data_ps=3.0, wander_clock_ps=40.0))
    assert wandering.bathtub(1e-12) == pytest.approx(quiet.bathtub(1e-12) - 40.0 / UI, abs=1e-6)
    assert wandering.code_margin_ui(56) == pytest.approx(quiet.code_margin_ui(56) - 40.0 / UI, abs=1e-6)
    assert wandering.jitter_terms()[0] == pytest.approx(quiet.jitter_terms()[0] + 40.0 / UI, abs=1e-9)
    assert wandering.jitter_terms()[1] == quiet.jitter_terms()[1]

    # each sample moves by at most half the wander beyond its random jitter
    moved = wandering.sample_times(56, 4000, 0) - quiet.sample_times(56, 4000, 0)
    assert np.abs(moved).max() <= 20.0 and np.abs(moved).max() > 19.0
    assert abs(moved.mean()) < 1.0


def test_clock_wander_wider_than_the_eye_closes_it():
    model = LaneModel(parameters(jitter_clock_ps=3.0, jitter_data_ps=3.0, wander_clock_ps=2 * UI))
    assert model.bathtub(1e-12) == 0.0


def test_code_margin_counts_twice_the_centring_error():
    # the eye spans 300 to 800 ps from launch; code 56 samples at 548 ps, 0.004 UI early
    model = LaneModel(parameters(jitter_clock_ps=3.0, jitter_data_ps=3.0))
    whole = model.bathtub(1e-12)
    assert model.code_margin_ui(56) == pytest.approx(whole - 0.008, abs=0.003)
    # code 20 samples at 260 ps, 0.42 UI from the centre of the eye before
    assert model.code_margin_ui(20) == pytest.approx(whole - 0.84, abs=0.003)
    # code 25 samples at 300 ps, on the edge between two eyes
    assert model.code_margin_ui(25) == pytest.approx(whole - 1.0, abs=0.003)


@pytest.mark.parametrize("late", ["delay_ps", "delay_outb_ps"])
def test_code_margin_takes_the_worse_slicer(late):
    tables = {"delay_ps": 100.0 + STEP * np.arange(CODES), "delay_outb_ps": 100.0 + STEP * np.arange(CODES)}
    tables[late] = tables[late] + 40.0
    model = LaneModel(parameters(jitter_clock_ps=3.0, jitter_data_ps=3.0, **tables))
    assert model.code_margin_ui(56) == pytest.approx(model.bathtub(1e-12) - 2 * 0.076, abs=0.003)


def test_receive_lanes_is_receive_stream_of_each_lane():
    sent = np.random.default_rng(5).integers(0, 2, (3, 900)).astype(np.uint8)
    streams = [lambda bit, row=row: np.where(bit >= 0, sent[row][np.clip(bit, 0, 899)], 0) for row in range(3)]
    base = parameters(pulse_victim=trapezoid(rise=100.0), pulse_left=trapezoid(amplitude=0.1, rise=60.0),
                      pulse_right=trapezoid(amplitude=0.07, rise=80.0), jitter_clock_ps=15.0, jitter_data_ps=15.0)
    models = [LaneModel(replace(base, skew_ps=-200.0, seed=3)), LaneModel(replace(base, skew_ps=310.0, seed=4)),
              LaneModel(replace(base, offset_v=0.05, seed=5))]
    lane_streams = [(streams[0], None, streams[1]), (streams[1], streams[0], streams[2]), (streams[2], streams[1], None)]
    together = receive_lanes(models, [30, 77, 100], 256, 300, lane_streams)
    for row, (model, code) in enumerate(zip(models, [30, 77, 100])):
        assert np.array_equal(together[row], model.receive_stream(code, 256, 300, *lane_streams[row]))
    with pytest.raises(ValueError):
        receive_lanes(models + [LaneModel(parameters())], [1, 2, 3, 4], 16, 0, lane_streams + lane_streams[:1])
    with pytest.raises(ValueError):
        receive_lanes(models, [1, 2], 16, 0, lane_streams)


# even and odd bits

def late_odd(late, rise=100.0, amplitude=0.6):
    """Even and odd pulses of a TX whose odd bits start `late` ps after their place and end on time."""
    tau = np.arange(3000) * DT

    def step(start):
        return np.clip((tau - start) / rise, 0, 1)

    even = amplitude * (step(ARRIVAL) - step(ARRIVAL + UI + late))
    odd = amplitude * (step(ARRIVAL + late) - step(ARRIVAL + UI))
    return {"pulse_victim": even, "pulse_victim_odd": odd}


def synthetic(**changes):
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent / "cases" / "synthetic_lane.py"
    spec = importlib.util.spec_from_file_location("synthetic_lane", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.synthetic_parameters(**changes)


def test_each_bit_takes_the_pulse_of_its_parity():
    lane = parameters(**late_odd(40.0), pulse_left=trapezoid(amplitude=0.05, rise=60.0))
    model = LaneModel(lane)
    times = np.array([-700.0, 120.0, 1333.0, 2890.5, 40111.0])
    expected = np.full(times.shape, lane.v_zero)
    for bit in range(-20, 90):
        pulse = lane.pulse_victim if bit % 2 == 0 else lane.pulse_victim_odd
        expected += prbs7_at(bit) * np.interp(times - bit * UI, np.arange(3000) * DT, pulse, left=0, right=0)
        expected += prbs7_at(bit + 42) * np.interp(times - bit * UI, np.arange(3000) * DT, lane.pulse_left,
                                                   left=0, right=0)
    assert np.allclose(model.slicer_input(times, jitter=False), expected, atol=1e-12)
    t, v = model.waveform(20)
    assert np.allclose(v[::37], model.slicer_input(t[::37], jitter=False), atol=1e-9)


@pytest.mark.parametrize("late, even_width, odd_width", [(40.0, 1.0, 0.92), (-40.0, 0.92, 1.0)])
def test_a_late_odd_bit_narrows_the_odd_eye(late, even_width, odd_width):
    # both lobes centre 50 + late / 2 ps after arrival, so the even eye spans -late / 2 to
    # UI + late / 2 from the slot start and the odd eye late / 2 to UI - late / 2
    model = LaneModel(parameters(**late_odd(late)))
    even, odd = model.parity_eyes()
    assert model.latency_ps() == pytest.approx(ARRIVAL + 50.0 + late / 2, abs=0.5)
    assert (even.width_ui, odd.width_ui) == pytest.approx((even_width, odd_width), abs=0.002)
    assert (even.left_ui, odd.left_ui) == pytest.approx((-late / 2 / UI, late / 2 / UI), abs=0.002)
    assert model.eye_width_ui() == pytest.approx(0.92, abs=0.002)


def test_the_synthetic_lane_with_a_late_odd_bit():
    even, odd = LaneModel(synthetic(odd_late_ps=30.0)).parity_eyes()
    assert odd.width_ui < even.width_ui - 0.05
    plain = synthetic()
    assert np.array_equal(plain.pulse_victim, plain.pulse_victim_odd)
    even, odd = LaneModel(plain).parity_eyes()
    assert odd.width_ui == pytest.approx(even.width_ui, abs=1e-9)


def test_equal_pulses_keep_the_single_pulse_model():
    # one pulse for both parities: both parity eyes are the whole eye, and the margin is the
    # whole eye's bathtub less twice the worse slicer's distance from its centre
    model = LaneModel(synthetic())
    whole = model.eye()
    for found in model.parity_eyes():
        assert (found.left_ui, found.right_ui) == pytest.approx((whole.left_ui, whole.right_ui), abs=1e-9)
    start, stop = model._bathtub_edges(1e-12, 1270)
    centre = 0.5 * (start + stop)
    for code in (20, 37, 90):
        worst = np.inf
        for delay in (model.parameters.delay_ps[code], model.parameters.delay_outb_ps[code]):
            phase = (model.parameters.clock_offset_ps + delay - model.latency_ps()) / UI
            phase = centre + np.mod(phase - centre + 0.5, 1.0) - 0.5
            worst = min(worst, phase - start, stop - phase)
        assert model.code_margin_ui(code) == pytest.approx(2 * worst, abs=1e-9)


def test_slicer_centres_and_margin_count_each_slicer_in_its_own_eye():
    # code 65 samples 620 ps after launch, the middle of both eyes (slot start 370 ps); the odd
    # slicer 20 ps later sits 0.04 UI late in the odd eye, 0.42 UI from its right edge
    model = LaneModel(parameters(**late_odd(40.0), clock_offset_odd_ps=20.0))
    centres = model.slicer_centres_ui(65)
    assert (centres["even"], centres["odd"]) == pytest.approx((0.0, 0.04), abs=0.002)
    assert model.code_margin_ui(65) == pytest.approx(0.84, abs=0.003)

    # a UI more of clock path puts out on the odd bits and outb on the even ones
    model = LaneModel(parameters(**late_odd(40.0), clock_offset_ps=UI, clock_offset_odd_ps=UI + 20.0))
    centres = model.slicer_centres_ui(65)
    assert (centres["even"], centres["odd"]) == pytest.approx((0.0, 0.04), abs=0.002)
    assert model.code_margin_ui(65) == pytest.approx(0.92, abs=0.003)


def test_odd_clock_offset_moves_the_odd_samples_alone():
    base = LaneModel(parameters())
    moved = LaneModel(parameters(clock_offset_odd_ps=-30.0))
    step = moved.sample_times(40, 8, 3, jitter=False) - base.sample_times(40, 8, 3, jitter=False)
    assert np.allclose(step, np.where(np.arange(3, 11) % 2 == 1, -30.0, 0.0))
    assert moved.parameters.clock_offset_odd_ps == -30.0 and base.parameters.clock_offset_odd_ps == 0.0


def test_closed_parity_eye_has_no_centre():
    model = LaneModel(parameters(**late_odd(40.0), threshold_v=0.95))
    with pytest.raises(ValueError):
        model.slicer_centres_ui(65)
    assert model.code_margin_ui(65) == 0.0


def test_split_supplies_scale_the_odd_pulse():
    lane = parameters(**late_odd(40.0))
    scaled = at_supplies(lane, 1.26, 1.2, 1.2)
    assert np.allclose(scaled.pulse_victim_odd, lane.pulse_victim_odd * 1.05)


def test_save_and_load_keep_the_odd_pulse(tmp_path):
    lane = parameters(**late_odd(40.0), clock_offset_odd_ps=12.5)
    lane.save(tmp_path / "lane.npz")
    loaded = LaneParameters.load(tmp_path / "lane.npz")
    assert np.array_equal(loaded.pulse_victim_odd, lane.pulse_victim_odd)
    assert loaded.clock_offset_odd_ps == 12.5

    # a file from the single-pulse model is refused by name
    with np.load(tmp_path / "lane.npz") as data:
        old = {name: data[name] for name in data.files if name not in ("pulse_victim_odd", "clock_offset_odd_ps")}
    with open(tmp_path / "old.npz", "wb") as stream:
        np.savez(stream, **old)
    with pytest.raises(ValueError, match="one victim pulse"):
        LaneParameters.load(tmp_path / "old.npz")


def test_missing_odd_pulse_raises():
    values = dict(dt_ps=DT, pulse_victim=trapezoid(), pulse_left=np.zeros(3000), pulse_right=np.zeros(3000),
                  v_zero=0.3, delay_ps=np.zeros(CODES), delay_outb_ps=np.zeros(CODES), clock_offset_ps=0.0,
                  threshold_v=0.6)
    with pytest.raises(TypeError, match="pulse_victim_odd"):
        LaneParameters(**values)


@pytest.mark.parametrize("changes", [
    {"pulse_victim_odd": trapezoid(length=2999)},
    {"pulse_victim_odd": trapezoid(length=3001)},
    {"pulse_victim_odd": np.full(3000, np.nan)},
    {"pulse_victim_odd": None},
    {"clock_offset_odd_ps": 251.0},
    {"clock_offset_odd_ps": -251.0},
])
def test_bad_odd_parameters_raise(changes):
    with pytest.raises(ValueError):
        parameters(**changes)


def test_odd_pulse_without_a_lobe_raises():
    with pytest.raises(ValueError, match="odd"):
        LaneModel(parameters(pulse_victim_odd=-trapezoid())).latency_ps()


def test_receive_lanes_with_late_odd_bits():
    sent = np.random.default_rng(6).integers(0, 2, (2, 700)).astype(np.uint8)
    streams = [(lambda bit, row=row: np.where(bit >= 0, sent[row][np.clip(bit, 0, 699)], 0), None, None)
               for row in range(2)]
    base = parameters(**late_odd(60.0), jitter_clock_ps=15.0, jitter_data_ps=15.0, clock_offset_odd_ps=-25.0)
    models = [LaneModel(replace(base, skew_ps=-120.0, seed=3)), LaneModel(replace(base, seed=4))]
    together = receive_lanes(models, [40, 90], 200, 250, streams)
    for row, (model, code) in enumerate(zip(models, [40, 90])):
        assert np.array_equal(together[row], model.receive_stream(code, 200, 250, *streams[row]))
    other = LaneModel(replace(base, pulse_victim_odd=base.pulse_victim))
    with pytest.raises(ValueError):
        receive_lanes([models[0], other], [40, 40], 16, 0, streams)

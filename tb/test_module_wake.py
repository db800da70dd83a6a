"""pytest entry: the 18-lane wake of the whole module on the model, and its harness parts."""

import importlib.util
from dataclasses import replace

import numpy as np
import pytest

from pitar import measure, wake
from pitar.lane import code_levels
from pitar.model import CODES, LaneModel
from pitar.train import ROOT

SYNTHETIC = ROOT / "tests" / "cases" / "synthetic_lane.py"


def synthetic():
    spec = importlib.util.spec_from_file_location("synthetic_lane", SYNTHETIC)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.synthetic_parameters()


def test_lanes_have_fixed_skews_within_a_ui_and_own_jitter():
    parameters = synthetic()
    lanes = wake.module_lanes(parameters, 1)
    assert len(lanes) == wake.LANES
    skews = np.array([lane.skew_ps for lane in lanes])
    assert np.all(np.abs(skews) <= parameters.ui_ps) and np.ptp(skews) > parameters.ui_ps
    assert len({lane.seed for lane in lanes}) == wake.LANES
    assert [lane.skew_ps for lane in wake.module_lanes(parameters, 1)] == list(skews)
    assert [lane.skew_ps for lane in wake.module_lanes(parameters, 2)] != list(skews)


def test_drift_moves_every_skew_by_whole_codes_and_stays_in_range():
    parameters = synthetic()
    lanes = wake.module_lanes(parameters, 1)
    moved = wake.drifted(lanes, 1)
    step = wake.code_step_ps(parameters)
    assert step == pytest.approx(12.6)
    shifts = np.array([after.skew_ps - before.skew_ps for before, after in zip(lanes, moved)])
    assert np.allclose(np.abs(shifts), wake.DRIFT_CODES * step)
    assert np.any(shifts > 0) and np.any(shifts < 0)
    assert all(abs(lane.skew_ps) <= lane.ui_ps for lane in moved)


def test_sent_bits_are_zero_before_the_first_byte_and_never_read_ahead():
    sent = wake.Sent(capacity=16)
    stream = sent.lane(3)
    assert np.array_equal(stream(np.array([-5, 0, 7])), [0, 0, 0])
    bits = np.zeros((wake.LANES, 8), dtype=np.uint8)
    bits[3] = [1, 0, 1, 1, 0, 0, 0, 1]
    sent.append(10, bits)
    sent.append(12, bits)
    assert np.array_equal(stream(np.arange(79, 89)), [0, 1, 0, 1, 1, 0, 0, 0, 1, 0])
    assert np.array_equal(stream(np.arange(96, 104)), bits[3])
    assert np.array_equal(sent.lane(4)(np.arange(80, 88)), np.zeros(8))
    assert sent.lane(-1) is None and sent.lane(wake.LANES) is None
    with pytest.raises(RuntimeError):
        stream(np.array([104]))
    with pytest.raises(RuntimeError):
        sent.append(12, bits)


def test_register_fields():
    value = (17 << 27) | (1 << 26) | (1 << 25) | (0 << 24) | (90 << 16) | (56 << 8) | 73
    assert wake.lane_status(value) == {"code": 73, "left": 56, "right": 90, "bad": False, "trained": True,
                                       "fallback": True, "logical": 17}
    assert wake.wake_status((32 << 16) | (1 << 9) | (1 << 8) | (3 << 4) | 7) == {
        "state": 7, "cause": 3, "link_up": True, "retraining": True, "refused": False, "clock_count": 32}
    assert wake.wake_status((1 << 10) | 9)["refused"]
    assert wake.pitch_status((1 << 9) | 40) == {"pitch": 40, "pitch_moved": False, "forced": True}
    assert wake.pitch_status((1 << 8) | 39) == {"pitch": 39, "pitch_moved": True, "forced": False}
    assert wake.scan_fields(wake.scan_word(8, 1, 15)) == {"settle": 8, "window": 1, "track": 15}
    assert wake.scan_word(255, 16, 6) == 0x610FF


@pytest.mark.parametrize("code, sel, fine", [
    (0, 0, 0b0000000),
    (1, 0, 0b0000001),
    (7, 0, 0b1111111),
    (8, 1, 0b0000000),
    (45, 5, 0b0011111),
    (83, 10, 0b0000111),
    (127, 15, 0b1111111),
])
def test_pins_decode_by_the_lane_table(code, sel, fine):
    assert wake.pin_code(sel, fine) == code
    levels = code_levels(code)
    assert sum(levels[f"sel{bit}"] << bit for bit in range(4)) == sel
    assert sum(levels[f"fine{bit}"] << bit for bit in range(7)) == fine


def test_every_code_has_its_own_pins():
    assert sorted(wake.PIN_CODES.values()) == list(range(CODES))


@pytest.mark.parametrize("sel, fine", [(3, 0b0000010), (3, 0b1000000), (0, 0b0000101), (16, 0), (-1, 0)])
def test_pins_that_are_no_code_raise(sel, fine):
    with pytest.raises(ValueError):
        wake.pin_code(sel, fine)


def test_flat_pin_vectors_put_lane_i_at_its_own_bits():
    codes = [45, 0, 127, 8]
    sel = sum((code // 8) << (4 * lane) for lane, code in enumerate(codes))
    fine = sum(((1 << (code % 8)) - 1) << (7 * lane) for lane, code in enumerate(codes))
    assert wake.pin_codes(sel, fine, lanes=4) == codes
    assert wake.pin_codes(sel, fine, lanes=4)[::-1] != codes
    with pytest.raises(ValueError):
        wake.pin_codes(sel, fine | (0b0100000 << 7), lanes=4)


def runs_at(skew, step, long_left, short_left=None):
    """A made-up pass map: runs of 35 codes every 40, moved up as the skew falls.

    The run that starts at long_left is 2 codes longer than the others, and the
    one that starts at short_left 1 code longer.
    """
    start = int(round(-skew / step)) % 40
    passing = np.zeros(CODES, dtype=bool)
    for first in range(start - 40, CODES, 40):
        length = 37 if first == long_left else 36 if first == short_left else 35
        passing[max(first, 0):max(min(first + length, CODES), 0)] = True
    return passing


def test_near_zero_search_finds_the_known_skew():
    parameters = synthetic()
    step = wake.code_step_ps(parameters)
    # the runs start at code 3 where -skew / step rounds to 3, nearest 0 at the grid's point 37
    skew = wake.near_zero_skew(parameters, lambda skew, first_bit: runs_at(skew, step, 3))
    assert skew == pytest.approx(-500 + 37 * step)
    assert measure.edges(runs_at(skew, step, 3))[:2] == (3, 39)


@pytest.mark.parametrize("long_left, short_left", [(5, 3), (3, 5)])
def test_near_zero_search_prefers_the_larger_lead_in_either_order(long_left, short_left):
    parameters = synthetic()
    step = wake.code_step_ps(parameters)
    skew = wake.near_zero_skew(parameters, lambda skew, first_bit: runs_at(skew, step, long_left, short_left))
    assert measure.edges(runs_at(skew, step, long_left, short_left))[0] == long_left


def test_near_zero_search_keeps_a_skew_that_holds_in_other_scans():
    parameters = synthetic()
    step = wake.code_step_ps(parameters)

    # the run at code 3 leads by 2 in the first scan alone, so the one at code 5 is kept
    def passing_at(skew, first_bit):
        return runs_at(skew, step, 3 if first_bit == 0 else None, 5)

    skew = wake.near_zero_skew(parameters, passing_at)
    assert measure.edges(passing_at(skew, 0))[0] == 5


def test_near_zero_search_raises_when_no_run_qualifies():
    parameters = synthetic()
    passing = np.zeros(CODES, dtype=bool)
    passing[50:91] = True
    with pytest.raises(RuntimeError):
        wake.near_zero_skew(parameters, lambda skew, first_bit: passing)


def test_model_plan_trains_one_lane_near_code_0_and_drifts_it_onto_code_0():
    parameters = synthetic()
    lanes, moved, placed = wake.module_plan(parameters, 1)
    assert placed
    near = wake.NEAR_ZERO_LANE
    left, right, _ = measure.edges(wake.pass_map(lanes[near]))
    assert left in wake.NEAR_ZERO_LEFT
    assert abs(lanes[near].skew_ps) <= parameters.ui_ps and abs(moved[near].skew_ps) <= parameters.ui_ps
    step = wake.code_step_ps(parameters)
    assert moved[near].skew_ps - lanes[near].skew_ps == pytest.approx(wake.CLIP_DRIFT_CODES * step)
    # the drifted run reaches code 0, so its left edge is gone
    assert wake.pass_map(moved[near])[0]
    others = [lane for lane in range(wake.LANES) if lane != near]
    assert [moved[lane].skew_ps for lane in others] == [wake.drifted(lanes, 1)[lane].skew_ps for lane in others]


def test_model_plan_without_a_near_zero_skew_keeps_every_lane_alike(monkeypatch):
    def nowhere(parameters):
        raise RuntimeError("no skew")

    monkeypatch.setattr(wake, "near_zero_skew", nowhere)
    parameters = synthetic()
    lanes, moved, placed = wake.module_plan(parameters, 1)
    assert not placed
    assert [lane.skew_ps for lane in lanes] == [lane.skew_ps for lane in wake.module_lanes(parameters, 1)]
    assert [lane.skew_ps for lane in moved] == [lane.skew_ps for lane in wake.drifted(lanes, 1)]


def test_drift_toward_zero_moves_runs_down():
    parameters = synthetic()
    lane = replace(parameters, skew_ps=0.0)
    before = measure.edges(wake.pass_map(lane))
    after = measure.edges(wake.pass_map(wake.moved_toward_zero(lane, 3)))
    assert before[0] - after[0] == pytest.approx(3, abs=1)
    run = wake.CleanRun(40, 70, 2)
    assert wake.moved_toward_zero(run, 5) == wake.CleanRun(35, 65, 2)
    assert wake.moved_toward_zero(run, -5) == wake.CleanRun(45, 75, 2)
    runs = wake.CleanRun(3, 36, 5, others=((43, 75, 4), (83, 115, 3)))
    assert wake.moved_toward_zero(runs, 4) == wake.CleanRun(-1, 32, 5, others=((39, 71, 4), (79, 111, 3)))


def test_clean_lane_of_several_runs_passes_each_with_its_own_shift():
    lane = wake.CleanRun(3, 36, 5, others=((43, 75, 4), (83, 115, 3)))
    assert measure.inside_runs(wake.pass_map(lane)) == [(3, 36), (43, 75), (83, 115)]
    assert [lane.shift_at(code) for code in (2, 3, 36, 37, 42, 43, 75, 76, 83, 115, 116)] == \
        [None, 5, 5, None, None, 4, 4, None, 3, 3, None]
    assert wake.code_inside_run(lane, {"code": 59, "left": 43, "right": 75})
    assert not wake.code_inside_run(lane, {"code": 59, "left": 3, "right": 36})

    module = wake.Module(None, [lane] * wake.LANES)
    generator = np.random.default_rng(5)
    sent = generator.integers(0, 2, (wake.LANES, 8 * 80), dtype=np.uint8)
    for index in range(80):
        module.sent.append(index, sent[:, 8 * index:8 * index + 8])
    slot = 5
    for code, shift in ((20, 5), (60, 4), (100, 3)):
        module.cache = [None] * wake.LANES
        expected = np.packbits(sent[1, 8 * slot - shift:8 * slot + 8 - shift], bitorder="little")[0]
        assert module._decide([code] * wake.LANES, [slot] * wake.LANES)[1] == expected, code


def test_clean_lane_passes_its_run_and_delivers_the_bits_late():
    run = wake.CleanRun(10, 20, shift_bits=3)
    passing = wake.pass_map(run)
    assert np.flatnonzero(passing).tolist() == list(range(10, 21))
    assert wake.code_inside_run(run, {"code": 15, "left": 10, "right": 20})
    assert not wake.code_inside_run(run, {"code": 25, "left": 10, "right": 20})

    module = wake.Module(None, [run] * wake.LANES)
    generator = np.random.default_rng(3)
    sent = generator.integers(0, 2, (wake.LANES, 8 * 80), dtype=np.uint8)
    for index in range(80):
        module.sent.append(index, sent[:, 8 * index:8 * index + 8])
    slot = 5
    inside = module._decide([15] * wake.LANES, [slot] * wake.LANES)
    expected = np.packbits(sent[2, 8 * slot - 3:8 * slot + 5], bitorder="little")[0]
    assert inside[2] == expected
    module.cache = [None] * wake.LANES
    outside = [module._decide([30] * wake.LANES, [slot + byte] * wake.LANES)[2] for byte in range(16)]
    clean = [np.packbits(sent[2, 8 * byte - 3:8 * byte + 5], bitorder="little")[0] for byte in range(5, 21)]
    assert outside != clean


def test_word_delays_must_cover_every_lane():
    lanes = [wake.CleanRun(10, 20)] * wake.LANES
    with pytest.raises(ValueError):
        wake.Module(None, lanes, word_delays=[1] * (wake.LANES - 1))
    with pytest.raises(ValueError):
        wake.Module(None, lanes, word_delays=[-1] + [0] * (wake.LANES - 1))


def test_code_inside_run_needs_the_code_and_both_edges():
    parameters = synthetic()
    # the longest run of the scan from bit 0, since a one-code glitch passes in that scan alone
    left, right = max(measure.inside_runs(wake.pass_map(parameters)), key=lambda run: run[1] - run[0])
    centre = (left + right) // 2
    assert wake.code_inside_run(parameters, {"code": centre, "left": left, "right": right})
    assert wake.code_inside_run(parameters, {"code": centre, "left": left + 1, "right": right - 1})
    assert not wake.code_inside_run(parameters, {"code": centre, "left": left + 3, "right": right})
    assert not wake.code_inside_run(parameters, {"code": left - 1, "left": left, "right": right})


def test_results_file_gives_each_case_its_verdict(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite name="bench">'
                       '<testcase name="first" time="1.0"/>'
                       '<testcase name="second" time="2.0"><failure message="assert"/></testcase>'
                       '<testcase name="third" time="3.0"><error message="raised"/></testcase>'
                       '<testcase name="fourth" time="4.0"><system-out>text</system-out></testcase>'
                       '</testsuite></testsuites>')
    assert wake.read_results(results) == {"first": True, "second": False, "third": False, "fourth": True}


@pytest.mark.parametrize("text", ['<testsuites><testsuite><testcase name="first">',
                                  '<testsuites><testcase/></testsuites>'])
def test_a_garbled_results_file_raises(tmp_path, text):
    results = tmp_path / "results.xml"
    results.write_text(text)
    with pytest.raises(RuntimeError):
        wake.read_results(results)


def test_a_missing_results_file_raises(tmp_path):
    with pytest.raises(OSError):
        wake.read_results(tmp_path / "results.xml")


def test_a_missing_source_stops_either_simulator(tmp_path):
    sources = wake.SOURCES + [tmp_path / "missing.sv"]
    with pytest.raises(FileNotFoundError):
        wake.build_verilator(sources, wake.TOPLEVEL, tmp_path / "verilator")
    with pytest.raises(FileNotFoundError):
        wake.run_cocotb("pitar.wake", "module_wake", wake.TOPLEVEL, sources, tmp_path / "icarus", {})


def test_wake_figures_rejects_other_parameters(tmp_path):
    with pytest.raises(TypeError):
        wake.wake_figures(LaneModel(synthetic()), 1, tmp_path)


def test_wake_of_the_module(tmp_path):
    figures = wake.wake_figures(synthetic(), 1, tmp_path)
    assert set(figures) == {"wake_time_us", "retrain_time_us", "margin_ui", "retrain_fallbacks",
                            "retrain_pitch_moves", "near_zero_left_edge"}
    # a full scan of 128 codes of 24 words alone takes 24.6 us
    assert figures["wake_time_us"] > 24.6
    assert 0 < figures["retrain_time_us"] < 24.6
    assert 0 < figures["margin_ui"] < LaneModel(synthetic()).bathtub(1e-12) + 1e-9

    # The model's scan puts lane 4 on codes 2 to 37, but the RTL's sees that run and the one
    # from code 42 equal in length, and the tie rule keeps the one nearer code 63.5. So no
    # window is clipped: no lane moves one pitch and none scans in full.
    assert figures["near_zero_left_edge"] == 42
    assert figures["retrain_pitch_moves"] == 0 and figures["retrain_fallbacks"] == 0


def test_code_inside_run_takes_the_span_of_an_edge_over_scans(monkeypatch):
    # left edge 78 or 79 by the scan's first bit, right edge 125; code 90 fails in the scan from bit 4000
    lefts = dict(zip(wake.CHECK_SCAN_BITS, (78, 79, 79, 78, 79)))

    def scans(lane, first_bit=0):
        passing = np.zeros(wake.CODES, dtype=bool)
        passing[lefts[first_bit]:126] = True
        if lane == "flicker" and first_bit == 4000:
            passing[90] = False
        return passing

    monkeypatch.setattr(wake, "pass_map", scans)
    assert wake.code_inside_run("steady", {"code": 102, "left": 80, "right": 125})
    assert wake.code_inside_run("steady", {"code": 102, "left": 77, "right": 126})
    assert not wake.code_inside_run("steady", {"code": 102, "left": 81, "right": 125})
    assert not wake.code_inside_run("steady", {"code": 102, "left": 76, "right": 125})
    assert not wake.code_inside_run("steady", {"code": 102, "left": 79, "right": 123})
    assert not wake.code_inside_run("flicker", {"code": 90, "left": 79, "right": 125})

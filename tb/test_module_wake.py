"""pytest entry: the 18-lane wake of the whole module on the model, and its harness parts."""

import importlib.util

import numpy as np
import pytest

from pitar import wake
from pitar.model import LaneModel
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
        "state": 7, "cause": 3, "link_up": True, "retraining": True, "clock_count": 32}


def test_code_inside_run_needs_the_code_and_both_edges():
    parameters = synthetic()
    passing = wake.pass_map(parameters)
    left = int(np.argmax(passing[1:] & ~passing[:-1])) + 1
    right = left
    while passing[right + 1]:
        right += 1
    centre = (left + right) // 2
    assert wake.code_inside_run(parameters, {"code": centre, "left": left, "right": right})
    assert wake.code_inside_run(parameters, {"code": centre, "left": left + 1, "right": right - 1})
    assert not wake.code_inside_run(parameters, {"code": centre, "left": left + 3, "right": right})
    assert not wake.code_inside_run(parameters, {"code": left - 1, "left": left, "right": right})


def test_wake_figures_rejects_other_parameters(tmp_path):
    with pytest.raises(TypeError):
        wake.wake_figures(LaneModel(synthetic()), 1, tmp_path)


def test_wake_of_the_module(tmp_path):
    figures = wake.wake_figures(synthetic(), 1, tmp_path)
    assert set(figures) == {"wake_time_us", "retrain_time_us", "margin_ui", "retrain_fallbacks"}
    # a full scan of 128 codes of 24 words alone takes 24.6 us
    assert figures["wake_time_us"] > 24.6
    assert 0 < figures["retrain_time_us"]
    assert 0 < figures["margin_ui"] < LaneModel(synthetic()).bathtub(1e-12) + 1e-9

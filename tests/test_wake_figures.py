import pytest

from pitar import wake


def bench_result(fallbacks=(False,) * 3):
    return {
        "cold_words": 3800,
        "retrain_words": 1138,
        "cold_lanes": [{"fallback": True}, {"fallback": False}, {"fallback": False}],
        "retrain_lanes": [{"fallback": fallback} for fallback in fallbacks],
    }


@pytest.mark.parametrize("cold, retrain, worst", [
    ([0.72, 0.41, 0.90], [0.66, 0.81, 0.70], 0.41),
    ([0.90, 0.72, 0.41], [0.70, 0.81, 0.66], 0.41),
    ([0.72, 0.90, 0.75], [0.81, 0.35, 0.66], 0.35),
    ([0.75, 0.90, 0.72], [0.66, 0.81, 0.35], 0.35),
    ([0.20, -0.05, 0.30], [0.10, 0.25, 0.15], -0.05),
    ([0.10, 0.25, 0.15], [0.30, 0.20, -0.05], -0.05),
])
def test_margin_is_the_worst_lane_of_both_wakes(cold, retrain, worst):
    for margins in ({"cold_lanes": cold, "retrain_lanes": retrain}, {"retrain_lanes": retrain, "cold_lanes": cold}):
        assert wake.wake_summary(bench_result(), margins)["margin_ui"] == pytest.approx(worst, abs=1e-12)


def test_times_in_words_of_8_ns():
    figures = wake.wake_summary(bench_result(), {"cold_lanes": [0.7], "retrain_lanes": [0.6]})
    assert figures["wake_time_us"] == pytest.approx(30.4)
    assert figures["retrain_time_us"] == pytest.approx(9.104)


@pytest.mark.parametrize("fallbacks, count", [
    ((False, False, False), 0),
    ((True, False, True), 2),
    ((False, True, False), 1),
])
def test_fallbacks_count_the_retrain_lanes_alone(fallbacks, count):
    figures = wake.wake_summary(bench_result(fallbacks), {"cold_lanes": [0.7], "retrain_lanes": [0.6]})
    assert figures["retrain_fallbacks"] == count

import pytest

from pitar import wake


def bench_result(fallbacks=(False,) * 3, pitch_moves=(False,) * 3):
    # the cold wake's fallbacks and pitch moves must not count, and each lane has its own left edge
    cold = [{"fallback": True, "pitch_moved": True, "left": 20 + lane} for lane in range(wake.LANES)]
    cold[wake.NEAR_ZERO_LANE]["left"] = 3
    return {
        "cold_words": 3800,
        "retrain_words": 1138,
        "cold_lanes": cold,
        "retrain_lanes": [{"fallback": fallback, "pitch_moved": moved}
                          for fallback, moved in zip(fallbacks, pitch_moves)],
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


def test_figure_names():
    figures = wake.wake_summary(bench_result(), {"cold_lanes": [0.7], "retrain_lanes": [0.6]})
    assert set(figures) == {"wake_time_us", "retrain_time_us", "margin_ui", "retrain_fallbacks",
                            "retrain_pitch_moves", "near_zero_left_edge"}


@pytest.mark.parametrize("placed, left", [(True, 3), (False, -1)])
def test_near_zero_left_edge_is_the_lanes_own_or_minus_one_when_not_placed(placed, left):
    figures = wake.wake_summary(bench_result(), {"cold_lanes": [0.7], "retrain_lanes": [0.6]}, placed)
    assert figures["near_zero_left_edge"] == left


def test_near_zero_left_edge_follows_the_lane_not_its_neighbours():
    result = bench_result()
    result["cold_lanes"][wake.NEAR_ZERO_LANE]["left"] = 42
    result["cold_lanes"][wake.NEAR_ZERO_LANE - 1]["left"] = 5
    result["cold_lanes"][wake.NEAR_ZERO_LANE + 1]["left"] = 6
    assert wake.wake_summary(result, {"cold_lanes": [0.7], "retrain_lanes": [0.6]})["near_zero_left_edge"] == 42


def test_a_cold_wake_without_the_near_zero_lane_stops_the_summary():
    result = bench_result()
    del result["cold_lanes"][wake.NEAR_ZERO_LANE:]
    with pytest.raises(IndexError):
        wake.wake_summary(result, {"cold_lanes": [0.7], "retrain_lanes": [0.6]})


@pytest.mark.parametrize("fallbacks, pitch_moves, fallback_count, move_count", [
    ((False, False, False), (False, False, False), 0, 0),
    ((True, False, True), (False, True, False), 2, 1),
    ((False, True, False), (True, False, True), 1, 2),
    ((False, False, False), (True, True, True), 0, 3),
])
def test_fallbacks_and_pitch_moves_count_the_retrain_lanes_alone(fallbacks, pitch_moves, fallback_count,
                                                                  move_count):
    figures = wake.wake_summary(bench_result(fallbacks, pitch_moves), {"cold_lanes": [0.7], "retrain_lanes": [0.6]})
    assert figures["retrain_fallbacks"] == fallback_count
    assert figures["retrain_pitch_moves"] == move_count


def test_a_lane_without_its_pitch_field_stops_the_summary():
    result = bench_result()
    del result["retrain_lanes"][1]["pitch_moved"]
    with pytest.raises(KeyError):
        wake.wake_summary(result, {"cold_lanes": [0.7], "retrain_lanes": [0.6]})

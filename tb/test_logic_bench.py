"""pytest entry: the logic bench stops on a missing input, and its case list and limits."""

import subprocess
import sys

import pytest

from pitar.train import ROOT


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "pitar.logic_bench", *arguments], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def test_missing_parameters_stop_the_bench(tmp_path):
    done = run("--parameters", str(tmp_path / "missing.npz"), "--out-dir", str(tmp_path))
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_every_listed_case_is_a_test_of_the_bench():
    from pitar import logic_bench

    cases = logic_bench.MODULE_CASES + logic_bench.FIFO_CASES
    assert len(set(cases)) == len(cases)
    for case in cases:
        assert hasattr(logic_bench, case), case
    for case in ("clock_lost_mid_scan", "lane_skew_one_to_three_words", "override_in_data_through_retrain",
                 "smallest_legal_registers", "largest_legal_registers", "retrain_clipped_window_tracks_one_pitch",
                 "retrain_clipped_window_on_explicit_runs", "refused_scan_write_keeps_registers"):
        assert case in cases
    assert logic_bench.PARALLEL_RUNS <= 6


def test_every_listed_miss_is_a_case_with_a_reason():
    from pitar import logic_bench

    cases = logic_bench.MODULE_CASES + logic_bench.FIFO_CASES
    assert "retrain_clipped_window_tracks_one_pitch" in logic_bench.LISTED_MISSES
    for case, reason in logic_bench.LISTED_MISSES.items():
        assert case in cases, case
        assert len(reason.split()) >= 8, case
    assert "retrain_clipped_window_on_explicit_runs" not in logic_bench.LISTED_MISSES


LISTED = {"known_bad": "The premise does not hold on this lane.", "fixed_now": "It failed once."}


def test_verdicts_count_listed_misses_apart_from_failures():
    from pitar import logic_bench

    results = [("good", True), ("known_bad", False), ("broken", False), ("fixed_now", True), ("stopped", None)]
    lines, failures, misses = logic_bench.verdicts(results, LISTED)
    assert lines == [
        "good: pass",
        "known_bad: FAIL (listed miss: The premise does not hold on this lane.)",
        "broken: FAIL",
        "fixed_now: pass, but it is a listed miss: take it off the list",
        "stopped: FAIL, no result",
    ]
    # the unlisted failure, the listed pass and the missing result
    assert (failures, misses) == (3, 1)


@pytest.mark.parametrize("results, failures, misses", [
    ([("known_bad", False), ("fixed_now", False)], 0, 2),
    ([("known_bad", True), ("fixed_now", False)], 1, 1),
    ([("known_bad", False), ("fixed_now", True)], 1, 1),
    ([("known_bad", None), ("fixed_now", False)], 1, 1),
    ([("fixed_now", False), ("known_bad", None)], 1, 1),
    ([("known_bad", True), ("fixed_now", True)], 2, 0),
])
def test_each_listed_case_is_judged_on_its_own_result(results, failures, misses):
    from pitar import logic_bench

    assert logic_bench.verdicts(results, LISTED)[1:] == (failures, misses)


def test_a_listed_case_without_a_result_is_a_failure_not_a_miss():
    from pitar import logic_bench

    lines, failures, misses = logic_bench.verdicts([("known_bad", None), ("fixed_now", False)], LISTED)
    assert lines[0] == "known_bad: FAIL, no result"
    assert (failures, misses) == (1, 1)


def test_a_listed_name_that_is_no_case_is_a_failure():
    from pitar import logic_bench

    lines, failures, misses = logic_bench.verdicts([("known_bad", False)], LISTED)
    assert lines[-1] == "fixed_now: listed as a miss but no case of the bench"
    assert (failures, misses) == (1, 1)
    assert logic_bench.verdicts([("good", True)], {})[1:] == (0, 0)


def test_an_unknown_simulator_stops_the_bench(tmp_path):
    from pitar import logic_bench

    with pytest.raises(ValueError):
        logic_bench.run_bench(logic_bench.synthetic_parameters(), tmp_path, 1, "questa")


def test_explicit_runs_make_the_clipped_window_case_by_hand():
    from pitar import logic_bench, measure, wake

    runs = logic_bench.EXPLICIT_RUNS
    lane = wake.CleanRun(*runs[0], others=runs[1:])
    passing = wake.pass_map(lane)
    inside = measure.inside_runs(passing)
    # the kept run starts within 6 codes of code 0 and is the longest of those inside the range
    lengths = [last - first for first, last in inside]
    assert inside[0][0] in range(1, 7) and lengths[0] > max(lengths[1:])
    assert measure.edges(passing)[:2] == runs[0][:2]
    assert runs[1][0] - runs[0][0] == logic_bench.EXPLICIT_PITCH
    moved = wake.pass_map(wake.moved_toward_zero(lane, logic_bench.EXPLICIT_DRIFT_CODES))
    assert moved[0]
    # the next eye's edges lie inside the windows one pitch over, track 6 either side of the old edges
    track = logic_bench.DEFAULT_SCAN[2]
    left, right = (edge + logic_bench.EXPLICIT_PITCH for edge in runs[0][:2])
    new_left, new_right = (edge - logic_bench.EXPLICIT_DRIFT_CODES for edge in runs[1][:2])
    assert left - track < new_left <= left + track and right - track <= new_right < right + track
    assert moved[new_left] and not moved[new_left - 1] and moved[new_right] and not moved[new_right + 1]


def test_wake_limits_follow_the_scan_register():
    from pitar import logic_bench

    overhead = logic_bench.WAKE_OVERHEAD_WORDS
    # (128 + 2 x (2 x track + 1)) x (settle + window): 190 codes of 510 words at the largest set
    assert logic_bench.wake_limit_words(255, 255, 15) == 96900 + overhead
    assert logic_bench.wake_limit_words(8, 1, 1) == 134 * 9 + overhead
    assert logic_bench.wake_limit_words(8, 16, 6) == 154 * 24 + overhead

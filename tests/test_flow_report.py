import shutil
from pathlib import Path

import pytest

from pitar.flow_report import (FlowReportError, combine, main, read_block, read_elapsed, read_route_violations,
                               read_slack)

CASES = Path(__file__).parent / "cases" / "flow"


def block_folder(root, block, slack="slack.txt", route="5_2_route.log", drc=None):
    """A block's run folder as the flow script leaves it, from the small files in tests/cases/flow."""
    folder = root / block
    logs = folder / "logs" / "ihp-sg13g2" / block / "base"
    reports = folder / "reports" / "ihp-sg13g2" / block / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / slack, folder / "slack.txt")
    shutil.copy(CASES / "2_1_floorplan.log", logs)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "6_report.json", logs)
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    return folder


def test_slack_file_known_answers():
    slack = read_slack(CASES / "slack.txt")
    assert slack["setup_slow"] == 0.4215
    assert slack["hold_slow"] == 0.1302
    assert slack["setup_fast"] == 1.8830
    assert slack["hold_fast"] == 0.0417
    assert (slack["derate_late"], slack["derate_early"]) == (5.0, 4.98)
    assert slack["antenna_nets"] == 1
    assert slack["paths"]["setup_slow"] == ["scan.code[3]$_DFF_PN0_/Q", "code_reg[3]$_DFF_PN0_/D", "9"]


def test_negative_slack_keeps_its_sign():
    slack = read_slack(CASES / "slack_missed.txt")
    assert slack["setup_slow"] == -0.25
    assert slack["hold_fast"] == -0.03


def test_garbled_slack_line_raises():
    with pytest.raises(FlowReportError, match="slack_garbled.txt:4"):
        read_slack(CASES / "slack_garbled.txt")


def test_slack_file_without_a_corner_raises(tmp_path):
    short = tmp_path / "slack.txt"
    short.write_text("".join(line for line in (CASES / "slack.txt").read_text().splitlines(True)
                             if not line.startswith("hold_slack fast")))
    with pytest.raises(FlowReportError, match="hold_fast"):
        read_slack(short)


def test_missing_and_empty_slack_files_raise(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        read_slack(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(FlowReportError, match="empty"):
        read_slack(tmp_path / "empty.txt")


def test_elapsed_times_add_up_with_hours(tmp_path):
    for name in ("2_1_floorplan.log", "5_2_route.log"):
        shutil.copy(CASES / name, tmp_path)
    wall, cpu = read_elapsed(tmp_path)
    assert wall == pytest.approx(1.5 + 3723.5)
    assert cpu == pytest.approx(1.3 + 3723.5)


def test_step_log_without_its_time_raises(tmp_path):
    shutil.copy(CASES / "2_1_floorplan.log", tmp_path)
    (tmp_path / "3_3_place_gp.log").write_text("[INFO GPL-0002] DBU: 1000\n")
    with pytest.raises(FlowReportError, match="3_3_place_gp.log"):
        read_elapsed(tmp_path)


def test_route_violations_are_the_last_iteration_and_match_the_report(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    assert read_route_violations(CASES / "5_2_route.log", tmp_path / "empty.rpt") == 0
    assert read_route_violations(CASES / "5_2_route_left_two.log", CASES / "5_route_drc_two.rpt") == 2


def test_route_count_that_disagrees_with_the_report_raises(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(FlowReportError, match="lists 0"):
        read_route_violations(CASES / "5_2_route_left_two.log", tmp_path / "empty.rpt")
    with pytest.raises(FlowReportError, match="missing"):
        read_route_violations(CASES / "5_2_route.log", tmp_path / "absent.rpt")


def test_block_figures(tmp_path):
    figures, paths = read_block(block_folder(tmp_path, "tx_slice"), "tx_slice")
    assert figures["setup_slack_slow_ns"] == 0.4215
    assert figures["hold_slack_fast_ns"] == 0.0417
    assert figures["derate_percent"] == 4.98
    assert figures["drc_violations"] == 0
    assert figures["antenna_violations"] == 1
    assert (figures["cells"], figures["area_um2"]) == (342, 6646.15)
    assert figures["flow_minutes"] == pytest.approx(3725.0 / 60)
    assert paths["hold_fast"][1] == "byte_out[5]"


def test_garbled_metrics_raise(tmp_path):
    folder = block_folder(tmp_path, "tx_slice")
    (folder / "logs" / "ihp-sg13g2" / "tx_slice" / "base" / "6_report.json").write_text('{"finish__design__instance__count": 3}')
    with pytest.raises(FlowReportError, match="instance__count__stdcell"):
        read_block(folder, "tx_slice")


def test_worst_over_blocks_in_either_order(tmp_path):
    good, _ = read_block(block_folder(tmp_path, "rx_slice"), "rx_slice")
    missed, _ = read_block(block_folder(tmp_path, "rx_common", "slack_missed.txt", "5_2_route_left_two.log",
                                        "5_route_drc_two.rpt"), "rx_common")
    for order in ({"rx_slice": good, "rx_common": missed}, {"rx_common": missed, "rx_slice": good}):
        combined = combine(order)
        assert combined["setup_slack_slow_ns"] == -0.25
        assert combined["hold_slack_slow_ns"] == 0.09
        assert combined["setup_slack_fast_ns"] == 0.9
        assert combined["hold_slack_fast_ns"] == -0.03
        assert combined["derate_percent"] == 4.98
        assert combined["drc_violations"] == 2
        assert combined["antenna_violations"] == 1


def test_main_prints_block_and_combined_figures(tmp_path, capsys):
    for block in ("rx_slice", "tx_slice"):
        block_folder(tmp_path, block)
    assert main([str(tmp_path), "rx_slice", "tx_slice"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "rx_slice_setup_slack_slow_ns = 0.4215" in lines
    assert "tx_slice_cells = 342" in lines
    assert "hold_slack_fast_ns = 0.0417" in lines
    assert "antenna_violations = 2" in lines


def test_main_names_the_missed_path(tmp_path, capsys):
    block_folder(tmp_path, "rx_common", "slack_missed.txt")
    assert main([str(tmp_path), "rx_common"]) == 0
    out = capsys.readouterr().out
    assert "rx_common misses setup at the slow corner: aligner.best[2]$_DFF_PN0_/Q to aligner.shift[4]$_DFF_PN0_/D through 14 cells" in out
    assert "misses hold at the slow corner" not in out


def test_block_that_failed_gives_no_figures_and_fails(tmp_path, capsys):
    block_folder(tmp_path, "rx_slice")
    block_folder(tmp_path, "tx_slice", "slack_garbled.txt")
    assert main([str(tmp_path), "rx_slice", "tx_slice"]) == 1
    captured = capsys.readouterr()
    assert "tx_slice_" not in captured.out
    assert not any(line.startswith("setup_slack_slow_ns") for line in captured.out.splitlines())
    assert "tx_slice" in captured.err


def test_block_never_run_fails(tmp_path, capsys):
    block_folder(tmp_path, "rx_slice")
    assert main([str(tmp_path), "rx_slice", "tx_common"]) == 1
    assert "missing file" in capsys.readouterr().err

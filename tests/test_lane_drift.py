import math

import pytest

from pitar import lane_drift
from pitar.lane_drift import DriftError


def rows():
    return [
        {"case": "ss_reference", "corner": "ss", "clock_mv": 0.0, "temp_c": 125.0, "code": 59,
         "even_centre_ui": -0.019, "odd_centre_ui": 0.05, "errors": 0, "bits": 136, "eye_width_ui": 0.828,
         "cpu_s": 1200.5},
        {"case": "ss_clock_up60", "corner": "ss", "clock_mv": 60.0, "temp_c": 125.0, "code": 59,
         "even_centre_ui": -0.46, "odd_centre_ui": -0.41, "errors": 3, "bits": 136, "eye_width_ui": 0.81,
         "cpu_s": 1250.0},
        {"case": "tt_clock_down60", "corner": "tt", "clock_mv": -60.0, "temp_c": 25.0, "code": 82, "cpu_s": 30.0},
    ]


def test_table_reads_back(tmp_path):
    path = tmp_path / "lane_drift.txt"
    lane_drift.write_table(rows(), path)
    read = lane_drift.read_table(path)
    assert [row["case"] for row in read] == ["ss_reference", "ss_clock_up60", "tt_clock_down60"]
    assert read[1]["clock_mv"] == 60.0 and read[2]["clock_mv"] == -60.0
    assert read[0]["even_centre_ui"] == pytest.approx(-0.019) and read[0]["odd_centre_ui"] == pytest.approx(0.05)
    assert read[1]["errors"] == 3 and read[1]["bits"] == 136 and read[1]["code"] == 59
    # a failed run keeps its case and leaves its figures out
    assert read[2]["errors"] is None and read[2]["even_centre_ui"] is None and read[2]["code"] == 82


def test_figure_lines_name_each_case_and_slicer():
    lines = lane_drift.figure_lines(rows())
    assert "ss_reference_even_centre_ui = -0.019" in lines
    assert "ss_reference_odd_centre_ui = 0.05" in lines
    assert "ss_clock_up60_errors = 3" in lines
    assert "tt_clock_down60_code = 82" in lines
    assert not any(line.startswith("tt_clock_down60_errors") for line in lines)
    closed = dict(rows()[0], even_centre_ui=math.nan)
    assert not any("even_centre" in line for line in lane_drift.figure_lines([closed]))


@pytest.mark.parametrize("text", [
    "",
    "case corner clock_mv\nss_reference ss 0\n",
    " ".join(lane_drift.COLUMNS) + "\n",
    " ".join(lane_drift.COLUMNS) + "\nss_reference ss 0 125 59 -0.02 0.05 0 136\n",
    " ".join(lane_drift.COLUMNS) + "\nss_reference ss 0 125 59 -0.02 0.05 zero 136 0.8 10\n",
    " ".join(lane_drift.COLUMNS) + "\nss_reference ss 0 125 59.5 -0.02 0.05 0 136 0.8 10\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "lane_drift.txt"
    path.write_text(text)
    with pytest.raises(DriftError):
        lane_drift.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(DriftError):
        lane_drift.read_table(tmp_path / "none.txt")


def test_drift_limit_known_answer():
    # half of 0.629 UI at ss over 6.10 ps/mV: 157.25 ps, 25.8 mV
    assert lane_drift.drift_limit_mv(0.629, 6.10) == pytest.approx(25.779, abs=1e-3)
    assert lane_drift.drift_limit_mv(0.697, 4.04) == pytest.approx(43.131, abs=1e-3)
    with pytest.raises(DriftError):
        lane_drift.drift_limit_mv(0.0, 4.04)
    with pytest.raises(DriftError):
        lane_drift.drift_limit_mv(0.6, -1.0)


def test_corner_setting_reads_header(tmp_path):
    folder = tmp_path / "ss"
    folder.mkdir()
    (folder / "header.spice").write_text("* ss\n.option seed=3 \n.temp 125\n.param vdd=1.14\n")
    (folder / "cells.spice").write_text("* cells\n")
    setting = lane_drift.corner_setting(tmp_path, "ss", tmp_path / "run")
    assert (setting.vdd, setting.temp, setting.seed) == (1.14, 125.0, 3)
    (folder / "header.spice").write_text("* ss\n.option seed=3\n.temp 125\n.temp 25\n.param vdd=1.14\n")
    with pytest.raises(DriftError):
        lane_drift.corner_setting(tmp_path, "ss", tmp_path / "run")
    with pytest.raises(DriftError):
        lane_drift.corner_setting(tmp_path, "tt", tmp_path / "run")


def test_warmer_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models mos_tt\n.temp 25\n.param vdd=1.2\n")
    text = lane_drift.warmer_header(header, tmp_path / "warm.spice", 60).read_text()
    assert ".temp 85\n" in text and ".temp 25" not in text and ".lib models mos_tt" in text
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(DriftError):
        lane_drift.warmer_header(header, tmp_path / "warm.spice", 60)


def test_split_clock_lane(tmp_path):
    source = tmp_path / "lane.spice"
    source.write_text("* lane\nxdiv clk1g rstb clk500 clk250 clk125 vdd_clk vss tx_div\n"
                      "xtx_clock clk1g clk500 clk250 pad vdd_clk vss tx_clock_lane\n"
                      "xrx_clock pad en rstb spine div8 vdd_clk vss rx_clock\n")
    lines = lane_drift.split_clock_lane(source, tmp_path / "split.spice").read_text().splitlines()
    assert lines[1].endswith("clk125 vdd_aux vss tx_div")
    assert lines[2].endswith("pad vdd_aux vss tx_clock_lane")
    assert lines[3].endswith("div8 vdd_clk vss rx_clock")
    source.write_text("* lane\nxdiv clk1g rstb clk500 clk250 clk125 vdd_clk vss tx_div\n")
    with pytest.raises(DriftError):
        lane_drift.split_clock_lane(source, tmp_path / "split.spice")


def test_lane_deck_moves_only_the_named_supplies(tmp_path):
    import numpy as np

    from pitar import lane
    from pitar.spicerun import Setting

    level = tmp_path / "lane.spice"
    level.write_text("* lane\n")
    design = lane.Design(levels=[level], kit_cells=None)
    stimulus = lane.Stimulus(5, np.zeros(2, dtype=np.int64), 3.0, {}, 10.0)
    setting = Setting(run_dir=tmp_path)

    def supplies(offsets):
        text = lane.lane_deck("t", setting, design, stimulus, ["v(clkw)"], "w.txt", offsets)
        return {line.split()[0]: line.split(" ", 3)[3] for line in text.splitlines() if line.startswith("v_") and " vdd_" in line}

    assert set(supplies(None).values()) == {"pwl(0 0 1n {vdd})"}
    moved = supplies({"clk": 0.03, "dcdl": -0.06})
    assert moved["v_clk"] == "pwl(0 0 1n {vdd+0.03})" and moved["v_dcdl"] == "pwl(0 0 1n {vdd-0.06})"
    assert moved["v_tx"] == moved["v_rx"] == moved["v_aux"] == "pwl(0 0 1n {vdd})"
    with pytest.raises(lane.LaneError):
        supplies({"vdd_clk": 0.03})


def test_spiceinit_must_load_osdi(tmp_path):
    with pytest.raises(DriftError):
        lane_drift.check_spiceinit({})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(DriftError):
        lane_drift.check_spiceinit({"SPICE_USERINIT_DIR": str(tmp_path)})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi /kit/psp103.osdi\n")
    assert lane_drift.check_spiceinit({"SPICE_USERINIT_DIR": str(tmp_path)}) == tmp_path / ".spiceinit"


def test_temperature_cases_stay_in_the_junction_range():
    # each corner's temperature is the sign-off's, whose coldest and hottest corners are the junction range's ends
    import tomllib

    limits = tomllib.loads((lane_drift.lane.ROOT / "signoff/pitar.limits.toml").read_text())
    temperatures = {corner["name"]: corner["temp"] for corner in limits["corner"]}
    coldest, hottest = min(temperatures.values()), max(temperatures.values())
    moved = [case for case in lane_drift.CASES if case.warmer_c]
    assert {case.corner for case in moved} == {"tt", "ss", "ff"}
    for case in moved:
        assert coldest <= temperatures[case.corner] + case.warmer_c <= hottest, case.name
        assert any(other.corner == case.corner and not other.warmer_c and not other.clock_mv
                   for other in lane_drift.CASES), f"{case.name} has no reference run at its corner"

"""The lane flow's measurement path on behavioural stand-ins of the blocks (no PDK needed)."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from pitar import lane, spicerun

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/behavioural"
WORDS = 14


FAKE_DCDL = """fake delay line bench, 8 ps a code from 100 ps
.include ../cells/load.spice
.param vdd=1.0
v1 a 0 {vdd}
x1 a 0 load
.control
op
let volts = v(a)
let code = 0
while code < 128
  let delay = 100 + code * 8 * volts / 1.2
  echo "$&code $&delay $&delay" >> dcdl_table.txt
  let code = code + 1
end
.endc
.end
"""


FAKE_SUPPLY = """fake supply deck, the pad's path 0.02 ps/mV a code above the line's 0.5, outb apart by SKEW
.include ../cells/load.spice
v1 a 0 {vdd}
x1 a 0 load
.control
op
foreach code 0 64 127
  let path_ps_per_mv_$code = 0.5 + 0.02*$code
  let supply_ps_per_mv_$code = 0.01*$code
  let path_outb_ps_per_mv_$code = 0.5 + 0.02*$code + SKEW
  let supply_outb_ps_per_mv_$code = 0.01*$code - SKEW
  print path_ps_per_mv_$code supply_ps_per_mv_$code path_outb_ps_per_mv_$code supply_outb_ps_per_mv_$code
end
.endc
.end
""".replace("SKEW", "0.3")


def fake_supply_deck(folder, text=FAKE_SUPPLY):
    (folder / "cells").mkdir(exist_ok=True)
    (folder / "cells/load.spice").write_text(".subckt load a vss\nr1 a vss 1k\n.ends load\n")
    (folder / "bench").mkdir(exist_ok=True)
    (folder / "bench/supply.sp").write_text(text)
    return folder / "bench/supply.sp"


def fake_dcdl_deck(folder):
    (folder / "cells").mkdir()
    (folder / "cells/load.spice").write_text(".subckt load a vss\nr1 a vss 1k\n.ends load\n")
    (folder / "bench").mkdir()
    (folder / "bench/dcdl_table.sp").write_text(FAKE_DCDL)
    return folder / "bench/dcdl_table.sp"


def behavioural_design(tx_lane="tx_lane.spice", dcdl_deck=None):
    return lane.Design(
        levels=[CASES / "tx.spice", CASES / tx_lane, CASES / "rx.spice", CASES / "channel.spice", ROOT / "spice/lane.spice"],
        kit_cells=None,
        dcdl_deck=dcdl_deck,
        clk_rx_input="xlane.xrx_clock.bias",
        ref_node="xlane.xrx.ref",
        # the stand-in line's ideal switches act on time steps, so its output edges jitter by
        # up to a step and the spine stands in for it
        dcdl_out="xlane.spine",
        dcdl_outb="xlane.xrx.ckb",
        slicer_deck=None,
        # ideal switches move on time steps, so the stand-ins need a finer step than transistors
        max_step_ps=5.0,
    )


def behavioural_setting(folder):
    return spicerun.Setting(run_dir=folder, netlist=CASES / "primitives.spice", extra_includes=(CASES / "kit_cells.spice",))


@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calibration")
    setting = behavioural_setting(folder)
    calibration = lane.calibrate(setting, behavioural_design(), folder)
    return setting, calibration


def test_calibration_finds_pulse_and_clock(calibrated):
    _, calibration = calibrated

    # the stand-in channel passes the whole swing and its neighbours are uncoupled
    assert calibration.pulse_victim.max() == pytest.approx(1.2, abs=0.05)
    assert np.abs(calibration.pulse_left).max() < 0.01
    assert calibration.v_zero == pytest.approx(0.0, abs=0.01)
    assert calibration.threshold_v == pytest.approx(0.6, abs=0.01)

    # a one-bit pulse is one UI wide at half height
    above = np.flatnonzero(calibration.pulse_victim > 0.6) * lane.PULSE_DT_PS
    assert above[-1] - above[0] == pytest.approx(lane.UI_PS, abs=30)
    assert 0 <= calibration.clock_offset_ps < 2 * lane.UI_PS

    # the odd victim bit is about a UI wide too, from its place on the even bits' grid
    above = np.flatnonzero(calibration.pulse_victim_odd > 0.6) * lane.PULSE_DT_PS
    assert above[-1] - above[0] == pytest.approx(lane.UI_PS, abs=40)
    assert abs(calibration.odd_launch_shift_ps) < 30
    # the stand-in spine runs at 50% duty
    assert calibration.clock_offset_odd_ps == pytest.approx(calibration.clock_offset_ps, abs=5)


def test_correct_lane_has_no_errors(calibrated, tmp_path):
    setting, calibration = calibrated
    setting = dataclasses.replace(setting, run_dir=tmp_path)
    result = lane.run_lane(setting, behavioural_design(), tmp_path, 0, calibration, None, words=WORDS, least_bits=64)
    assert result.bits >= 64
    assert result.errors == 0
    assert result.eye.width_ui > 0.8
    assert result.eye.height_v > 1.0
    assert result.energy_pj_per_bit > 0
    # the stand-in clock path is quiet, and its ideal switches move edges by up to a time step
    assert set(result.wander_ps) == {f"{name}_{kind}" for name in ("pad", "spine", "line") for kind in ("pp", "rms")}
    assert all(0 <= value < 10 for value in result.wander_ps.values())
    assert set(result.centre_ui) == {"even", "odd"}
    assert all(abs(value) < 0.5 for value in result.centre_ui.values())


def test_dead_lane_reports_every_bit(calibrated, tmp_path):
    setting, calibration = calibrated
    setting = dataclasses.replace(setting, run_dir=tmp_path)
    result = lane.run_lane(setting, behavioural_design("tx_dead.spice"), tmp_path, 0, calibration, None,
                           words=WORDS, least_bits=64)
    assert result.bits >= 64
    assert result.errors == result.bits
    assert result.latency is None


def test_delay_table_takes_corner_vdd_and_relative_includes(tmp_path):
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None, vdd=1.2)
    table = lane.delay_table(setting, behavioural_design(dcdl_deck=fake_dcdl_deck(tmp_path)), tmp_path / "run")
    delay_out, delay_outb = lane.read_delay_table(table)
    assert delay_out[0] == pytest.approx(100.0)
    assert delay_out[127] - delay_out[0] == pytest.approx(127 * 8.0)
    assert np.array_equal(delay_out, delay_outb)


def test_supply_sensitivity_runs_the_given_codes_alone(tmp_path):
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None, vdd=1.2)
    design = dataclasses.replace(behavioural_design(), supply_deck=fake_supply_deck(tmp_path))
    figures = lane.supply_sensitivity(setting, design, tmp_path / "run", [127, 43, 127])
    assert list(figures) == [127, 43]
    assert figures[43]["path_out"] == pytest.approx(0.5 + 0.02 * 43)
    assert figures[43]["path_outb"] == pytest.approx(0.8 + 0.02 * 43)
    assert figures[43]["line_out"] == pytest.approx(0.43)
    assert figures[43]["line_outb"] == pytest.approx(0.13)
    assert figures[127]["path_out"] == pytest.approx(0.5 + 0.02 * 127)
    deck = (tmp_path / "run/supply.sp").read_text()
    assert "foreach code 127 43\n" in deck and "0 64 127" not in deck


@pytest.mark.parametrize("skew", [0.3, -0.3])
def test_supply_sensitivity_takes_the_worse_edge(tmp_path, skew):
    text = FAKE_SUPPLY.replace("+ 0.3", f"+ {skew}").replace("- 0.3", f"- {skew}")
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None, vdd=1.2)
    design = dataclasses.replace(behavioural_design(), supply_deck=fake_supply_deck(tmp_path, text))
    figures = lane.supply_sensitivity(setting, design, tmp_path / "run", [127])[127]
    assert figures["path"] == pytest.approx(3.04 + max(skew, 0.0))
    assert figures["line"] == pytest.approx(1.27 + max(-skew, 0.0))


def test_supply_sensitivity_without_outb_raises(tmp_path):
    text = FAKE_SUPPLY.replace(" path_outb_ps_per_mv_$code supply_outb_ps_per_mv_$code\n", "\n")
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None, vdd=1.2)
    design = dataclasses.replace(behavioural_design(), supply_deck=fake_supply_deck(tmp_path, text))
    with pytest.raises(spicerun.SpiceError, match="path_outb_ps_per_mv_127"):
        lane.supply_sensitivity(setting, design, tmp_path / "run", [127])


def test_supply_sensitivity_needs_a_code(tmp_path):
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None, vdd=1.2)
    design = dataclasses.replace(behavioural_design(), supply_deck=fake_supply_deck(tmp_path))
    with pytest.raises(lane.LaneError, match="no code"):
        lane.supply_sensitivity(setting, design, tmp_path / "run", [])


@pytest.mark.parametrize("lists", [0, 2])
def test_supply_sensitivity_needs_one_list_of_codes(tmp_path, lists):
    text = FAKE_SUPPLY.replace("foreach code 0 64 127", "\n".join(["foreach code 0 64 127"] * lists) or "foreach k 1")
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None, vdd=1.2)
    design = dataclasses.replace(behavioural_design(), supply_deck=fake_supply_deck(tmp_path, text))
    with pytest.raises(lane.LaneError, match="lists of codes"):
        lane.supply_sensitivity(setting, design, tmp_path / "run", [43])


def test_supply_sensitivity_code_outside_range_raises(tmp_path):
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None, vdd=1.2)
    design = dataclasses.replace(behavioural_design(), supply_deck=fake_supply_deck(tmp_path))
    with pytest.raises(lane.LaneError, match="outside"):
        lane.supply_sensitivity(setting, design, tmp_path / "run", [127, 128])


FAKE_SLICER = """fake slicer bench, a fixed offset
.include ../cells/load.spice
v1 a 0 1
x1 a 0 load
.control
op
echo offset_mv = 4.5
.endc
.end
"""


def test_slicer_offsets_without_mismatch_take_the_nominal_run(tmp_path):
    fake_supply_deck(tmp_path, FAKE_SLICER)
    setting = dataclasses.replace(behavioural_setting(tmp_path), netlist=None)
    design = dataclasses.replace(behavioural_design(), slicer_deck=tmp_path / "bench/supply.sp")
    assert lane.slicer_offsets(setting, design, tmp_path / "run") == (pytest.approx(4.5), 0.0)


def test_mismatch_header_takes_the_kit_sections(tmp_path):
    kit = tmp_path / "cornerMOSlv.lib"
    kit.write_text(".LIB mos_ss\n.ENDL mos_ss\n.LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit} mos_ss\n.option seed=1\n.temp 125\n")
    text = lane.mismatch_header(header, tmp_path / "sample.spice", 7).read_text()
    assert f".lib {kit} mos_ss_mismatch" in text
    assert ".option seed=7" in text and ".option seed=1" not in text


def test_mismatch_header_without_kit_section_raises(tmp_path):
    kit = tmp_path / "cornerMOSlv.lib"
    kit.write_text(".LIB mos_ss\n.ENDL mos_ss\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit} mos_ss\n")
    with pytest.raises(lane.LaneError, match="no section mos_ss_mismatch"):
        lane.mismatch_header(header, tmp_path / "sample.spice", 1)
    header.write_text(".temp 25\n")
    with pytest.raises(lane.LaneError, match="no corner section"):
        lane.mismatch_header(header, tmp_path / "sample.spice", 1)


def _square_lane(bits, ui, t_first, edge):
    """A waveform whose bits change at their slot boundaries with linear edges of width edge."""
    boundaries = t_first + np.arange(1, bits.size) * ui
    times = np.concatenate([[t_first - 2 * ui], np.ravel(np.column_stack([boundaries - edge / 2, boundaries + edge / 2])),
                            [t_first + (bits.size + 2) * ui]])
    levels = np.concatenate([[bits[0]], np.ravel(np.column_stack([bits[:-1], bits[1:]])), [bits[-1]]]).astype(float)
    t = np.arange(times[0], times[-1], ui / 200)
    return t, np.interp(t, times, levels)


@pytest.mark.parametrize("late", [-0.12, 0.0, 0.08])
def test_sampling_centres_place_known_instants(late):
    from pitar import prbs

    ui, t_first = 500e-12, 2e-9
    bits = prbs.prbs7(200)
    t, v = _square_lane(bits, ui, t_first, 60e-12)
    # the eye of these edges is centred at 0.5 UI of every slot; even samples odd slots here
    even = t_first + (np.arange(1, bits.size, 2) + 0.5 + late) * ui
    odd = t_first + (np.arange(0, bits.size, 2) + 0.5 - late / 2) * ui

    found = lane.sampling_centres(t, {"even": _clock(t, even, ui), "odd": _clock(t, odd, ui)}, 1.2, v, bits,
                                  t_first, ui, 0.5)
    assert found["even"] == pytest.approx(late, abs=0.01)
    assert found["odd"] == pytest.approx(-late / 2, abs=0.01)


def _clock(t, rising, ui):
    """A clock that rises at the given instants and falls a UI later, with 10 ps edges."""
    level = np.zeros_like(t)
    for start in rising:
        level += np.clip((t - start) / 10e-12 + 0.5, 0, 1) - np.clip((t - start - ui) / 10e-12 + 0.5, 0, 1)
    return 1.2 * level


def test_model_stage_on_stand_ins(tmp_path):
    setting = behavioural_setting(tmp_path)
    design = behavioural_design(dcdl_deck=fake_dcdl_deck(tmp_path))
    figures, calibration, model = lane.model_stage(setting, design, tmp_path)
    assert figures["left_edge"] < figures["trained_code"] < figures["right_edge"]
    assert figures["trained_code"] == (figures["left_edge"] + figures["right_edge"]) // 2
    # an eye of about 0.9 UI spans some 55 codes of 8 ps
    assert 40 < figures["right_edge"] - figures["left_edge"] < 70
    assert 0.8 < figures["model_eye_width_ui"] <= 1.0
    assert 0 < figures["lane_margin_ui"] < figures["model_eye_width_ui"]
    assert 0 < figures["margin_ui"] < 1
    assert 0 < figures["wake_time_us"] < 60
    assert figures["split_tx_high_rx_low_mv"] > 0
    assert (tmp_path / "lane_parameters.npz").is_file()


def test_missing_level_fails(tmp_path):
    design = behavioural_design("no_such_lane.spice")
    with pytest.raises(lane.LaneError, match="missing file"):
        lane.calibrate(behavioural_setting(tmp_path), design, tmp_path)


def test_failed_simulation_raises(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 1k\nx1 a 0 no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(deck, "broken", tmp_path)


def test_missing_waveform_raises(tmp_path):
    deck = "* one node\nv1 a 0 pulse(0 1 1n 1n 1n 3n 10n)\nr1 a 0 1k\n.control\nset wr_singlescale\nset wr_vecnames\n" \
           "tran 0.1n 10n\nwrdata waves.txt v(a)\n.endc\n.end\n"
    spicerun.run(deck, "one", tmp_path, outputs=["waves.txt"])
    waves = spicerun.read_wrdata(tmp_path / "waves.txt", ["v(a)"])
    assert waves["v(a)"].max() == pytest.approx(1.0)
    with pytest.raises(spicerun.SpiceError, match="no vector"):
        spicerun.read_wrdata(tmp_path / "waves.txt", ["v(b)"])
    with pytest.raises(spicerun.SpiceError, match="missing"):
        spicerun.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(spicerun.SpiceError, match="no other.txt"):
        spicerun.run(deck, "one", tmp_path, outputs=["other.txt"])


def test_failed_measure_that_is_used_raises():
    text = "delay = 1.5e-10\nError: measure  width  when(WHEN) : out of interval\n meas tran width when v(a)=5 rise=1 failed!\n"
    assert spicerun.check_log(text, required=["delay"])["delay"] == pytest.approx(1.5e-10)
    with pytest.raises(spicerun.SpiceError, match="width"):
        spicerun.check_log(text, required=["width"])
    with pytest.raises(spicerun.SpiceError, match="ngspice"):
        spicerun.check_log("Error: unknown subckt: x1 a 0 foo\n")


def test_crossings_known_edges():
    t = np.linspace(0, 3.9e-9, 391)
    v = np.where((t % 2e-9) < 1e-9, 1.0, 0.0)
    rising = lane.crossings(t, v, 0.5, rising=True)
    falling = lane.crossings(t, v, 0.5, rising=False)
    assert rising == pytest.approx([2e-9 - 5e-12], abs=6e-12)
    assert falling == pytest.approx([1e-9 - 5e-12, 3e-9 - 5e-12], abs=6e-12)


def test_captured_bits_order_and_edges():
    # two words on a 250 MHz clkw rising at 2, 6 and 10 ns: 0b10110010 then 0b01001101, q0 first
    t = np.linspace(0, 12e-9, 12001)
    clkw = np.where((t % 4e-9) >= 2e-9, 1.2, 0.0)
    first, second = [0, 1, 0, 0, 1, 1, 0, 1], [1, 0, 1, 1, 0, 0, 1, 0]
    words = [np.where(t < 4e-9, first[bit], second[bit]) * 1.2 for bit in range(8)]
    got, unsure = lane.captured_bits(t, words, clkw, 1.2, after_s=1e-9)
    assert got.tolist() == first + second + second
    assert not unsure.any()

    # a word that changes 50 ps after the 6 ns edge is read as the old word and marked unsure,
    # one that changes 150 ps after it is not
    changed = (np.array(first) != np.array(second)).tolist()
    for delay, marked in ((50e-12, True), (150e-12, False)):
        late = [np.where(t < 6e-9 + delay, first[bit], second[bit]) * 1.2 for bit in range(8)]
        got, unsure = lane.captured_bits(t, late, clkw, 1.2, after_s=1e-9)
        assert got.tolist() == first + first + second
        assert unsure.tolist() == [False] * 8 + [flag and marked for flag in changed] + [False] * 8

    with pytest.raises(lane.LaneError):
        lane.captured_bits(t, words, clkw, 1.2, after_s=11e-9)


def test_circular_offset_wraps():
    assert lane.circular_offset([100.0, 110.0], 1000.0) == pytest.approx(105.0)
    assert lane.circular_offset([996.0, 6.0], 1000.0) == pytest.approx(1.0)
    assert lane.circular_offset([6.0, 996.0], 1000.0) == pytest.approx(1.0)
    assert lane.circular_offset([-20.0, -10.0], 1000.0) == pytest.approx(985.0)
    with pytest.raises(lane.LaneError, match="wander"):
        lane.circular_offset([100.0, 150.0], 1000.0)


def test_code_levels():
    levels = lane.code_levels(8 * 5 + 3)
    assert [levels[f"sel{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert [levels[f"fine{bit}"] for bit in range(7)] == [1, 1, 1, 0, 0, 0, 0]
    for bad in (-1, 128, 2.5):
        with pytest.raises(lane.LaneError):
            lane.code_levels(bad)

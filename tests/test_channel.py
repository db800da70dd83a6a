import dataclasses
import math

import numpy as np
import pytest

from pitar import channel
from pitar.channel import PKG20MM

LOSSLESS = dataclasses.replace(PKG20MM, r_dc=0.0, r_skin=0.0, tan_delta=0.0, k_l=0.0, k_l_outer=0.0, k_c=0.0)


def crossing(time, wave, level, rising=True):
    """First rising crossing of level, or the first falling one after the peak, interpolated."""
    start = 0 if rising else int(np.argmax(wave))
    above = wave >= level if rising else wave <= level
    above[:start] = False
    index = int(np.argmax(above))
    assert above[index] and index > 0, "no crossing"
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# loss

def test_loss_at_1ghz_is_4db():
    assert channel.loss_db([1e9])[0] == pytest.approx(4.0, abs=0.2)


def test_dc_loss_is_the_dc_resistance():
    resistance = PKG20MM.r_dc * PKG20MM.length_m
    assert abs(channel.s21([0.0])[0]) == pytest.approx(100 / (100 + resistance), rel=1e-9)
    assert abs(channel.s21([1e3])[0]) == pytest.approx(100 / (100 + resistance), rel=1e-6)


def test_s21_falls_monotonically_to_5ghz():
    magnitude = np.abs(channel.s21(np.linspace(0, 5e9, 501)))
    assert np.all(np.diff(magnitude) < 0)


def test_open_end_passes_dc_in_full():
    h = channel.transfer([0.0], load_ohm=math.inf)
    assert abs(h[0, 1, 1]) == pytest.approx(1.0, rel=1e-9)
    assert abs(h[0, 0, 1]) < 1e-9


# in-situ transfer

def test_in_situ_passes_dc_in_full():
    # the dielectric branches are series R-C, so the line has no shunt conductance at DC
    assert channel.in_situ([0.0])[0] == pytest.approx(1.0, abs=1e-12)
    assert abs(channel.in_situ([1e3])[0]) == pytest.approx(1.0, abs=1e-6)
    assert channel.in_situ_loss_db([10e6])[0] == pytest.approx(0.0, abs=0.05)


def test_lossless_open_line_is_a_quarter_wave_inverter():
    # with a source of Z0 / 2 the open end sees 1 / (cos theta + j sin theta / 2)
    quarter = 1 / (4 * channel.FLIGHT_S)
    freq = np.array([1e6, quarter, 2 * quarter])
    h = channel.transfer(freq, LOSSLESS, source_ohm=25.0, load_ohm=math.inf)[:, 1, 1]
    np.testing.assert_allclose(np.abs(h), [1.0, 2.0, 1.0], rtol=0.01)
    assert np.angle(h[1], deg=True) == pytest.approx(-90.0, abs=1.0)

    sweep = np.linspace(0.8, 1.2, 81) * quarter
    magnitude = np.abs(channel.transfer(sweep, LOSSLESS, source_ohm=25.0, load_ohm=math.inf)[:, 1, 1])
    assert sweep[np.argmax(magnitude)] == pytest.approx(quarter, rel=0.01)


def test_lossless_matched_source_into_a_capacitor():
    # the incident half of the EMF doubles at the open end and the capacitor rolls it off
    freq = np.linspace(0.1e9, 3e9, 30)
    load = 1e-12
    h = channel.transfer(freq, LOSSLESS, source_ohm=50.0, load_ohm=math.inf, load_farad=load)[:, 1, 1]
    omega = 2 * np.pi * freq
    expected = np.exp(-1j * omega * channel.FLIGHT_S) / (1 + 1j * omega * channel.Z0_OHM * load)
    assert np.abs(h - expected).max() < 0.01


def test_in_situ_pulse_area_is_the_full_swing():
    response = channel.in_situ_pulse(span_ps=12000.0, dt_ps=2.0)
    assert response.victim.sum() * 2.0 == pytest.approx(500.0, rel=0.01)


def test_cursors_of_a_known_pulse():
    time_ps = np.arange(0.0, 3001.0)
    wave = np.interp(time_ps, [0, 100, 200, 500, 600, 601, 1100, 1101, 3000], [0, 0, 1, 1, 0, -0.1, -0.1, 0, 0])
    marks = channel.cursors(time_ps, wave)
    assert marks.peak == pytest.approx(1.0)
    assert 200.0 <= marks.sample_ps <= 500.0
    assert (marks.main, marks.pre, marks.post, marks.rest) == pytest.approx((1.0, 0.0, -0.1, 0.0), abs=1e-9)
    assert marks.eye == pytest.approx(0.9, abs=1e-9)


# pulse response

def test_lossless_pulse_has_half_the_emf_after_the_flight_time():
    response = channel.pulse_response(line=LOSSLESS, span_ps=2000.0)
    ramp = 50.0 / 0.6
    plateau = (response.time_ps > 400.0) & (response.time_ps < 600.0)
    assert np.median(response.victim[plateau]) == pytest.approx(0.5, abs=0.01)
    assert crossing(response.time_ps, response.victim, 0.25) == pytest.approx(130.0 + ramp / 2, abs=3.0)
    falling = crossing(response.time_ps, response.victim, 0.25, rising=False)
    assert falling - crossing(response.time_ps, response.victim, 0.25) == pytest.approx(500.0, abs=3.0)
    assert np.abs(response.left).max() < 1e-3


def test_pulse_area_is_the_dc_transfer():
    resistance = PKG20MM.r_dc * PKG20MM.length_m
    response = channel.pulse_response(span_ps=12000.0, dt_ps=2.0)
    assert response.victim.sum() * 2.0 == pytest.approx(500.0 * 50 / (100 + resistance), rel=0.01)

    response = channel.pulse_response(span_ps=12000.0, dt_ps=2.0, load_ohm=math.inf)
    assert response.victim.sum() * 2.0 == pytest.approx(500.0, rel=0.01)


def test_far_end_crosstalk_is_a_few_percent_and_symmetric():
    response = channel.pulse_response(span_ps=4000.0)
    peak = response.victim.max()
    size = np.abs(response.left).max() / peak
    assert 0.005 < size < 0.05
    np.testing.assert_allclose(response.left, response.right, atol=1e-12)

    # inductive coupling dominates, so the far-end pulse leads with a dip
    first = np.argmax(np.abs(response.left) > 0.2 * np.abs(response.left).max())
    assert response.left[first] < 0


def test_committed_netlist_matches_the_constants():
    assert channel.NETLIST.read_text() == channel.netlist()


@pytest.mark.parametrize("driven, column", [("v", "victim"), ("l", "left")])
def test_fft_pulse_matches_ngspice(tmp_path, driven, column):
    response = channel.pulse_response(span_ps=6000.0)
    time_ps, far = channel.simulate_pulse(tmp_path, stop_ps=6000.0, step_ps=2.0, driven=driven)
    simulated = np.interp(response.time_ps, time_ps, far[1])
    expected = getattr(response, column)
    assert np.abs(simulated - expected).max() < 0.03 * response.victim.max()
    assert np.abs(expected).max() > 0.004


@pytest.mark.parametrize("driven, column, tolerance", [("v", "victim", 0.005), ("l", "left", 0.01)])
def test_in_situ_fft_pulse_matches_ngspice(tmp_path, driven, column, tolerance):
    response = channel.in_situ_pulse(span_ps=6000.0)
    time_ps, far = channel.simulate_pulse(tmp_path, stop_ps=6000.0, step_ps=2.0, driven=driven,
                                          source_ohm=channel.DRIVER_OHM, load_ohm=math.inf,
                                          load_farad=channel.RX_LOAD_F)
    simulated = np.interp(response.time_ps, time_ps, far[1])
    expected = getattr(response, column)
    assert np.abs(expected).max() > 0.02
    assert np.abs(simulated - expected).max() < tolerance * np.abs(expected).max()


# garbled inputs

@pytest.mark.parametrize("field, value", [
    ("length_m", -20e-3), ("length_m", 0.0), ("sections", 0), ("sections", 2.5),
    ("r_dc", -1.0), ("c", math.nan), ("tan_delta", math.inf), ("k_l", 0.7),
])
def test_bad_line_values_raise(field, value):
    with pytest.raises(ValueError):
        dataclasses.replace(PKG20MM, **{field: value})


@pytest.mark.parametrize("freq", [[1e9, math.nan], [-1e9], [], [[1e9]]])
def test_bad_frequency_raises(freq):
    with pytest.raises(ValueError):
        channel.s21(freq)


@pytest.mark.parametrize("options", [
    {"ui_ps": -500.0}, {"rise_ps": 0.0}, {"dt_ps": math.nan}, {"dt_ps": 20.0}, {"span_ps": 100.0},
    {"load_ohm": -50.0}, {"source_ohm": 0.0},
])
def test_bad_pulse_options_raise(options):
    with pytest.raises(ValueError):
        channel.pulse_response(**options)


@pytest.mark.parametrize("freq", [[math.inf], [-1.0], []])
def test_bad_in_situ_frequency_raises(freq):
    with pytest.raises(ValueError):
        channel.in_situ(freq)


@pytest.mark.parametrize("options", [
    {"source_ohm": -50.0}, {"load_ohm": math.nan}, {"load_farad": -1e-15}, {"load_farad": math.inf}, {"driven": "x"},
])
def test_bad_deck_options_raise(tmp_path, options):
    with pytest.raises(ValueError):
        channel.pulse_deck(tmp_path / "pkg20mm.spice", **options)


@pytest.mark.parametrize("time_ps, wave, ui_ps", [
    (np.arange(3000.0), np.zeros(2999), 500.0),
    (np.arange(3000.0), np.full(3000, math.nan), 500.0),
    (np.arange(3000.0)[::-1], np.zeros(3000), 500.0),
    (np.arange(3000.0), np.zeros(3000), 1500.0),
    (np.arange(3000.0), np.zeros(3000), -500.0),
])
def test_bad_cursor_inputs_raise(time_ps, wave, ui_ps):
    with pytest.raises(ValueError):
        channel.cursors(time_ps, wave, ui_ps)


def test_cursors_need_a_ui_either_side_of_the_main_cursor():
    time_ps = np.arange(0.0, 2001.0)
    wave = np.interp(time_ps, [0, 50, 300, 350], [0, 1, 1, 0])
    with pytest.raises(ValueError):
        channel.cursors(time_ps, wave)


def test_figures_command_prints_the_table(capsys):
    assert channel.main(["figures"]) == 0
    text = capsys.readouterr().out
    assert "1000      -4.01          -1.39" in text
    assert "main cursor (mV)" in text


@pytest.mark.parametrize("argv", [[], ["draw"], ["plot"], ["figures", "extra"]])
def test_bad_command_line_fails(argv):
    assert channel.main(argv) == 2


def test_missing_or_broken_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.simulate_pulse(tmp_path, tmp_path / "none.spice")

    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt pkg20mm in_l in_v in_r out_l out_v out_r gnd\nRv in_v out_v\n.ends\n")
    with pytest.raises(RuntimeError):
        channel.simulate_pulse(tmp_path, broken, stop_ps=1000.0)
    with pytest.raises(RuntimeError):
        channel.simulate_pulse(tmp_path, broken, stop_ps=1000.0, load_ohm=math.inf, load_farad=channel.RX_LOAD_F)

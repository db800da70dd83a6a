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


def test_missing_or_broken_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.simulate_pulse(tmp_path, tmp_path / "none.spice")

    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt pkg20mm in_l in_v in_r out_l out_v out_r gnd\nRv in_v out_v\n.ends\n")
    with pytest.raises(RuntimeError):
        channel.simulate_pulse(tmp_path, broken, stop_ps=1000.0)

import logging
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import number, parse_ibis_file

from pitar import ibis

ROOT = Path(__file__).resolve().parents[1]
FILE = ROOT / "ibis/pitar.ibs"
CASES = ROOT / "tests/cases/ibis"
SUPPLIES = [1.2, 1.14, 1.26]
TEMPERATURES = [25, 125, -40]

# Four-digit rounding of dV and dt is worth 0.05% of a ramp.
RAMP_TOLERANCE = 0.005
# Rounding and linear interpolation on the tables' 60 mV steps are worth well under 1 mV at the end
# of a waveform, while a driver table 1% off moves the end value into a 50 ohm fixture by about 3 mV.
END_TOLERANCE_V = 1e-3
# A 1 mV error of an end value is about 0.3% of the driver's current into a 50 ohm fixture.
WEIGHT_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def parsed():
    message, found = parse_ibis_file(FILE.read_text())
    assert message == "Success!"
    return found


@pytest.fixture(scope="module")
def loaded():
    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    return IBISModel(str(FILE))


@pytest.fixture(scope="module")
def own():
    return ibis.read_ibis(FILE)


# what pyibis-ami reads

def test_pyibis_ami_reads_both_models_on_their_pins(parsed, loaded):
    assert parsed["warnings"] == []
    assert loaded.get_model(ibis.TX_MODEL).mtype == "Output"
    assert loaded.get_model(ibis.RX_MODEL).mtype == "Input"
    pins = parsed["components"]["pitar"].pins
    assert pins["tx(TX)"][0] == ibis.TX_MODEL
    assert pins["rx(RX)"][0] == ibis.RX_MODEL


@pytest.mark.parametrize("name", [ibis.TX_MODEL, ibis.RX_MODEL])
def test_c_comp_has_three_corners_as_the_reader_has(loaded, own, name):
    c_comp = loaded.get_model(name).ccomp
    assert len(c_comp) == 3
    assert c_comp == pytest.approx(list(own.models[name].c_comp), rel=1e-9)
    # pad_esd alone is 200 fF at 0.6 V; the driver and the slicer inputs add to it
    assert all(150e-15 < value < 500e-15 for value in c_comp)
    assert len(set(c_comp)) == 3


@pytest.mark.parametrize("name", [ibis.TX_MODEL, ibis.RX_MODEL])
def test_supply_and_temperature_columns(loaded, name):
    model = loaded.get_model(name)
    assert model.vrange == pytest.approx(SUPPLIES)
    assert model.trange == pytest.approx(TEMPERATURES)


def test_driver_and_receiver_iv_curves_are_read(loaded):
    assert set(loaded.get_model(ibis.TX_MODEL).iv_data.curves) == {"pulldown", "pullup", "gnd_clamp", "power_clamp"}
    assert set(loaded.get_model(ibis.RX_MODEL).iv_data.curves) == {"gnd_clamp", "power_clamp"}


def test_tables_span_minus_vdd_to_twice_vdd_at_every_corner(own):
    for name, model in own.models.items():
        for keyword, (voltages, _) in model.tables.items():
            assert voltages[0] <= -max(SUPPLIES) + 1e-9, (name, keyword)
            assert voltages[-1] >= 2 * max(SUPPLIES) - 1e-9, (name, keyword)


def test_driver_impedance_at_typical_is_the_tx_zout_window(loaded):
    assert 45 < loaded.get_model(ibis.TX_MODEL).zout < 55


def test_pyibis_ami_slew_is_the_typical_ramp(loaded, own):
    ramp = own.models[ibis.TX_MODEL].ramp
    typical = (ramp["rising"][0][0] / ramp["rising"][1][0] + ramp["falling"][0][0] / ramp["falling"][1][0]) / 2
    assert loaded.get_model(ibis.TX_MODEL).slew == pytest.approx(typical / 1e9, rel=1e-9)


def test_numbers_as_written_read_the_same_in_pyibis_ami():
    for value in (0.0, 1.2, -1.26, 0.06, 3.6e-12, -46.83e-3, 2.609e-13, 1.99999e-9, 123.456, 7.1e-17):
        text = ibis.ibis_number(value)
        assert "e" not in text.lower()
        assert number.parse(text) == pytest.approx(ibis.parse_number(text), rel=1e-12, abs=1e-30)
        assert ibis.parse_number(text) == pytest.approx(value, rel=1e-3, abs=1e-18)


# waveforms, which pyibis-ami skips, against the ramp and the I-V tables

def crossing_time(t, v, share):
    """First time a waveform passes share of its step from its first value to its last."""
    fraction = (v - v[0]) / (v[-1] - v[0])
    index = int(np.argmax(fraction >= share))
    assert index > 0
    return t[index - 1] + (share - fraction[index - 1]) * (t[index] - t[index - 1]) / (fraction[index] - fraction[index - 1])


@pytest.mark.parametrize("edge, fixture", [("rising", 0), ("falling", 1)])
def test_ramp_is_the_waveform_into_the_50_ohm_fixture(own, edge, fixture):
    model = own.models[ibis.TX_MODEL]
    wave = model.fixture_pair(edge)[fixture]
    assert wave.r_fixture == 50
    assert wave.v_fixture[0] == (0 if edge == "rising" else 1.2)
    dv, dt = model.ramp[edge]
    for column in range(3):
        v = wave.v[:, column]
        slope = 0.6 * abs(v[-1] - v[0]) / (crossing_time(wave.t, v, 0.8) - crossing_time(wave.t, v, 0.2))
        assert dv[column] / dt[column] == pytest.approx(slope, rel=RAMP_TOLERANCE)


def dc_solution(model, column, side, r_fixture, v_fixture):
    """Pad voltage where the fixture's current equals the pull-up or pull-down table plus both clamps."""
    vdd = model.voltage_range[column]
    name = ibis.COLUMNS[column]

    def residual(v):
        inward = np.interp(v, *model.table("gnd_clamp", name)) + np.interp(vdd - v, *model.table("power_clamp", name))
        inward += np.interp(vdd - v, *model.table("pullup", name)) if side == "pullup" else np.interp(
            v, *model.table("pulldown", name))
        return (v_fixture - v) / r_fixture - inward

    low, high = -0.5, vdd + 0.5
    assert residual(low) > 0 > residual(high)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if residual(middle) > 0 else (low, middle)
    return (low + high) / 2


def test_waveforms_end_at_the_dc_solution_of_their_tables(own):
    model = own.models[ibis.TX_MODEL]
    assert len(model.waveforms) == 4
    for wave in model.waveforms:
        side = "pullup" if wave.edge == "rising" else "pulldown"
        for column in range(3):
            expected = dc_solution(model, column, side, wave.r_fixture, wave.v_fixture[column])
            assert wave.v[-1, column] == pytest.approx(expected, abs=END_TOLERANCE_V), (wave.edge, wave.v_fixture, column)


@pytest.mark.parametrize("column", ibis.COLUMNS)
def test_weights_run_from_one_side_to_the_other(own, column):
    model = own.models[ibis.TX_MODEL]
    for edge, (start, end) in (("rising", ((0, 1), (1, 0))), ("falling", ((1, 0), (0, 1)))):
        _, up, down = ibis.edge_weights(model, edge, column)
        assert (up[0], down[0]) == pytest.approx(start, abs=WEIGHT_TOLERANCE)
        assert (up[-1], down[-1]) == pytest.approx(end, abs=WEIGHT_TOLERANCE)


def sweep_like(own, column):
    """The file's own column in the form of a sweep, for the stale-file figure."""
    n = ibis.COLUMNS.index(column)
    driver, receiver = own.models[ibis.TX_MODEL], own.models[ibis.RX_MODEL]
    data = {"v": driver.tables["pulldown"][0].tolist(),
            "driver": {name: driver.table(name, column)[1].tolist() for name in ibis.IV_KEYWORDS},
            "receiver": {name: receiver.table(name, column)[1].tolist() for name in ("gnd_clamp", "power_clamp")},
            "waveforms": {}}
    data["driver"]["c_comp"] = driver.c_comp[n]
    data["receiver"]["c_comp"] = receiver.c_comp[n]
    for edge in ("rising", "falling"):
        low, high = driver.fixture_pair(edge)
        data["waveforms"][edge] = {"t": low.t.tolist(), "gnd": low.v[:, n].tolist(), "vdd": high.v[:, n].tolist()}
    return data


def test_table_error_shows_a_stale_file(own):
    data = sweep_like(own, "min")
    assert ibis.table_error(data, own, "min")[0] < 1e-9
    data["driver"]["pullup"] = (np.asarray(data["driver"]["pullup"]) * 1.03).tolist()
    error, worst = ibis.table_error(data, own, "min")
    assert error == pytest.approx(100 * 0.03 / 1.03, rel=1e-6)
    assert worst == f"{ibis.TX_MODEL} pullup"


# the reader's refusals

def test_reader_takes_the_small_case():
    small = ibis.read_ibis(CASES / "minimal.ibs")
    model = small.models["small_tx"]
    assert model.c_comp == pytest.approx([250e-15, 280e-15, 240e-15])
    assert [wave.edge for wave in model.waveforms] == ["rising", "rising", "falling", "falling"]
    assert model.fixture_pair("falling")[1].v_fixture == pytest.approx(SUPPLIES)


@pytest.mark.parametrize("case, message", [
    ("missing_end.ibs", r"no \[End\]"),
    ("missing_pullup.ibs", r"no \[Pullup\]"),
    ("missing_fixture.ibs", r"Falling Waveform.*no R_fixture"),
    ("short_row.ibs", r"Rising Waveform.*3 columns, not 4"),
    ("exponent_suffix.ibs", r"unparsable number '0.25e-3n'"),
    ("na_column.ibs", r"unparsable number 'NA'"),
    ("one_falling_fixture.ibs", r"falling edge needs two waveforms into different fixtures"),
])
def test_reader_refuses_a_malformed_file(case, message):
    with pytest.raises(ibis.IbisFormatError, match=message):
        ibis.read_ibis(CASES / case)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ibis.IbisFormatError, match="missing IBIS file"):
        ibis.read_ibis(tmp_path / "absent.ibs")

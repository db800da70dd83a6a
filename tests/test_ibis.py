import difflib
import logging
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import number, parse_ibis_file

from pitar import ibis
from pitar.spicerun import Setting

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


# near-end figures into the loads unlike the fixtures

EDGES_S = np.array([1e-9, 3e-9])
STOP_S = 5e-9
FINE_T = np.arange(0, 5001) * 1e-12
DELAY_S = 200e-12


def pad_wave(levels, ramps_ps, edges=EDGES_S):
    """A pad that ramps linearly from each level to the next, DELAY_S after each edge."""
    times, values = [0.0], [levels[0]]
    for index, (start, ramp) in enumerate(zip(edges, ramps_ps)):
        times += [start + DELAY_S, start + DELAY_S + ramp * 1e-12]
        values += [levels[index], levels[index + 1]]
    return np.interp(FINE_T, times, values)


def test_edge_times_are_known_and_keyed_by_direction():
    transistor = pad_wave([0.0, 1.2, 0.0], [100, 100])
    behavioural = pad_wave([0.0, 1.2, 0.0], [125, 110])
    figures = ibis.near_end_figures(FINE_T, transistor, behavioural, EDGES_S, STOP_S)
    assert figures["rising"]["ps"] == pytest.approx(60, rel=1e-3)
    assert figures["rising"]["ibis_ps"] == pytest.approx(75, rel=1e-3)
    assert figures["rising"]["edge_error_pct"] == pytest.approx(25, rel=1e-3)
    assert figures["falling"]["edge_error_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["rising"]["step_mv"] == pytest.approx(1200, rel=1e-6)


def test_edges_in_the_other_order_keep_their_figures():
    transistor = pad_wave([1.2, 0.0, 1.2], [100, 100])
    behavioural = pad_wave([1.2, 0.0, 1.2], [110, 125])
    figures = ibis.near_end_figures(FINE_T, transistor, behavioural, EDGES_S, STOP_S)
    assert figures["falling"]["edge_error_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["rising"]["edge_error_pct"] == pytest.approx(25, rel=1e-3)


def test_wave_error_is_the_rms_difference_over_the_step():
    transistor = pad_wave([0.2, 1.0, 0.2], [100, 100])
    behavioural = transistor.copy()
    # 8 mV for a quarter of the rising edge's 1 ns window, after the edge: 0.5% rms of 0.8 V
    bump = (FINE_T >= 1.5e-9) & (FINE_T < 1.75e-9)
    behavioural[bump] += 8e-3
    figures = ibis.near_end_figures(FINE_T, transistor, behavioural, EDGES_S, STOP_S)
    assert figures["rising"]["wave_error_pct"] == pytest.approx(0.5, rel=0.01)
    assert figures["falling"]["wave_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["rising"]["edge_error_pct"] == pytest.approx(0, abs=1e-6)


def test_an_echo_leaves_the_incident_step_to_be_timed():
    # incident step to 85% in 50 ps, the echo's step to 100% 260 ps later
    echo = 260e-12
    times, values = [0.0], [0.0]
    for start, (low, high) in zip(EDGES_S, ((0.0, 1.0), (1.0, 0.0))):
        incident = low + 0.85 * (high - low)
        at = start + DELAY_S
        times += [at, at + 50e-12, at + 25e-12 + echo, at + 75e-12 + echo]
        values += [low, incident, incident, high]
    pad = np.interp(FINE_T, times, values)
    full = ibis.near_end_figures(FINE_T, pad, pad, EDGES_S, STOP_S)
    incident = ibis.near_end_figures(FINE_T, pad, pad, EDGES_S, STOP_S, echo=echo)
    assert full["rising"]["ps"] == pytest.approx(50 * (0.8 - 0.2) / 0.85, rel=1e-3)
    assert incident["rising"]["ps"] == pytest.approx(30, rel=1e-3)
    assert incident["falling"]["ps"] == pytest.approx(30, rel=1e-3)


def load_figures(wave, edge):
    return {"rising": {"step_mv": 600, "wave_error_pct": wave[0], "ps": 40, "ibis_ps": 44, "edge_error_pct": edge[0]},
            "falling": {"step_mv": 620, "wave_error_pct": wave[1], "ps": 50, "ibis_ps": 45, "edge_error_pct": edge[1]}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_over_loads_and_edges_in_both_orders(order):
    loads = [("terminated_line", load_figures((0.9, 0.4)[::order], (19, 12)[::order])),
             ("series_capacitor", load_figures((0.1, 2.1)[::order], (0.8, 23)[::order]))][::order]
    figures = ibis.unlike_figures(dict(loads))
    assert figures["terminated_line_wave_error_pct"] == 0.9
    assert figures["terminated_line_edge_error_pct"] == 19
    assert figures["series_capacitor_wave_error_pct"] == 2.1
    assert figures["series_capacitor_edge_error_pct"] == 23
    assert figures["unlike_wave_error_pct"] == 2.1
    assert figures["unlike_edge_error_pct"] == 23
    assert figures["terminated_line_step_mv"] == 600


def test_near_end_figures_refuse_garbled_waveforms():
    good = pad_wave([0.0, 1.2, 0.0], [100, 100])
    with pytest.raises(ibis.IbisError, match="not finite"):
        ibis.near_end_figures(FINE_T, good, np.where(FINE_T > 2e-9, np.nan, good), EDGES_S, STOP_S)
    with pytest.raises(ibis.IbisError, match="differ in shape"):
        ibis.near_end_figures(FINE_T, good, good[:-1], EDGES_S, STOP_S)
    with pytest.raises(ibis.IbisError, match="runs backwards"):
        ibis.near_end_figures(FINE_T[::-1], good, good, EDGES_S, STOP_S)
    with pytest.raises(ibis.IbisError, match="not in order"):
        ibis.near_end_figures(FINE_T, good, good, EDGES_S[::-1], STOP_S)
    with pytest.raises(ibis.IbisError, match="not in order"):
        ibis.near_end_figures(FINE_T, good, good, EDGES_S, 6e-9)
    with pytest.raises(ibis.IbisError, match="moves by 0 mV"):
        ibis.near_end_figures(FINE_T, np.full_like(FINE_T, 0.6), good, EDGES_S, STOP_S)
    with pytest.raises(ibis.IbisError, match="does not follow"):
        ibis.near_end_figures(FINE_T, good, 1.2 - good, EDGES_S, STOP_S)
    with pytest.raises(ibis.IbisError, match="two rising edges"):
        ibis.near_end_figures(FINE_T, pad_wave([0.0, 0.6, 1.2], [100, 100]), pad_wave([0.0, 0.6, 1.2], [100, 100]),
                              EDGES_S, STOP_S)
    with pytest.raises(ibis.IbisError, match="no incident level"):
        ibis.near_end_figures(FINE_T, good, good, EDGES_S, STOP_S, echo=100e-12)


def test_unlike_figures_refuse_a_missing_edge_or_load():
    with pytest.raises(ibis.IbisError, match="no load"):
        ibis.unlike_figures({})
    with pytest.raises(ibis.IbisError, match="one rising and one falling"):
        ibis.unlike_figures({"series_capacitor": {"rising": load_figures((1, 1), (1, 1))["rising"]}})


def test_unlike_deck_holds_both_loads_and_drivers(own):
    setting = Setting(run_dir=Path("unused"))
    deck = ibis.unlike_deck(setting, own.models[ibis.TX_MODEL], "typ")
    assert "z0=35 td=130p" in deck
    assert "r_termination_tr_terminated_line far_tr_terminated_line half 50" in deck
    assert "c_load_ib_series_capacitor load_ib_series_capacitor 0 1e-12" in deck
    assert deck.count("vdd 0 tx_driver") == 2
    assert deck.count("c_comp_") == 2


# the planted wrong file of the fault check

WRONG_FILE_PATCH = ROOT / "tests/faults/ibis_wrong_file.patch"
WRONG_FILE_HEADER = """\
Deliberate test bug, planted only in a copy of the project for the fault check.
The driver's C_comp is three times its value and its pull-up and pull-down tables
are 0.6 times theirs, in every column. The weights that the behavioural driver
solves from the 50 ohm fixtures undo the tables' scale in any load, but not
C_comp's, so into 1 pF behind 50 ohm the rows ibis_unlike_capacitor_wave and
ibis_unlike_capacitor_edge fail. ibis_table fails as well.
Written by wrong_file_patch() in tests/test_ibis.py from ibis/pitar.ibs.

"""


def wrong_file(text, c_comp_scale=3.0, drive_scale=0.6):
    """The file with the driver's C_comp and its pull-up and pull-down currents scaled, written as make ibis writes."""
    lines, model, table = [], None, None
    for line in text.splitlines():
        content = line.split("|", 1)[0].strip()
        if content.startswith("["):
            keyword = content[1:content.index("]")]
            table = keyword in ("Pulldown", "Pullup")
            if keyword == "Model":
                model = content.split()[-1]
        elif model == ibis.TX_MODEL and content.startswith("C_comp"):
            values = [ibis.parse_number(field) * c_comp_scale for field in content.split()[1:]]
            line = "C_comp      " + "".join(f" {ibis.ibis_number(value):>11}" for value in values)
        elif model == ibis.TX_MODEL and table and content:
            voltage, *currents = content.split()
            line = f"{voltage:>9}" + "".join(f" {ibis.ibis_number(ibis.parse_number(value) * drive_scale):>11}"
                                             for value in currents)
        lines.append(line)
    return "\n".join(lines) + "\n"


def wrong_file_patch():
    text = FILE.read_text()
    diff = difflib.unified_diff(text.splitlines(keepends=True), wrong_file(text).splitlines(keepends=True),
                                "a/ibis/pitar.ibs", "b/ibis/pitar.ibs")
    return WRONG_FILE_HEADER + "".join(diff)


def test_wrong_file_patch_is_written_from_the_committed_file():
    # After make ibis writes the file anew: python3 tests/test_ibis.py writes the patch anew.
    assert WRONG_FILE_PATCH.read_text() == wrong_file_patch()


def test_wrong_file_scales_only_what_it_says(own, tmp_path):
    path = tmp_path / "wrong.ibs"
    path.write_text(wrong_file(FILE.read_text()))
    wrong = ibis.read_ibis(path)
    driver, right = wrong.models[ibis.TX_MODEL], own.models[ibis.TX_MODEL]
    assert driver.c_comp == pytest.approx(3 * right.c_comp, rel=1e-3)
    for name in ("pullup", "pulldown"):
        assert driver.tables[name][0] == pytest.approx(right.tables[name][0], abs=1e-12)
        scale = np.max(np.abs(right.tables[name][1]))
        assert np.max(np.abs(driver.tables[name][1] - 0.6 * right.tables[name][1])) < 1e-3 * scale
    for name in ("gnd_clamp", "power_clamp"):
        assert np.array_equal(driver.tables[name][1], right.tables[name][1])
    assert np.array_equal(wrong.models[ibis.RX_MODEL].c_comp, own.models[ibis.RX_MODEL].c_comp)
    assert [wave.v.tolist() for wave in driver.waveforms] == [wave.v.tolist() for wave in right.waveforms]


if __name__ == "__main__":
    WRONG_FILE_PATCH.write_text(wrong_file_patch())

"""Supply grid solver against lines and vias with known answers, and its refusals."""

import dataclasses
import math

import numpy as np
import pytest

from pitar import supply_grid
from pitar.supply_grid import METALS, VIAS, SupplyGridError, parse_currents, parse_geometry, solve

M1_OHM = 0.110
M2_OHM = 0.088

# a 100 um Metal1 rail, 1 um wide, its whole length loaded: R = 11 ohm end to end at tt
BOTH_ENDS = """
wire 0 vdd m1 0 0 100 0 1
pin vdd m1 0 0
pin vdd m1 100 0
load a 0 vdd 0 100 0
"""
ONE_END = """
wire 0 vdd m1 0 0 100 0 1
pin vdd m1 0 0
load a 0 vdd 0 100 0
"""


def grid(text, currents, corner="tt", temp=25.0):
    return solve(parse_geometry(text, "case"), currents, corner, temp)


def test_line_fed_at_both_ends():
    amps = 1e-3
    result = grid(BOTH_ENDS, {("a", "vdd"): amps}).rows["0"]
    resistance = M1_OHM * 100 / 1
    assert result.drop_v == pytest.approx(amps * resistance / 8, rel=1e-9)
    assert result.drop_xy[0] == pytest.approx(50.0)
    assert result.wire.current_a == pytest.approx(amps / 2, rel=1e-9)
    assert result.wire.limit_a == pytest.approx(1e-3)


def test_line_fed_at_one_end():
    amps = 1e-3
    result = grid(ONE_END, {("a", "vdd"): amps}).rows["0"]
    assert result.drop_v == pytest.approx(amps * M1_OHM * 100 / 2, rel=1e-9)
    assert result.drop_xy[0] == pytest.approx(100.0)
    assert result.wire.current_a == pytest.approx(amps, rel=1e-9)
    assert (result.wire.x, result.wire.y) == (0.0, 0.0)


def test_nodes_along_a_loaded_line_leave_its_answer():
    # the rail cut into pieces by a crossing strap, a second load line and a joined rail of its own
    text = """
wire 0 vdd m1 0 0 37 0 1
wire 0 vdd m1 37 0 100 0 1
wire 0 vdd m1 61 -3 61 3 1
pin vdd m1 0 0
pin vdd m1 100 0
load a 0 vdd 0 22.5 0
load a 0 vdd 22.5 100 0
"""
    amps = 2e-3
    result = grid(text, {("a", "vdd"): amps}).rows["0"]
    assert result.drop_v == pytest.approx(amps * M1_OHM * 100 / 8, rel=1e-9)
    assert result.wire.current_a == pytest.approx(amps / 2, rel=1e-9)


def test_vss_rises_as_vdd_falls():
    text = ONE_END.replace("vdd", "vss")
    result = grid(text, {("a", "vss"): 1e-3}).rows["0"]
    assert result.drop_v == pytest.approx(1e-3 * M1_OHM * 100 / 2, rel=1e-9)
    assert result.drop_net == "vss"


# a rail fed through a via stack at its left end from a Metal2 strap whose top is the pin
VIA_STACK = """
wire 0 vdd m1 0 0 100 0 1
via 0 vdd v1 0 0 {cuts}
wire grid vdd m2 0 0 0 10 1
pin vdd m2 0 10
load a 0 vdd 0 100 0
"""


@pytest.mark.parametrize("cuts", [1, 4])
def test_cuts_share_the_current(cuts):
    amps = 1e-3
    solution = grid(VIA_STACK.format(cuts=cuts), {("a", "vdd"): amps})
    via = solution.rows["0"].via
    assert via.current_a == pytest.approx(amps / cuts, rel=1e-9)
    assert via.limit_a == pytest.approx(0.4e-3)
    assert via.cuts == cuts
    expected = amps * (M2_OHM * 10 + 9.0 / cuts + M1_OHM * 100 / 2)
    assert solution.rows["0"].drop_v == pytest.approx(expected, rel=1e-9)
    # the strap is the grid's own row, with no load: its drop is the top of the via
    assert solution.rows["grid"].drop_v == pytest.approx(amps * M2_OHM * 10, rel=1e-9)
    assert solution.rows["grid"].wire.current_a == pytest.approx(amps, rel=1e-9)


def test_loads_and_vias_must_land_on_their_metal():
    text = """
wire 0 vdd m5 0 0 10 0 1
via 0 vdd v5 0 0 2
wire grid vdd m6 0 0 0 20 2
pin vdd m6 0 20
load a 0 vdd 0 10 0
"""
    # a load on Metal5 is not on Metal1
    with pytest.raises(SupplyGridError, match="no vdd Metal1 wire"):
        grid(text, {("a", "vdd"): 1e-3})
    text = text.replace("m5 0 0 10 0 1", "m1 0 0 10 0 1").replace("v5", "v1")
    with pytest.raises(SupplyGridError, match="meets no vdd wire on its upper metal m2"):
        grid(text, {("a", "vdd"): 1e-3})
    assert VIAS["v5"].limit_ma == 1.4
    assert VIAS["v5"].cut_ohm == (2.2, 1.0, 4.0)


def test_limit_follows_the_width():
    assert METALS["m1"].limit_a(0.16) == pytest.approx(0.36e-3)
    assert METALS["m1"].limit_a(0.30) == pytest.approx(0.36e-3)
    assert METALS["m1"].limit_a(0.44) == pytest.approx(0.44e-3)
    assert METALS["m2"].limit_a(0.25) == pytest.approx(0.6e-3)
    assert METALS["m3"].limit_a(0.50) == pytest.approx(1.0e-3)
    assert METALS["m6"].limit_a(2.40) == pytest.approx(36e-3)


def test_a_narrow_wire_with_less_current_can_be_the_worst():
    # two rails of one row, each fed at its left end: 1.5 mA in 2 um (0.75 of 2 mA) against
    # 0.3 mA in 0.3 um, whose limit is the narrow lines' 0.36 mA (0.83)
    text = """
wire 0 vdd m1 0 0 100 0 2
pin vdd m1 0 0
load wide 0 vdd 0 100 0
wire 0 vdd m1 0 10 100 10 0.3
pin vdd m1 0 10
load narrow 0 vdd 0 100 10
"""
    solution = grid(text, {("wide", "vdd"): 1.5e-3, ("narrow", "vdd"): 0.3e-3})
    worst = solution.rows["0"].wire
    assert worst.current_a == pytest.approx(0.3e-3, rel=1e-9)
    assert worst.limit_a == pytest.approx(0.36e-3)
    assert worst.width_um == 0.3
    assert worst.ratio == pytest.approx(0.3 / 0.36)
    # the narrow rail's drop (5.5 mV) is also larger than the wide one's (4.1 mV)
    assert solution.rows["0"].drop_v == pytest.approx(0.3e-3 * M1_OHM * 100 / 0.3 / 2, rel=1e-9)
    assert solution.rows["0"].drop_xy == (100.0, 10.0)


def test_a_wire_narrower_than_its_limit_covers_is_refused():
    with pytest.raises(SupplyGridError, match="case:2: Metal1 0.15 um wide"):
        parse_geometry("\nwire 0 vdd m1 0 0 10 0 0.15\n", "case")
    with pytest.raises(SupplyGridError, match="case:1: Metal3 0.18 um wide"):
        parse_geometry("wire 0 vdd m3 0 0 10 0 0.18\n", "case")
    with pytest.raises(SupplyGridError, match="TopMetal1 1.5 um wide"):
        parse_geometry("wire grid vdd m6 0 0 10 0 1.5\n", "case")


TWO_ROWS = """
wire 0 vdd m1 0 0 100 0 1
pin vdd m1 0 0
load first 0 vdd 0 100 0
wire 1 vdd m1 0 10 100 10 1
pin vdd m1 0 10
load second 1 vdd 0 100 10
"""


@pytest.mark.parametrize("larger", ["first", "second"])
def test_worst_of_unequal_rows_in_both_orders(larger):
    smaller = "second" if larger == "first" else "first"
    solution = grid(TWO_ROWS, {(larger, "vdd"): 3e-3, (smaller, "vdd"): 1e-3})
    row = {"first": "0", "second": "1"}
    assert solution.rows[row[larger]].wire.current_a == pytest.approx(3e-3)
    assert solution.rows[row[smaller]].wire.current_a == pytest.approx(1e-3)
    assert solution.rows[row[larger]].drop_v == pytest.approx(3e-3 * M1_OHM * 100 / 2)
    assert solution.rows[row[smaller]].drop_v == pytest.approx(1e-3 * M1_OHM * 100 / 2)
    assert solution.worst_wire().current_a == pytest.approx(3e-3)
    assert solution.worst_wire().y == (0.0 if larger == "first" else 10.0)
    assert solution.worst_drop_v() == pytest.approx(3e-3 * M1_OHM * 100 / 2)


@pytest.mark.parametrize("first_cuts, second_cuts", [(1, 3), (3, 1)])
def test_worst_via_of_unequal_rows_in_both_orders(first_cuts, second_cuts):
    text = VIA_STACK.format(cuts=first_cuts) + f"""
wire 1 vdd m1 0 20 100 20 1
via 1 vdd v1 0 20 {second_cuts}
wire grid vdd m2 0 20 0 30 1
pin vdd m2 0 30
load b 1 vdd 0 100 20
"""
    solution = grid(text, {("a", "vdd"): 1e-3, ("b", "vdd"): 1e-3})
    assert solution.rows["0"].via.current_a == pytest.approx(1e-3 / first_cuts)
    assert solution.rows["1"].via.current_a == pytest.approx(1e-3 / second_cuts)
    assert solution.worst_via().cuts == 1
    assert solution.worst_via().line == (3 if first_cuts == 1 else 9)
    assert solution.worst_via().ratio == pytest.approx(1 / 0.4)


@pytest.mark.parametrize("corner, temp, m1, m2, cut", [
    ("tt", 25.0, 0.110, 0.088, 9.0),
    ("ss", 125.0, 0.135, 0.103, 20.0),
    ("ff", -40.0, 0.085, 0.073, 5.0),
    ("tt", 125.0, 0.110, 0.088, 9.0),
])
def test_corner_and_temperature_scale_metal_and_vias(corner, temp, m1, m2, cut):
    amps = 1e-3
    solution = grid(VIA_STACK.format(cuts=2), {("a", "vdd"): amps}, corner, temp)
    scale = 1 + 0.003 * (temp - 25)
    expected = amps * (m2 * scale * 10 + cut / 2 + m1 * scale * 100 / 2)
    assert solution.rows["0"].drop_v == pytest.approx(expected, rel=1e-9)


def test_metal_scales_by_three_per_mille_a_kelvin():
    cold = grid(ONE_END, {("a", "vdd"): 1e-3}, "tt", 25.0).rows["0"].drop_v
    hot = grid(ONE_END, {("a", "vdd"): 1e-3}, "tt", 75.0).rows["0"].drop_v
    assert hot / cold == pytest.approx(1.15, rel=1e-9)


def test_joined_wires_touch_and_cross():
    # an L of two Metal1 wires joined at the corner, each 10 um: the far end sees both
    text = """
wire 0 vdd m1 0 0 10 0 1
wire 0 vdd m1 10 0 10 10 1
pin vdd m1 10 10
load a 0 vdd 0 10 0
"""
    drop = grid(text, {("a", "vdd"): 1e-3}).rows["0"].drop_v
    assert drop == pytest.approx(1e-3 * M1_OHM * 10 + 1e-3 * M1_OHM * 10 / 2, rel=1e-9)


def test_load_over_a_wire_end_is_drawn_at_that_end():
    text = """
wire 0 vdd m1 0.5 0 10 0 1
pin vdd m1 10 0
load a 0 vdd 0 10 0
"""
    # one twentieth of the load stands on the wire's end cap, at x 0.5
    amps = 1e-3
    drop = grid(text, {("a", "vdd"): amps}).rows["0"].drop_v
    density = amps / 10
    expected = M1_OHM * (density * 9.5 ** 2 / 2 + density * 0.5 * 9.5)
    assert drop == pytest.approx(expected, rel=1e-9)


def test_currents_round_trip(tmp_path):
    currents = {("chain.tap3", "vdd"): 1.5e-4, ("chain.tap3", "vss"): 1.25e-4}
    path = tmp_path / "currents.txt"
    supply_grid.write_currents(path, currents, "two lines\nof heading")
    assert supply_grid.read_currents(path) == pytest.approx(currents)
    assert path.read_text().startswith("# two lines\n# of heading\n")


def test_command_line_prints_its_table(tmp_path, capsys):
    geometry = tmp_path / "geometry.txt"
    geometry.write_text(VIA_STACK.format(cuts=2))
    currents = tmp_path / "currents.txt"
    currents.write_text("a vdd 1e-3\n")
    assert supply_grid.main([str(geometry), str(currents), "--corner", "ss", "--temp", "125"]) == 0
    out = capsys.readouterr().out
    assert "corner ss, 125 C" in out
    assert "v1 x2, line 3" in out
    assert supply_grid.main([str(geometry), str(tmp_path / "none.txt")]) == 1


# refusals

@pytest.mark.parametrize("text, message", [
    ("wire 0 vdd m7 0 0 10 0 1\n", "unknown metal 'm7'"),
    ("wire 0 vdd m1 0 0 10 0 1\nvia 0 vdd v6 0 0 1\n", "unknown via 'v6'"),
    ("wire 5 vdd m1 0 0 10 0 1\n", "unknown row '5'"),
    ("wire 0 vcc m1 0 0 10 0 1\n", "unknown net 'vcc'"),
    ("wire 0 vdd m1 0 0 10 1 1\n", "not parallel to an axis"),
    ("wire 0 vdd m1 3 3 3 3 1\n", "has no length"),
    ("wire 0 vdd m1 0 0 10 0\n", "takes 8 fields, not 7"),
    ("wire 0 vdd m1 0 0 ten 0 1\n", "'ten' is not a number"),
    ("wire 0 vdd m1 0 0 nan 0 1\n", "'nan' is not finite"),
    ("strap 0 vdd m1 0 0 10 0 1\n", "unknown record 'strap'"),
    ("wire 0 vdd m1 0 0 10 0 1\nvia 0 vdd v1 0 0 0\n", "'0' is not a number of cuts"),
    ("wire 0 vdd m1 0 0 10 0 1\nload a 0 vdd 5 5 0\n", "X1 must lie right of its X0"),
    ("wire 0 vdd m1 0 0 10 0 1\n", "no load"),
    ("# nothing\n", "no wire"),
])
def test_garbled_geometry_is_refused(text, message):
    with pytest.raises(SupplyGridError, match=message):
        parse_geometry(text, "case")


def test_a_via_that_joins_nothing_names_its_line():
    text = ONE_END + "wire grid vdd m2 50 0 50 10 1\nvia 0 vdd v1 20 0 2\n"
    with pytest.raises(SupplyGridError, match=r"case:6: the via at \(20, 0\) meets no vdd wire on its upper metal m2"):
        grid(text, {("a", "vdd"): 1e-3})
    text = ONE_END + "wire grid vdd m2 50 0 50 10 1\nvia 0 vdd v1 50 5 2\n"
    with pytest.raises(SupplyGridError, match="case:6: .* lower metal m1"):
        grid(text, {("a", "vdd"): 1e-3})


def test_a_floating_piece_is_named():
    text = ONE_END + "wire grid vdd m2 50 5 50 15 1\n"
    with pytest.raises(SupplyGridError, match="case:5: vdd is floating there: the m2 wire on line 5"):
        grid(text, {("a", "vdd"): 1e-3})
    # a rail with no pin at all
    with pytest.raises(SupplyGridError, match="reaches no vdd pin"):
        grid(ONE_END.replace("pin vdd m1 0 0\n", ""), {("a", "vdd"): 1e-3})


def test_a_pin_and_a_load_off_their_wires_are_refused():
    with pytest.raises(SupplyGridError, match=r"case:3: the pin at \(0, 5\) is on no vdd wire of m1"):
        grid(ONE_END.replace("pin vdd m1 0 0", "pin vdd m1 0 5"), {("a", "vdd"): 1e-3})
    with pytest.raises(SupplyGridError, match="case:4: the load of a has no vdd Metal1 wire at y 0 between x 100.5 and 120"):
        grid(ONE_END.replace("load a 0 vdd 0 100 0", "load a 0 vdd 0 120 0"), {("a", "vdd"): 1e-3})


def test_a_short_between_the_nets_is_refused():
    text = ONE_END + "wire 0 vss m1 50 0 50 10 0.5\npin vss m1 50 10\n"
    with pytest.raises(SupplyGridError, match="case:2: the vdd wire touches the vss wire on line 5"):
        grid(text, {("a", "vdd"): 1e-3})


@pytest.mark.parametrize("currents, message", [
    ({("a", "vdd"): math.nan}, "not finite"),
    ({}, "no current for a on vdd"),
    ({("a", "vdd"): 1e-3, ("b", "vdd"): 1e-3}, "a current for a load the geometry does not have: b on vdd"),
    ({("a", "vss"): 1e-3}, "no current for a on vdd"),
])
def test_currents_that_do_not_match_the_loads_are_refused(currents, message):
    with pytest.raises(SupplyGridError, match=message):
        grid(ONE_END, currents)


@pytest.mark.parametrize("text, message", [
    ("a vdd nan\n", "'nan' is not finite"),
    ("a vdd\n", "expected GROUP NET AMPS"),
    ("a vdd 1e-3\na vdd 2e-3\n", "a second current for a on vdd"),
    ("a vxx 1e-3\n", "unknown net"),
    ("# none\n", "no current"),
])
def test_garbled_currents_are_refused(text, message):
    with pytest.raises(SupplyGridError, match=message):
        parse_currents(text, "currents")


def test_unknown_corner_and_missing_files_are_refused(tmp_path):
    with pytest.raises(SupplyGridError, match="no wiring resistance for corner 'sf'"):
        grid(ONE_END, {("a", "vdd"): 1e-3}, "sf")
    with pytest.raises(SupplyGridError, match="missing geometry"):
        supply_grid.read_geometry(tmp_path / "none.txt")
    with pytest.raises(SupplyGridError, match="missing currents"):
        supply_grid.read_currents(tmp_path / "none.txt")


def test_a_singular_or_non_finite_solution_raises():
    floating = supply_grid.Network(
        net="vdd", node_count=2, pins=np.zeros(0, dtype=np.int64), node_xy=np.zeros((2, 2)),
        node_wire=np.zeros(2, dtype=np.int64), segment_nodes=np.array([[0, 1]]), segment_ohm=np.array([1.0]),
        segment_length=np.array([1.0]), segment_wire=np.zeros(1, dtype=np.int64), segment_loads=[[]], end_loads=[],
        via_nodes=np.zeros((0, 2), dtype=np.int64), via_ohm=np.zeros(0), via_index=np.zeros(0, dtype=np.int64))
    with pytest.raises(SupplyGridError, match="no solution"):
        supply_grid._solve_drops(floating, np.array([1e-3, 0.0]))
    fed = dataclasses.replace(floating, pins=np.array([0]))
    assert supply_grid._solve_drops(fed, np.array([0.0, 1e-3]))[1] == pytest.approx(1e-3)
    with pytest.raises(SupplyGridError, match="not finite"):
        supply_grid._solve_drops(fed, np.array([0.0, np.nan]))

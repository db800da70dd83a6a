"""Group of every delay-line transistor, the netlist split onto group supplies, and the bench's averages."""

from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from pitar import dcdl_supply, supply_grid
from pitar.dcdl_supply import (GROUPS, SupplyBenchError, code_levels, device_group, group_currents, held_circuit,
                               split_supplies, subcircuit, window_average)
from pitar.spicerun import Setting

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/dcdl_merged.spice"


@pytest.mark.parametrize("drain, gate, source, group", [
    ("t[12]", "h[11]", "vdd", "chain.tap12"),
    ("vss", "t[5]", "b[5]", "chain.tap5"),
    ("vdd", "h[15]", "xtap[15]_dummy", "chain.tap15"),
    ("vdd", "ina", "lead", "chain.input"),
    ("tail", "t[15]", "vss", "chain.tail"),
    ("x1[5]", "selb[0]", "xmux1[5]_n0", "mux1.5"),
    ("x2[0]", "selp[1]", "xmux2[0]_n1", "mux2.0"),
    ("x4", "selp[3]", "xmux4_n1", "mux4.0"),
    ("vdd", "x2[3]", "xmux3[1]_p1", "mux3.1"),
    ("x3[1]", "x2[2]", "vss", "mux3.1"),
    ("selb[2]", "sel2", "vdd", "sel2"),
    ("f1", "x4", "vss", "drive0"),
    ("f2", "f1", "vdd", "drive1"),
    # the fine unit's switch sits between f2 and its own load: the instance's net wins
    ("f2", "xfine[3]_enp", "xfine[3]_load2", "fine3"),
    ("vdd", "fine4", "xfine[4]_enb", "fine4"),
    ("out", "xsplit_nb", "vdd", "split"),
    ("xsplit_nb", "vss", "xsplit_g", "split"),
    # MOS capacitors go by their gate
    ("vdd", "xfine[2]_load1", "vdd", "fine2"),
    ("vss", "f2", "vss", "drive1"),
])
def test_device_group(drain, gate, source, group):
    assert device_group(drain, gate, source) == group
    assert device_group(source, gate, drain) == group


@pytest.mark.parametrize("drain, gate, source, message", [
    ("net7", "a", "vdd", "net7 maps to no group"),
    ("vdd", "n9", "vdd", "n9 maps to no group"),
    ("t[3]", "a", "x1[1]", "map to different groups"),
    ("xfine[1]_load1", "a", "xsplit_g", "name more than one instance"),
    ("x1[8]", "a", "vss", "mux1.8, which is not a group"),
    ("t[16]", "a", "vss", "chain.tap16, which is not a group"),
])
def test_device_group_refuses(drain, gate, source, message):
    with pytest.raises(SupplyBenchError, match=message):
        device_group(drain, gate, source)


SMALL = """* two groups
.subckt dcdl in out
+ vdd vss
X0 ina in vdd vdd sg13_lv_pmos w=1u l=0.2u m=2 ad=1p as=1p pd=1u ps=1u
X1 ina in vss vss sg13_lv_nmos w=1u l=0.2u m=2 ad=1p as=1p pd=1u ps=1u
X2 vdd ina vdd vdd sg13_lv_pmos w=1u l=0.2u ad=1p as=1p pd=1u ps=1u
X3 out ina vss vss sg13_lv_nmos w=1u l=0.2u ad=1p as=1p pd=1u ps=1u
X4 out vss outb vdd sg13_lv_pmos w=1u l=0.2u ad=1p as=1p pd=1u ps=1u
Cw0 ina vdd 1f
Cw1 out vss 2f
.ends dcdl
"""


def test_split_moves_supply_terminals_and_keeps_gates_and_capacitors():
    text, counts = split_supplies(subcircuit(SMALL, "dcdl"), groups=("chain.input", "split"))
    lines = text.splitlines()
    assert lines[0] == ".subckt dcdl_supply in out vdd vss vdd_chain_input vss_chain_input vdd_split vss_split"
    assert counts == {"chain.input": 3, "split": 2}
    devices = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("X")}
    assert devices["X0"] == ["ina", "in", "vdd_chain_input", "vdd_chain_input", "sg13_lv_pmos"]
    assert devices["X1"] == ["ina", "in", "vss_chain_input", "vss_chain_input", "sg13_lv_nmos"]
    assert devices["X2"] == ["vdd_chain_input", "ina", "vdd_chain_input", "vdd_chain_input", "sg13_lv_pmos"]
    assert devices["X3"] == ["out", "ina", "vss_split", "vss_split", "sg13_lv_nmos"]
    # a gate on a rail stays there; the bulk moves
    assert devices["X4"] == ["out", "vss", "outb", "vdd_split", "sg13_lv_pmos"]
    assert "Cw0 ina vdd 1f" in lines and "Cw1 out vss 2f" in lines
    assert "m=2" in next(line for line in lines if line.startswith("X0"))
    assert lines[-1] == ".ends dcdl_supply"


def test_split_refuses_a_group_without_devices_and_unknown_elements():
    with pytest.raises(SupplyBenchError, match="no transistor in group sel0"):
        split_supplies(subcircuit(SMALL, "dcdl"), groups=("chain.input", "split", "sel0"))
    with pytest.raises(SupplyBenchError, match="belongs to split, which the copy has no nets"):
        split_supplies(subcircuit(SMALL, "dcdl"), groups=("chain.input",))
    resistor = SMALL.replace("Cw1 out vss 2f", "R1 out vss 1k")
    with pytest.raises(SupplyBenchError, match="neither a transistor nor a capacitor"):
        split_supplies(subcircuit(resistor, "dcdl"), groups=("chain.input", "split"))
    stray = SMALL.replace("X3 out ina", "X3 n5 ina")
    with pytest.raises(SupplyBenchError, match="X3: net n5 maps to no group"):
        split_supplies(subcircuit(stray, "dcdl"), groups=("chain.input", "split"))
    with pytest.raises(SupplyBenchError, match="defines .subckt dcdl2 0 times"):
        subcircuit(SMALL, "dcdl2")
    with pytest.raises(SupplyBenchError, match="has no .ends"):
        subcircuit(SMALL.replace(".ends dcdl", ""), "dcdl")


def test_every_extracted_transistor_maps_to_a_group():
    assert EXTRACTED.is_file(), f"make layout writes {EXTRACTED}"
    lines = subcircuit(EXTRACTED.read_text(), "dcdl")
    text, counts = split_supplies(lines)
    assert sum(counts.values()) == 372
    assert set(counts) == set(GROUPS) and len(GROUPS) == 47
    expected = {"chain.input": 4, "chain.tail": 2, "drive0": 2, "drive1": 2, "split": 14}
    expected |= {f"chain.tap{k}": 8 for k in range(16)} | {f"fine{k}": 12 for k in range(7)}
    expected |= {f"sel{b}": 4 for b in range(4)}
    expected |= {group: 8 for group in GROUPS if group.startswith("mux")}
    assert counts == expected
    # no transistor keeps a supply terminal on the line's own vdd or vss
    for line in text.splitlines():
        if line.startswith("X"):
            drain, _, source, bulk = line.split()[1:5]
            assert {drain, source, bulk}.isdisjoint({"vdd", "vss"}), line
    capacitors = Counter(line.split()[0][:1] for line in lines if line[:1] == "C")
    assert Counter(line.split()[0][:1] for line in text.splitlines() if line[:1] == "C") == capacitors


def test_held_circuit_swaps_the_line_alone():
    held = ROOT / "bench/dcdl_held.inc"
    text = held_circuit(held.read_text(), held.parent)
    assert "vdd_line 0 dcdl\n" not in text
    joined = text.replace("\n+ ", " ")
    line = next(line for line in joined.splitlines() if line.startswith("xdut"))
    words = line.split()
    assert words[-1] == "dcdl_supply"
    # name, 14 signal ports, the line's vdd and vss, each group's pair, the subcircuit
    assert words[15:19] == ["line_vdd", "line_vss", "vdd_chain_input", "vss_chain_input"]
    assert len(words) == 1 + 14 + 2 + 2 * len(GROUPS) + 1
    assert f'.include "{(ROOT / "spice/spine.spice").resolve()}"' in text
    assert "xslicer_even data ref out even_q even_qb vdd 0 slicer" in text
    with pytest.raises(SupplyBenchError, match="2 xdut lines"):
        held_circuit(held.read_text() + "\nxdut in sel0 vdd_line 0 dcdl\n", held.parent)
    with pytest.raises(SupplyBenchError, match="not on vdd_line and 0"):
        held_circuit(held.read_text().replace("vdd_line 0 dcdl", "vdd 0 dcdl"), held.parent)


def test_deck_probes_each_group_in_the_direction_of_its_current(tmp_path):
    setting = Setting(run_dir=tmp_path)
    text = dcdl_supply.deck(setting, ".subckt dcdl_supply\n.ends\n", "xdut ...", codes=(0, 127))
    assert "v_vdd_mux2_3 line_vdd vdd_mux2_3 0" in text
    assert "v_vss_mux2_3 vss_mux2_3 line_vss 0" in text
    assert "v_line_vdd vdd_line line_vdd 0" in text and "v_line_vss line_vss 0 0" in text
    assert text.count("\ntran ") == 2 and "wrdata currents_127.txt" in text
    assert "alter vsel3 dc = $&supply" in text and "alter vfine6 dc = 0" in text
    assert text.startswith("* PITAR delay line")


def test_code_levels():
    assert set(code_levels(0).values()) == {0}
    assert set(code_levels(127).values()) == {1}
    levels = code_levels(13)
    assert [levels[f"vsel{bit}"] for bit in range(4)] == [1, 0, 0, 0]
    assert [levels[f"vfine{bit}"] for bit in range(7)] == [1, 1, 1, 1, 1, 0, 0]
    with pytest.raises(SupplyBenchError):
        code_levels(128)


def test_window_average_of_known_waveforms():
    time = np.linspace(0, 10e-9, 2001)
    # 4 mA for a quarter of each 1 ns period
    pulse = np.where((time % 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert window_average(time, pulse, 2e-9, 6e-9) == pytest.approx(1e-3, rel=2e-3)
    # a ramp, with both ends between samples
    assert window_average(time, time, 1.2345e-9, 7.891e-9) == pytest.approx((1.2345e-9 + 7.891e-9) / 2, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(t > 5e-9, np.nan, v)), "not finite"),
    (lambda t, v: (t, v[:-1]), "differ in length"),
    (lambda t, v: (t[::-1], v), "runs backwards"),
])
def test_window_average_refuses_bad_waveforms(change, message):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SupplyBenchError, match=message):
        window_average(*change(time, np.ones_like(time)), 1e-9, 9e-9)
    with pytest.raises(SupplyBenchError, match="not inside the run"):
        window_average(time, np.ones_like(time), 5e-9, 11e-9)


def waves_for(currents, whole=None, time=None):
    """Constant probe currents, and the line's whole current as their sum unless given."""
    names, lines = dcdl_supply.probe_names()
    time = np.linspace(0, 12e-9, 1201) if time is None else time
    waves = {"time": time}
    for key, name in names.items():
        waves[f"i({name})"] = np.full_like(time, currents.get(key, 0.0))
    for supply in ("vdd", "vss"):
        total = sum(amps for (_, net), amps in currents.items() if net == supply)
        waves[f"i({lines[supply]})"] = np.full_like(time, total if whole is None else whole[supply])
    return waves


def test_group_currents_add_up_to_the_line():
    currents = {("chain.tap0", "vdd"): 1.6e-4, ("chain.tap0", "vss"): 1.5e-4,
                ("split", "vdd"): 1.1e-4, ("split", "vss"): 1.2e-4}
    found, totals = group_currents(waves_for(currents))
    assert found[("chain.tap0", "vdd")] == pytest.approx(1.6e-4)
    assert found[("split", "vss")] == pytest.approx(1.2e-4)
    assert found[("fine3", "vdd")] == 0.0
    assert totals == {"vdd": pytest.approx(2.7e-4), "vss": pytest.approx(2.7e-4)}


def test_group_currents_refuse_a_lost_current_an_unsettled_group_and_a_reversed_sign():
    currents = {("chain.tap0", "vdd"): 1.6e-4, ("chain.tap0", "vss"): 1.6e-4}
    with pytest.raises(SupplyBenchError, match="the groups draw 0.16 mA on vdd, the whole line 0.1632 mA"):
        group_currents(waves_for(currents, whole={"vdd": 1.632e-4, "vss": 1.6e-4}))
    with pytest.raises(SupplyBenchError, match="the line draws no current on vss"):
        group_currents(waves_for(currents, whole={"vdd": 1.6e-4, "vss": -1.6e-4}))
    waves = waves_for(currents)
    time = waves["time"]
    # the group's current still rising through the window's first half
    waves["i(v_vdd_chain_tap0)"] = np.where(time < 8e-9, 1.5e-4, 1.6e-4)
    with pytest.raises(SupplyBenchError, match="chain.tap0 has not settled on vdd"):
        group_currents(waves)


def test_larger_code_wins_for_each_group(monkeypatch, tmp_path):
    first = {("chain.tap0", "vdd"): 2e-4, ("chain.tap0", "vss"): 1e-4}
    second = {("chain.tap0", "vdd"): 1e-4, ("chain.tap0", "vss"): 3e-4}
    by_file = {"currents_0.txt": waves_for(first), "currents_127.txt": waves_for(second)}
    monkeypatch.setattr(dcdl_supply, "run", lambda *arguments, **keywords: None)
    monkeypatch.setattr(dcdl_supply, "read_wrdata", lambda path, names: by_file[Path(path).name])
    largest, totals = dcdl_supply.measure(Setting(run_dir=tmp_path), "", "")
    assert largest[("chain.tap0", "vdd")] == pytest.approx(2e-4)
    assert largest[("chain.tap0", "vss")] == pytest.approx(3e-4)
    assert totals[0]["vdd"] == pytest.approx(2e-4) and totals[127]["vss"] == pytest.approx(3e-4)


GEOMETRY = """
wire 0 vdd m1 0 0 100 0 1
via 0 vdd v1 0 0 2
wire grid vdd m2 0 0 0 10 1
pin vdd m2 0 10
load a 0 vdd 0 100 0
wire 1 vdd m1 0 20 100 20 1
pin vdd m1 0 20
load b 1 vdd 0 100 20
"""


def test_figures_name_each_row_and_the_worst():
    geometry = supply_grid.parse_geometry(GEOMETRY, "case")
    currents = {("a", "vdd"): 1e-3, ("b", "vdd"): 0.2e-3}
    found = dcdl_supply.figures(supply_grid.solve(geometry, currents), currents)
    assert found["current_vdd_ma"] == pytest.approx(1.2)
    assert found["row0_wire_ma"] == pytest.approx(1.0) and found["row0_wire_limit_ma"] == pytest.approx(1.0)
    assert found["row0_via_ma"] == pytest.approx(0.5) and found["row0_via_limit_ma"] == pytest.approx(0.4)
    assert found["row1_wire_ma"] == pytest.approx(0.2)
    assert found["grid_wire_ma"] == pytest.approx(1.0) and found["grid_wire_limit_ma"] == pytest.approx(2.0)
    assert found["wire_ratio"] == pytest.approx(1.0)
    assert found["via_ratio"] == pytest.approx(1.25)
    assert found["drop_mv"] == pytest.approx(1.0 * (0.088 * 10 + 4.5 + 0.110 * 100 / 2))
    assert "row1_via_ma" not in found and "grid_via_ma" not in found
    # a grid without a via leaves nothing to judge the vias by
    no_via = GEOMETRY.replace("via 0 vdd v1 0 0 2\n", "").replace("pin vdd m2 0 10", "pin vdd m2 0 10\npin vdd m1 0 0")
    geometry = supply_grid.parse_geometry(no_via, "case")
    with pytest.raises(SupplyBenchError, match="no via"):
        dcdl_supply.figures(supply_grid.solve(geometry, currents), currents)


def test_geometry_must_carry_every_group_and_row():
    lines = [f"wire {row} vdd m1 0 {row} 10 {row} 1" for row in range(5)]
    loads = [f"load {group} 0 {net} 0 10 0" for group in GROUPS for net in ("vdd", "vss")]
    geometry = supply_grid.parse_geometry("\n".join(lines + loads), "case")
    dcdl_supply.check_geometry(geometry)
    with pytest.raises(SupplyBenchError, match="no load for split on vss"):
        dcdl_supply.check_geometry(supply_grid.parse_geometry("\n".join(lines + loads[:-1]), "case"))
    spare = loads + ["load mux5.0 0 vdd 0 10 0"]
    with pytest.raises(SupplyBenchError, match="loads of no group of the line: mux5.0 on vdd"):
        dcdl_supply.check_geometry(supply_grid.parse_geometry("\n".join(lines + spare), "case"))
    with pytest.raises(SupplyBenchError, match="no wire in row 4"):
        dcdl_supply.check_geometry(supply_grid.parse_geometry("\n".join(lines[:4] + loads), "case"))

"""The step bench's copies of the lane's clock loads match the cells' netlists."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^x\w+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (w=\S+ l=\S+ ng=\S+ m=\S+)", re.I)

# copy subcircuit, cell, and the clock nets whose gates the copy holds
COPIES = [
    ("slicer_clock", "slicer", {"clk"}),
    ("div2_clock", "clk_div2", {"clk", "clkb"}),
    ("latch_clock", "latch", {"clk", "clkb"}),
]


def subckt_lines(path, name):
    """Lines of one subcircuit of a SPICE file; a missing one raises."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{path} holds no subcircuit {name}")
    return body.group(0).splitlines()


def gate_devices(lines, gates):
    """Sorted (gate, model, sizes) of the MOSFETs whose gate is one of the nets."""
    found = []
    for line in lines:
        match = DEVICE.match(line)
        if match and match.group(2) in gates:
            found.append((match.group(2), match.group(5), match.group(6)))
    return sorted(found)


def drains_of_clock_inverter(lines):
    """Sorted (model, sizes) of the devices that drive clkb from clk."""
    return sorted(
        (m.group(5), m.group(6))
        for m in map(DEVICE.match, lines)
        if m and m.group(1) == "clkb" and m.group(2) == "clk"
    )


@pytest.mark.parametrize("copy, cell, gates", COPIES)
def test_copy_holds_the_cells_clock_gates(copy, cell, gates):
    netlist = ROOT / f"build/xschem/{cell}.spice"
    assert netlist.exists(), f"make netlists writes {netlist}"
    copied = subckt_lines(ROOT / "bench/lane_loads.inc", copy)
    original = subckt_lines(netlist, cell)
    assert gate_devices(copied, gates) == gate_devices(original, gates)
    assert drains_of_clock_inverter(copied) == drains_of_clock_inverter(original)


def test_a_changed_size_is_seen(tmp_path):
    changed = tmp_path / "lane_loads.inc"
    text = (ROOT / "bench/lane_loads.inc").read_text()
    changed.write_text(text.replace("w=3u l=0.13u ng=2", "w=2u l=0.13u ng=2"))
    original = subckt_lines(ROOT / "build/xschem/slicer.spice", "slicer")
    assert gate_devices(subckt_lines(changed, "slicer_clock"), {"clk"}) != gate_devices(original, {"clk"})


def test_a_missing_copy_fails(tmp_path):
    path = tmp_path / "lane_loads.inc"
    path.write_text(".subckt other clk vdd vss\n.ends other\n")
    with pytest.raises(ValueError):
        subckt_lines(path, "slicer_clock")

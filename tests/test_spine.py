"""Copies of cells that the spine and the step bench hold in place of the cells match the cells."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = re.compile(r"^C \{sg13g2_pr/sg13_lv_([np])mos\.sym\}.*\{name=\S+ l=([\d.]+)u w=([\d.]+)u ")
NETLIST = re.compile(r"^x(\w+)_([np]) \S+ \S+ \S+ \S+ sg13_lv_([np])mos w=([\d.]+)u l=([\d.]+)u ")


def schematic_sizes(path):
    """{'n': (w, l), 'p': (w, l)} of a one-inverter xschem schematic."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = SCHEMATIC.match(line)
        if match:
            kind, length, width = match.groups()
            if kind in sizes:
                raise ValueError(f"{path} holds more than one {kind}mos")
            sizes[kind] = (float(width), float(length))
    if set(sizes) != {"n", "p"}:
        raise ValueError(f"{path} does not hold one nmos and one pmos")
    return sizes


def load_sizes(path):
    """{'in': {...}, 'lead': {...}} of the spine_load subcircuit."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt spine_load .*?^\.ends", text, re.M | re.S)
    if not body:
        raise ValueError(f"{path} holds no spine_load subcircuit")
    sizes = {}
    for line in body.group(0).splitlines():
        match = NETLIST.match(line)
        if match:
            stage, kind, model, width, length = match.groups()
            if kind != model:
                raise ValueError(f"{line}: name and model disagree")
            sizes.setdefault(stage, {})[kind] = (float(width), float(length))
    return sizes


def test_spine_load_copies_the_input_stage_and_lead():
    loads = load_sizes(ROOT / "spice/spine.spice")
    assert loads["in"] == schematic_sizes(ROOT / "xschem/dcdl/dcdl_input.sch")
    assert loads["lead"] == schematic_sizes(ROOT / "xschem/dcdl/dcdl_stage.sch")


def test_a_changed_size_is_seen(tmp_path):
    text = (ROOT / "spice/spine.spice").read_text()
    changed = tmp_path / "spine.spice"
    changed.write_text(re.sub(r"(xin_n \S+ \S+ \S+ \S+ sg13_lv_nmos w=)[\d.]+u", r"\g<1>9.9u", text))
    assert load_sizes(changed)["in"] != schematic_sizes(ROOT / "xschem/dcdl/dcdl_input.sch")


def test_a_schematic_without_a_pair_fails(tmp_path):
    path = tmp_path / "empty.sch"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(ValueError):
        schematic_sizes(path)


def test_a_file_without_the_load_fails(tmp_path):
    path = tmp_path / "spine.spice"
    path.write_text(".subckt spine drive far vdd vss\n.ends spine\n")
    with pytest.raises(ValueError):
        load_sizes(path)


# The buffer that drives the spine in the benches that run the delay line for many codes: its devices,
# with the copy's nets renamed to the receiver's, against the receiver's devices on the same nets.
BUFFER_NETS = {"drive": "clk", "vdd_spine": "vdd", "0": "vss"}
BUFFER_OUTPUTS = {"nclk", "stack", "pre", "clkb", "clk"}
DEVICE = re.compile(r"^x\w+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (w=\S+ l=\S+ ng=\S+ m=\S+)", re.I)

# lane loads of the step bench: copy subcircuit, cell, and the clock nets whose gates the copy holds
LANE_LOADS = [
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


def devices(lines, rename):
    """Sorted (drain, gate, source, bulk, model, sizes) of the MOSFET lines, nets renamed."""
    found = []
    for line in lines:
        match = DEVICE.match(line)
        if match:
            *nets, model, sizes = match.groups()
            found.append((*(rename.get(net, net) for net in nets), model, sizes))
    return sorted(found)


def buffer_devices(path):
    """The spine buffer's devices in the receiver's net names; its held gate input reads as vdd."""
    return devices(Path(path).read_text().splitlines(), BUFFER_NETS)


def receiver_devices(path):
    """The receiver's devices whose drain is one of the buffer's nets, its held node read as vdd."""
    found = devices(subckt_lines(path, "clk_rx"), {"held": "vdd"})
    return [device for device in found if device[0] in BUFFER_OUTPUTS]


def clock_loads(lines, gates):
    """Sorted (gate, model, sizes) of the devices gated by the clock nets, and (model, sizes) of the
    devices that drive clkb from clk."""
    found = devices(lines, {})
    gated = sorted((gate, model, sizes) for _, gate, _, _, model, sizes in found if gate in gates)
    inverter = sorted((model, sizes) for drain, gate, _, _, model, sizes in found if (drain, gate) == ("clkb", "clk"))
    return gated, inverter


def netlist(cell):
    path = ROOT / f"build/xschem/{cell}.spice"
    assert path.exists(), f"make netlists writes {path}"
    return path


def test_spine_buffer_copies_the_receivers_output_stages():
    copy = buffer_devices(ROOT / "bench/spine_buffer.inc")
    assert len(copy) == 10
    assert copy == receiver_devices(netlist("clk_rx"))


def test_a_changed_buffer_size_is_seen(tmp_path):
    text = (ROOT / "bench/spine_buffer.inc").read_text()
    changed = tmp_path / "spine_buffer.inc"
    changed.write_text(text.replace("w=10.0u", "w=11.0u"))
    assert buffer_devices(changed) != receiver_devices(netlist("clk_rx"))


@pytest.mark.parametrize("copy, cell, gates", LANE_LOADS)
def test_lane_load_holds_the_cells_clock_gates(copy, cell, gates):
    copied = clock_loads(subckt_lines(ROOT / "bench/lane_loads.inc", copy), gates)
    assert copied == clock_loads(subckt_lines(netlist(cell), cell), gates)


def test_a_changed_lane_load_size_is_seen(tmp_path):
    changed = tmp_path / "lane_loads.inc"
    text = (ROOT / "bench/lane_loads.inc").read_text()
    assert "w=8u l=0.13u ng=2" in text
    changed.write_text(text.replace("w=8u l=0.13u ng=2", "w=7u l=0.13u ng=2"))
    original = clock_loads(subckt_lines(netlist("slicer"), "slicer"), {"clk"})
    assert clock_loads(subckt_lines(changed, "slicer_clock"), {"clk"}) != original


def test_a_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "lane_loads.inc"
    path.write_text(".subckt other clk vdd vss\n.ends other\n")
    with pytest.raises(ValueError):
        subckt_lines(path, "slicer_clock")

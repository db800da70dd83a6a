"""The spine's copies of the delay-line input match the delay line's schematic."""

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
    text = Path(path).read_text()
    body = re.search(r"^\.subckt clk_rx .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{path} holds no clk_rx subcircuit")
    found = devices(body.group(0).splitlines(), {"held": "vdd"})
    return [device for device in found if device[0] in BUFFER_OUTPUTS]


def test_spine_buffer_copies_the_receivers_output_stages():
    netlist = ROOT / "build/xschem/clk_rx.spice"
    assert netlist.exists(), "make netlists writes build/xschem/clk_rx.spice"
    copy = buffer_devices(ROOT / "bench/spine_buffer.inc")
    assert len(copy) == 10
    assert copy == receiver_devices(netlist)


def test_a_changed_buffer_size_is_seen(tmp_path):
    text = (ROOT / "bench/spine_buffer.inc").read_text()
    changed = tmp_path / "spine_buffer.inc"
    changed.write_text(text.replace("w=10.0u", "w=11.0u"))
    assert buffer_devices(changed) != receiver_devices(ROOT / "build/xschem/clk_rx.spice")

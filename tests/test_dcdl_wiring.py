"""The drawn delay line's two fine nodes carry the same wiring."""

from pathlib import Path

from pitar.wiring import wiring

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/dcdl_merged.spice"

# f2 is f1 inverted and every fine unit loads both, so the layout keeps their fixed wiring equal
MISMATCH_FF = 1.0


def test_fine_nodes_carry_equal_wiring():
    assert NETLIST.is_file(), f"make layout writes {NETLIST}"
    text = NETLIST.read_text()
    f1, f1_partners = wiring(text, "f1")
    f2, _ = wiring(text, "f2")
    largest = ", ".join(f"{name} {farad * 1e15:.2f}" for name, farad in f1_partners[:4])
    assert abs(f1 - f2) * 1e15 <= MISMATCH_FF, (
        f"f1 carries {f1 * 1e15:.2f} fF and f2 {f2 * 1e15:.2f} fF (f1's largest, fF: {largest})")

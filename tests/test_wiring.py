"""A net's wiring capacitance sums every capacitor on it, from either end."""

import pytest

from pitar.wiring import capacitors, main, wiring

# both forms that Magic writes: signoff's Cw lines and Magic's own, with its substrate comment
EXTRACTED = """* cell, extracted by Magic
.subckt cell a y
+ vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
Cw0 a y 1.5e-16
Cw1 y vdd 0.75f
C2 vss a 2.5f $ **FLOATING
Cw3 a 0 4e-16
C4 a vdd 0.05f
.ends
"""


def test_a_capacitor_counts_at_both_ends():
    total, ranked = wiring(EXTRACTED, "y")
    assert total == pytest.approx(0.9e-15)
    assert ranked == [("vdd", pytest.approx(0.75e-15)), ("a", pytest.approx(0.15e-15))]


def test_partners_in_both_orders_and_ground():
    total, ranked = wiring(EXTRACTED, "a")
    assert total == pytest.approx((0.15 + 2.5 + 0.4 + 0.05) * 1e-15)
    assert [name for name, _ in ranked] == ["vss", "0", "y", "vdd"]
    assert dict(ranked)["0"] == pytest.approx(0.4e-15)


def test_parallel_capacitors_add_up():
    total, ranked = wiring(EXTRACTED + "Cw5 vdd y 0.25f\n", "y")
    assert total == pytest.approx(1.15e-15)
    assert ranked[0] == ("vdd", pytest.approx(1.0e-15))


def test_every_capacitor_is_read():
    assert len(capacitors(EXTRACTED)) == 5


def test_an_absent_net_raises():
    with pytest.raises(ValueError, match="f1"):
        wiring(EXTRACTED, "f1")


@pytest.mark.parametrize("bad", [
    "Cw9 a y 1.5x-16",
    "Cw9 a y nan",
    "Cw9 a y",
    "Cw9 a y 1f 2f",
    "Cw9 a a 1f",
    "Cw9 a y -1f",
])
def test_a_garbled_capacitor_raises(bad):
    with pytest.raises(ValueError):
        wiring(EXTRACTED.replace("C4 a vdd 0.05f", bad), "y")


def test_a_netlist_without_capacitors_raises():
    with pytest.raises(ValueError):
        wiring("* empty\n.subckt cell a\n.ends\n", "a")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(EXTRACTED)
    main([str(path), "y", "a"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "y: 0.90 fF to 2 nets"
    assert lines[1].split() == ["vdd", "0.75", "fF"]
    assert lines[3] == "a: 3.10 fF to 4 nets"
    with pytest.raises(SystemExit):
        main([str(path), "y", "f1"])
    with pytest.raises(SystemExit):
        main([str(tmp_path / "missing.spice"), "y"])

"""The merge of an extracted netlist's parallel fingers keeps every net, width and junction."""

import pytest

from pitar.merge_fingers import merge, number

# a chain inverter drawn as two fingers each way round, a one-finger device and a wire capacitor,
# in the form that Magic writes
EXTRACTED = """* dcdl, extracted by Magic
.subckt cell a y vdd vss
X0 vss a y vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.2u pre_layout=0
X1 y a vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.2u pre_layout=0
X2 y a vdd vdd sg13_lv_pmos ad=0.4275p pd=2.63u as=0.765p ps=5.18u w=2.25u l=0.2u pre_layout=0
X3 vdd a y vdd sg13_lv_pmos ad=0.765p pd=5.18u as=0.4275p ps=2.63u w=2.25u l=0.2u pre_layout=0
X4 z y vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
Cw0 a y 1.5e-16
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return {k: v for k, v in (item.split("=") for item in fields[6:])}


def test_fingers_become_one_instance_each():
    text, before, after = merge(EXTRACTED)
    assert (before, after) == (5, 3)
    assert "Cw0 a y 1.5e-16" in text
    found = devices(text)
    assert [d[5] for d in found] == ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"]
    assert [params(d)["m"] for d in found] == ["2", "2", "1"]


def test_areas_follow_the_net_on_each_side():
    text, _, _ = merge(EXTRACTED)
    nmos = devices(text)[0]
    p = params(nmos)
    # the merged drain is the first finger's (vss); the second finger joins vss on its source side
    assert nmos[1:5] == ["vss", "a", "y", "vss"]
    assert number(p["ad"]) == pytest.approx((0.1425e-12 + 0.1425e-12) / 2)
    assert number(p["as"]) == pytest.approx((0.255e-12 + 0.1425e-12) / 2)
    assert number(p["pd"]) == pytest.approx((1.13e-6 + 1.13e-6) / 2)
    assert number(p["ps"]) == pytest.approx((2.18e-6 + 1.13e-6) / 2)
    assert p["w"] == "0.75u" and p["l"] == "0.2u" and p["pre_layout"] == "0"


def test_fingers_of_other_widths_or_gates_stay_apart():
    text, before, after = merge(EXTRACTED.replace("X1 y a vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u",
                                                  "X1 y a vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.7u"))
    assert (before, after) == (5, 4)
    text, before, after = merge(EXTRACTED.replace("X3 vdd a y vdd", "X3 vdd y a vdd"))
    assert (before, after) == (5, 4)


def test_fingers_on_one_gate_between_other_nets_stay_apart():
    # X1 keeps X0's gate, model, bulk and size but drives z in place of y
    text, before, after = merge(EXTRACTED.replace("X1 y a vss vss", "X1 z a vss vss"))
    assert (before, after) == (5, 4)
    nmos = [d for d in devices(text) if d[5] == "sg13_lv_nmos" and params(d)["w"] == "0.75u"]
    assert [d[1:5] for d in nmos] == [["vss", "a", "y", "vss"], ["z", "a", "vss", "vss"]]
    assert [params(d)["m"] for d in nmos] == ["1", "1"]


def test_fingers_between_one_pair_of_nets_on_other_gates_stay_apart():
    # X1 joins X0's nets, flipped, but on gate b
    text, before, after = merge(EXTRACTED.replace("X1 y a vss vss", "X1 y b vss vss"))
    assert (before, after) == (5, 4)
    nmos = [d for d in devices(text) if d[5] == "sg13_lv_nmos" and params(d)["w"] == "0.75u"]
    assert [d[1:5] for d in nmos] == [["vss", "a", "y", "vss"], ["y", "b", "vss", "vss"]]
    assert [params(d)["m"] for d in nmos] == ["1", "1"]


@pytest.mark.parametrize("bad", [
    "X9 a b c d sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u",
    "X9 a b c d sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u",
    "X9 a b c d sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2",
    "X9 a b c d sg13_lv_nmos ad=1p pd=1u as=1q ps=1u w=1u l=1u",
    "R9 a b 100",
])
def test_what_it_does_not_know_raises(bad):
    with pytest.raises(ValueError):
        merge(EXTRACTED.replace("Cw0 a y 1.5e-16", bad))

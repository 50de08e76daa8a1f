import pytest

from scripts.merge_fingers import add_wiring, merge

NETLIST = """* cell, extracted by Magic
.subckt cell a b ctl vss
X0 ctl a ctl ctl sg13_lv_pmos ad=55.5f pd=0.74u as=0.3p ps=3u w=0.15u l=0.14u pre_layout=0 rfmode=1
X1 ctl a ctl ctl sg13_lv_pmos ad=55.5f pd=0.74u as=0 ps=0 w=0.15u l=0.14u pre_layout=0 rfmode=1
X2 ctl ctl ctl ctl sg13_lv_pmos ad=0.1p pd=1.34u as=0 ps=0 w=0.15u l=0.14u pre_layout=0
X3 b a ctl vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1u w=1u l=0.13u
X4 ctl a b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1.4u w=1u l=0.13u
X5 a b vss rppd l=9u w=0.5u b=0
X6 a b vss rppd l=9u w=0.5u b=0
Cw0 a ctl 2e-15
.ends cell""".splitlines()


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    merged = devices(merge(NETLIST))
    pmos = [line for line in merged if "sg13_lv_pmos" in line]
    assert len(pmos) == 1
    assert "m=2" in pmos[0]
    assert "as=1.5e-13" in pmos[0]


def test_shorted_dummy_is_dropped():
    assert not any(line.split()[1:5] == ["ctl"] * 4 for line in devices(merge(NETLIST)))


def test_mirrored_fingers_merge_with_junctions_swapped():
    nmos = [line for line in devices(merge(NETLIST)) if "sg13_lv_nmos" in line]
    assert len(nmos) == 1
    assert nmos[0].split()[1:4] == ["b", "a", "ctl"]
    assert "as=1e-13" in nmos[0] and "ad=2e-13" in nmos[0] and "m=2" in nmos[0]


def test_resistors_and_capacitors_are_kept():
    merged = merge(NETLIST)
    assert sum("rppd" in line for line in merged) == 2
    assert "Cw0 a ctl 2e-15" in merged
    assert merged[-1] == ".ends cell"
    assert len({line.split()[0] for line in devices(merged)}) == len(devices(merged))


def test_wiring_goes_in_series_with_its_terminals():
    paths = [{"gate": "a", "net": "a", "ohm": 2.5, "parts": [["via", 2.5]]},
             {"gate": "a", "net": "b", "ohm": 1.25, "parts": [["metal1", 1.25]]}]
    merged = add_wiring(merge(NETLIST), paths)
    pmos = next(line for line in merged if "sg13_lv_pmos" in line).split()
    nmos = next(line for line in merged if "sg13_lv_nmos" in line).split()
    assert pmos[2] == "a_wire0" and nmos[2] == "a_wire0"
    assert nmos[1] == "b_wire1" and nmos[3] == "ctl"
    assert "Rwire0 a a_wire0 2.5 tc1=0.00353" in merged and "Rwire1 b b_wire1 1.25 tc1=0.00353" in merged
    assert merged.index("Rwire1 b b_wire1 1.25 tc1=0.00353") < merged.index(".ends cell")


def test_every_wiring_resistor_moves_with_temperature():
    paths = [{"gate": "a", "net": "a", "ohm": 2.5, "parts": [["via", 2.5]]},
             {"gate": "a", "net": "b", "ohm": 1.25, "parts": [["metal1", 1.25]]}]
    merged = add_wiring(merge(NETLIST), paths)
    wires = [line.split() for line in merged if line.startswith("Rwire")]
    assert len(wires) == 2
    assert all(words[4:] == ["tc1=0.00353"] for words in wires)
    assert any("tc1 = 0.00353" in line for line in merged if line.startswith("*"))


def test_wiring_of_one_model_leaves_the_other():
    paths = [{"gate": "a", "net": "a", "model": "sg13_lv_nmos", "ohm": 2.5, "parts": []}]
    merged = add_wiring(merge(NETLIST), paths)
    assert next(line for line in merged if "sg13_lv_pmos" in line).split()[2] == "a"
    assert next(line for line in merged if "sg13_lv_nmos" in line).split()[2] == "a_wire0"


def test_wiring_on_a_missing_gate_fails():
    with pytest.raises(ValueError):
        add_wiring(merge(NETLIST), [{"gate": "nowhere", "net": "a", "ohm": 1.0, "parts": []}])

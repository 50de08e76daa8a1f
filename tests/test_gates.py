from pathlib import Path

import numpy as np
import pytest

from foyvane import gates
from foyvane.measure import read_wrdata

FREQ = 60e9


def test_every_ladder_node_has_its_own_control():
    pairs = gates.pairs()
    varactors = [pair for pair in pairs if pair[0].startswith("section")]
    assert len(varactors) == gates.SECTIONS * gates.CELLS * 2
    assert ("section 5 cell 2 n", "xdut.xshift.xs5.xc2.n", "xdut.c5") in varactors
    assert len({gate for _, gate, _ in varactors}) == len(varactors)


def test_quad_gates_are_read_inside_their_resistors():
    quad = [pair for pair in gates.pairs() if pair[0].startswith("quad")]
    assert sorted(quad) == [
        ("quad gcn qan", "xdut.xshift.xquad.gcn", "xdut.xshift.qan"),
        ("quad gcn qbp", "xdut.xshift.xquad.gcn", "xdut.xshift.qbp"),
        ("quad gcp qap", "xdut.xshift.xquad.gcp", "xdut.xshift.qap"),
        ("quad gcp qbn", "xdut.xshift.xquad.gcp", "xdut.xshift.qbn"),
        ("quad gsn qan", "xdut.xshift.xquad.gsn", "xdut.xshift.qan"),
        ("quad gsn qbn", "xdut.xshift.xquad.gsn", "xdut.xshift.qbn"),
        ("quad gsp qap", "xdut.xshift.xquad.gsp", "xdut.xshift.qap"),
        ("quad gsp qbp", "xdut.xshift.xquad.gsp", "xdut.xshift.qbp"),
    ]


def test_nodes_cover_every_pair():
    names = set(gates.nodes())
    for _, gate, channel in gates.pairs():
        assert gate in names and channel in names
    assert len(names) == len(gates.nodes())


def written_nodes(deck, output):
    """Vectors that a deck's wrdata statement writes to the named file, continuations joined."""
    lines = []
    for raw in deck.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line.split()[2:] for line in lines if line.split()[:2] == ["wrdata", output]]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("bench, output, leading", [
    ("code_step.sp", "nodes", ["emf"]),
    ("compression.sp", "out_$code", ["emf", "vout"]),
])
def test_benches_write_the_node_list(bench, output, leading):
    deck = Path(__file__).resolve().parent.parent / "benches" / bench
    assert written_nodes(deck, output) == leading + gates.nodes()


def write_columns(path, names, rows=4):
    values = np.arange(rows * (len(names) + 1), dtype=float).reshape(rows, -1)
    text = " ".join(["time", *names]) + "\n" + "\n".join(" ".join(map(str, row)) for row in values)
    path.write_text(text + "\n")


def test_a_missing_quad_gate_fails(tmp_path):
    names = ["emf", *gates.nodes()]
    names.remove("xdut.xshift.xquad.gcp")
    write_columns(tmp_path / "nodes", names)
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "nodes", ["emf", *gates.nodes()])


@pytest.mark.parametrize("garble", [
    lambda words: words[:-1],
    lambda words: words[:5] + ["1.2e-3x"] + words[6:],
    lambda words: words[:5] + ["nan"] + words[6:],
])
def test_a_garbled_trace_fails(tmp_path, garble):
    names = ["emf", *gates.nodes()]
    write_columns(tmp_path / "nodes", names)
    lines = (tmp_path / "nodes").read_text().splitlines()
    lines[2] = " ".join(garble(lines[2].split()))
    (tmp_path / "nodes").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "nodes", names)


def tone_and_level(level, amplitude, points=4000):
    t = np.linspace(0, points * 0.25e-12, points, endpoint=False)
    return t, level + amplitude * np.sin(2 * np.pi * FREQ * t)


def test_separate_splits_level_from_tone():
    t, v = tone_and_level(1.2, 0.1)
    _, slow, fast = gates.separate(t, v, FREQ)
    inner = slice(100, -100)
    assert np.allclose(slow[inner], 1.2, atol=2e-3)
    assert np.abs(fast[inner]).max() == pytest.approx(0.1, rel=0.02)


def test_separate_rejects_a_short_trace():
    t, v = tone_and_level(1.2, 0.1, points=100)
    with pytest.raises(ValueError):
        gates.separate(t, v, FREQ)


def test_tone_scale_known_answer():
    slow = np.full(1000, 1.2)
    fast = 0.1 * np.sin(np.linspace(0, 20 * np.pi, 1000))
    assert gates.tone_scale(slow, fast) == pytest.approx(3.0, rel=1e-3)


def test_tone_scale_takes_the_worse_sign():
    slow = np.full(1000, -1.3)
    fast = np.concatenate([np.full(500, 0.2), np.full(500, -0.1)])
    assert gates.tone_scale(slow, fast) == pytest.approx(2.0, rel=1e-3)
    assert gates.tone_scale(-slow, -fast) == pytest.approx(2.0, rel=1e-3)


def test_tone_scale_is_zero_when_the_level_alone_reaches_the_limit():
    assert gates.tone_scale(np.full(10, 1.55), np.full(10, 0.01)) == 0.0


def project_deck(folder, section_edit=None):
    """A deck of the foyvane level from copies of the project's netlists, the logic left as a stub."""
    root = Path(__file__).resolve().parent.parent
    for name in ("foyvane", "shifter", "section", "selftest"):
        text = (root / "netlists" / f"{name}.spice").read_text()
        if name == "foyvane":
            text = text.replace("$ROOT/build/ctrl/foyvane_ctrl.spice", "logic.spice")
        if name == "section" and section_edit:
            text = section_edit(text)
        (folder / f"{name}.spice").write_text(text)
    (folder / "logic.spice").write_text("* no cells\n")
    models = folder.parent / "models"
    models.mkdir(exist_ok=True)
    (models / "inductor.spice").write_text((root / "models" / "inductor.spice").read_text())
    deck = folder / "top.sp"
    (folder / "swap_quad.spice").write_text((root / "cells" / "swap_quad.spice").read_text())
    deck.write_text("top\n.include foyvane.spice\n.include swap_quad.spice\n"
                    "xdut rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 test_en strobe rst_n\n"
                    "+ det_i_p det_i_n det_q_p det_q_n vdd vddio 0 foyvane\n.end\n")
    return deck


def test_every_varactor_of_the_netlist_is_read(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    deck = project_deck(folder)
    units = gates.instances_of(gates.statements(deck), "varactor")
    assert len(units) == gates.SECTIONS * gates.CELLS
    assert ["xdut.xshift.xs7.xc3.p", "xdut.xshift.xs7.xc3.n", "xdut.c7"] in units
    assert gates.missing_varactors(deck) == []


def test_quad_devices_of_the_schematic_are_read(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    deck = project_deck(folder)
    read = {(gate, channel) for device, gate, channel in gates.pairs() if device.startswith("quad")}
    drawn = set()
    for drain, gate, source, _ in gates.instances_of(gates.statements(deck), "sg13_lv_nmos"):
        if gate.startswith("xdut.xshift.xquad."):
            drawn |= {(gate, drain), (gate, source)}
    assert drawn == read


def test_a_varactor_off_the_list_is_found(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()

    def fourth_cell(text):
        return text.replace("xc3 m2p m2n bp bn ctl ladder_cell l={l/3} c={c/3}",
                            "xc3 m2p m2n m3p m3n ctl ladder_cell l={l/3} c={c/3}\n"
                            "xc4 m3p m3n bp bn ctl ladder_cell l={l/3} c={c/3}")

    deck = project_deck(folder, fourth_cell)
    missing = gates.missing_varactors(deck)
    assert len(missing) == 2 * gates.SECTIONS
    assert "xdut.xshift.xs4.xc4.n" in missing


def test_a_missing_include_fails(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("top\n.include nowhere.spice\n.end\n")
    with pytest.raises(ValueError):
        gates.statements(deck)

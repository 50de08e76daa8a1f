import numpy as np
import pytest

from foyvane import gates

FREQ = 60e9


def test_every_ladder_node_has_its_own_control():
    pairs = gates.pairs()
    varactors = [pair for pair in pairs if pair[0].startswith("section")]
    assert len(varactors) == gates.SECTIONS * gates.CELLS * 2
    assert ("section 5 cell 2 n", "xdut.xshift.xs5.xc2.n", "xdut.c5") in varactors
    assert len({gate for _, gate, _ in varactors}) == len(varactors)


def test_quad_gates_face_every_quad_node():
    quad = [pair for pair in gates.pairs() if pair[0].startswith("quad")]
    assert len(quad) == 8
    assert ("quad swap_b qbn", "xdut.swap_b", "xdut.xshift.qbn") in quad


def test_nodes_cover_every_pair():
    names = set(gates.nodes())
    for _, gate, channel in gates.pairs():
        assert gate in names and channel in names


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

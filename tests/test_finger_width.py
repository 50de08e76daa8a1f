import re
from pathlib import Path

from scripts.draw_core import FINGER_LENGTH, FINGER_WIDTH

ROOT = Path(__file__).resolve().parent.parent


def microns(text, name):
    return [float(value) for value in re.findall(rf"\b{name}=([\d.]+)u\b", text)]


def test_bench_measures_the_drawn_finger():
    bench = (ROOT / "benches" / "finger_width.sp").read_text()
    assert microns(bench, "width") == [FINGER_WIDTH]
    assert microns(bench, "length") == [FINGER_LENGTH]


def test_schematic_holds_the_drawn_finger():
    devices = [line for line in (ROOT / "cells" / "varactor.spice").read_text().splitlines() if line.startswith("x")]
    assert len(devices) == 2
    for line in devices:
        assert microns(line, "w") == [FINGER_WIDTH]
        assert microns(line, "l") == [FINGER_LENGTH]

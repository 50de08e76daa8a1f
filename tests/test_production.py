from pathlib import Path

import numpy as np
import pytest

from foyvane.production import STATES, judge, load, reference

CASES = Path(__file__).parent / "cases" / "production"


def part(step=22.5, rotation=0.0, radius=300.0, centre=20 - 10j, swap=180.0, shifts=None):
    """A synthetic constellation: state k at k steps, the swap adding its own phase."""
    section = step * np.arange(STATES // 2)
    phase = np.concatenate([section, section + swap]) + rotation
    if shifts:
        for state, degrees in shifts.items():
            phase[state] += degrees
    return centre + radius * np.exp(1j * np.radians(phase))


def synthetic_reference():
    return reference([part(), part(step=21.0, rotation=30), part(step=24.0, rotation=-40, radius=200),
                      part(step=22.0, swap=182, centre=-30)])


# known answers

def test_healthy_part_passes():
    passed, _ = judge(part(step=23.0, rotation=100, radius=250), synthetic_reference())
    assert passed.all()


def test_one_state_off_fails_alone():
    passed, reasons = judge(part(step=22.5, shifts={5: 20.0}), synthetic_reference())
    assert not passed[5] and "phase" in reasons[5]
    assert passed.sum() == STATES - 1


def test_one_state_off_the_other_way():
    passed, _ = judge(part(step=22.5, shifts={12: -20.0}), synthetic_reference())
    assert not passed[12]
    assert passed.sum() == STATES - 1


def test_stuck_swap_fails_the_upper_half():
    stuck = part()
    stuck[8:] = stuck[:8]
    passed, _ = judge(stuck, synthetic_reference())
    assert passed[:8].all() and not passed[8:].any()


def test_dead_detector_fails_every_state():
    dead = part()
    dead = 5.0 + 1j * dead.imag
    passed, reasons = judge(dead, synthetic_reference())
    assert not passed.any()
    assert "dead" in reasons[0][0]


def test_halved_step_fails():
    passed, _ = judge(part(step=11.25), synthetic_reference())
    assert not passed[1:].any()


def test_weak_state_fails_on_amplitude():
    weak = part()
    weak[3] = weak.mean() + 0.5 * (weak[3] - weak.mean())
    passed, reasons = judge(weak, synthetic_reference())
    assert not passed[3] and "amplitude" in reasons[3]


# inputs

def write(tmp_path, lines):
    path = tmp_path / "part.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def good_lines():
    return ["# a comment", "state,i_mv,q_mv"] + [f"{state},{state}.5,-{state}" for state in range(STATES)]


def test_load_reads_in_state_order(tmp_path):
    lines = good_lines()
    lines[2:] = reversed(lines[2:])
    readings = load(write(tmp_path, lines))
    assert readings[3] == complex(3.5, -3)


@pytest.mark.parametrize("damage", ["missing", "repeated", "garbled", "columns", "empty", "range"])
def test_load_rejects(tmp_path, damage):
    lines = good_lines()
    if damage == "missing":
        del lines[5]
    elif damage == "repeated":
        lines[5] = lines[6]
    elif damage == "garbled":
        lines[5] = "3,abc,4"
    elif damage == "columns":
        lines[1] = "state,i,q"
    elif damage == "empty":
        lines = ["state,i_mv,q_mv"]
    elif damage == "range":
        lines[5] = "16,1,1"
    with pytest.raises(ValueError):
        load(write(tmp_path, lines))


# simulated parts: the nominal corners and the mismatch samples at tt are the reference,
# and every case is judged against it. misses are listed, not failed

def test_simulated_cases():
    references = sorted(CASES.glob("healthy_ci_*.csv"))
    assert len(references) == 11, "the reference needs the five corners and six samples at tt"
    nominal = [path for path in references if path.stem == "healthy_ci_tt"]
    limits = reference([load(path) for path in nominal + [p for p in references if p not in nominal]])

    misses = []
    for path in sorted(CASES.glob("*.csv")):
        passed, _ = judge(load(path), limits)
        healthy = path.stem.startswith("healthy")
        if healthy != passed.all():
            misses.append(path.stem)
    listed = (CASES / "misses.txt").read_text().split()
    assert sorted(misses) == sorted(listed), "update the listed misses with the cases the procedure gets wrong"

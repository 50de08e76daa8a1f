import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from foyvane.measure import line_state
from foyvane.production import STATES, Simulated, estimate, judge, load, load_simulated, reference

CASES = Path(__file__).parent / "cases" / "production"
IDEAL = 22.5 * np.arange(STATES)


def readings(shift, offset=0.0, loss=12.0, conversion=52.0, centre=20 - 10j, rotation=40.0):
    """Test-mode readings: the angle falls as the lag grows, and the size follows the loss."""
    size = 10 ** ((conversion - np.broadcast_to(loss, (STATES,))) / 20)
    return centre + size * np.exp(-1j * np.radians(rotation + np.asarray(shift) + offset))


def simulated(shift=IDEAL, offset=0.0, loss=12.0, **keywords):
    loss = np.broadcast_to(np.asarray(loss, float), (STATES,)).copy()
    return Simulated(readings(shift, offset, loss, **keywords), np.asarray(shift, float), loss)


def bump(state, degrees, shift=IDEAL):
    moved = np.array(shift, float)
    moved[state] += degrees
    return moved


# The test mode lags s21 by a pattern of up to 12 degrees, as the reflected wave at the input
# does. The swap leaves the input alone, so states k and k + 8 share their offset.
LINE = np.arange(STATES) % 8
OFFSET = 12 * np.sin(LINE * 0.7)


def plain_limits():
    """Two simulated parts that agree on everything, so that every guard band is zero."""
    return reference([simulated(offset=OFFSET), simulated(offset=OFFSET, conversion=55.0, rotation=-70)],
                     [simulated(offset=OFFSET)])


def guarded_limits(phase_guard=0.0, step_guard=0.0):
    """Parts whose offsets differ by twice the guard bands about OFFSET, state 5 alone for the step."""
    low = OFFSET - phase_guard * (LINE > 0)
    high = OFFSET + phase_guard * (LINE > 0)
    low[5] -= step_guard
    high[5] += step_guard
    return reference([simulated(offset=low), simulated(offset=high)], [simulated(offset=OFFSET)])


# reference

def test_reference_takes_middle_and_half_width():
    offset = np.zeros(STATES)
    offset[3] = 4.0
    limits = reference([simulated(offset=offset), simulated(rotation=100)], [simulated()])
    assert limits.offset_deg[3] == pytest.approx(2.0, abs=1e-6)
    assert limits.offset_guard_deg[3] == pytest.approx(2.0, abs=1e-6)
    assert limits.offset_guard_deg[[0, 2, 4]] == pytest.approx(0, abs=1e-6)
    # state 3 moves the step into it and the one out of it, in opposite senses
    assert limits.step_offset_deg[3] == pytest.approx(2.0, abs=1e-6)
    assert limits.step_offset_deg[4] == pytest.approx(-2.0, abs=1e-6)
    assert limits.step_guard_deg[4] == pytest.approx(2.0, abs=1e-6)


def test_conversion_comes_from_the_tester_parts_alone():
    limits = reference([simulated(conversion=40.0)], [simulated(conversion=53.0, loss=11.0),
                                                     simulated(conversion=50.0, loss=12.5)])
    assert limits.conversion_db == pytest.approx((50.0, 53.0), abs=1e-6)


def test_reference_needs_both_sets():
    with pytest.raises(ValueError):
        reference([simulated()], [])
    with pytest.raises(ValueError):
        reference([], [simulated()])


# phase

def test_offset_is_taken_off_the_readings():
    part = estimate(readings(bump(6, 3.0), OFFSET), plain_limits())
    assert part.error_deg[6] == pytest.approx(3.0, abs=1e-6)
    assert np.delete(part.error_deg, 6) == pytest.approx(0, abs=1e-6)
    assert part.step_error_deg[6] == pytest.approx(3.0, abs=1e-6)
    assert part.step_error_deg[7] == pytest.approx(-3.0, abs=1e-6)


def test_part_with_the_offset_passes_and_without_it_fails():
    passed, _ = judge(readings(IDEAL, OFFSET), plain_limits())
    assert passed.all()
    passed, _ = judge(readings(IDEAL, -OFFSET), plain_limits())
    assert not passed.all()


def test_step_guard_band_at_the_limit():
    # state 5 moved by 9 degrees makes the steps into it and out of it 9 degrees off
    passed, _ = judge(readings(bump(5, 9.0), OFFSET), guarded_limits(step_guard=2.2))
    assert passed.all()
    passed, reasons = judge(readings(bump(5, 9.0), OFFSET), guarded_limits(step_guard=2.3))
    assert not passed[5] and passed.sum() == STATES - 1
    assert "step 4 to 5" in reasons[5][0]


def test_step_is_charged_to_the_state_set_apart():
    for state, degrees in [(5, 12.0), (6, -12.0)]:
        passed, reasons = judge(readings(bump(state, degrees), OFFSET), plain_limits())
        assert np.flatnonzero(~passed).tolist() == [state]
        assert len(reasons[state]) == 2


@pytest.mark.parametrize("first, second, charged", [(3.0, -10.0, 5), (10.0, -3.0, 4)])
def test_step_is_charged_to_the_larger_error_in_either_order(first, second, charged):
    shift = bump(5, second, bump(4, first))
    passed, reasons = judge(readings(shift, OFFSET), plain_limits())
    assert np.flatnonzero(~passed).tolist() == [charged]
    assert any("step 4 to 5" in reason for reason in reasons[charged])


def test_rms_guard_band_at_the_limit():
    # errors rising to 14 degrees mid-turn and back: rms 9.90, no step more than 5.4 degrees off
    error = 14 * np.sin(np.pi * LINE / 8)
    guarded = [np.sqrt(np.mean((error + guard * (LINE > 0)) ** 2)) for guard in (0.8, 1.5)]
    assert guarded == pytest.approx([10.613, 11.241], abs=1e-3)
    part = estimate(readings(IDEAL + error, OFFSET), guarded_limits(phase_guard=0.8))
    assert part.rms_deg == pytest.approx(guarded[0], abs=1e-6)
    passed, _ = judge(readings(IDEAL + error, OFFSET), guarded_limits(phase_guard=0.8))
    assert passed.all()
    passed, reasons = judge(readings(IDEAL + error, OFFSET), guarded_limits(phase_guard=1.5))
    assert np.flatnonzero(~passed).tolist() == [2, 3, 4, 5, 6, 10, 11, 12, 13, 14]
    assert "rms error 11.2" in reasons[4][0]


def test_uniformly_short_step_fails_where_the_half_turn_closes():
    # every section 10 % short, measured from code 0 with four sections on: the error is
    # 2.25 degrees a section from the middle, and the steps from codes 3 and 11 into 4 and 12,
    # where the sections all turn off under the swap, close the half turn 15.75 degrees long
    line = line_state(np.arange(STATES))
    shift = 0.9 * 22.5 * (line % 8 - line[0] % 8) + 180 * (line >= 8) - 180 * (line[0] >= 8)
    part = estimate(readings(shift, OFFSET), plain_limits())
    assert part.rms_deg == pytest.approx(2.25 * np.sqrt(np.mean((line % 8 - 4) ** 2)), abs=1e-6)
    assert part.step_error_deg[[4, 12]] == pytest.approx([15.75, 15.75], abs=1e-6)
    passed, reasons = judge(readings(shift, OFFSET), plain_limits())
    assert np.flatnonzero(~passed).tolist() == [4, 12]
    assert "step 3 to 4" in reasons[4][0] and "step 11 to 12" in reasons[12][0]


def test_stuck_swap_fails_the_upper_half():
    stuck = IDEAL.copy()
    stuck[8:] = stuck[:8]
    passed, _ = judge(readings(stuck, OFFSET), plain_limits())
    assert passed[:8].all() and not passed[8:].any()


def test_dead_detector_fails_every_state():
    for dead in [lambda value: 5.0 + 1j * value.imag, lambda value: value.real + 3j]:
        passed, reasons = judge(dead(readings(IDEAL, OFFSET)), plain_limits())
        assert not passed.any()
        assert "dead" in reasons[0][0]


# loss

def test_loss_spread_at_the_limit():
    for weak, fails in [(7.0, False), (8.0, True)]:
        loss = np.full(STATES, 12.0)
        loss[3] += weak
        part = estimate(readings(IDEAL, OFFSET, loss), plain_limits())
        assert part.loss_db[3] - np.delete(part.loss_db, 3).mean() == pytest.approx(weak, abs=1e-6)
        passed, reasons = judge(readings(IDEAL, OFFSET, loss), plain_limits())
        assert passed[3] != fails and np.delete(passed, 3).all()
        if fails:
            assert "loss" in reasons[3][0]


def test_strong_state_fails_none_but_the_weak_one():
    loss = np.full(STATES, 12.0)
    loss[2] -= 4.0
    loss[9] += 4.0
    passed, _ = judge(readings(IDEAL, OFFSET, loss), plain_limits())
    assert np.flatnonzero(~passed).tolist() == [9]


def test_mean_loss_from_the_weakest_tester_conversion():
    limits = reference([simulated(offset=OFFSET)], [simulated(offset=OFFSET, conversion=50.0),
                                                    simulated(offset=OFFSET, conversion=52.0)])
    part = estimate(readings(IDEAL, OFFSET, loss=12.8, conversion=50.0), limits)
    assert part.mean_loss_db == pytest.approx((12.8, 14.8), abs=1e-6)
    passed, _ = judge(readings(IDEAL, OFFSET, loss=12.8, conversion=50.0), limits)
    assert passed.all()
    passed, reasons = judge(readings(IDEAL, OFFSET, loss=13.2, conversion=50.0), limits)
    assert not passed.any() and "mean loss 13.2" in reasons[7][0]
    passed, _ = judge(readings(IDEAL, OFFSET, loss=13.2, conversion=50.0), limits, absolute=False)
    assert passed.all()


# inputs

def write(tmp_path, lines, name="part.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def good_lines():
    return ["# a comment", "state,i_mv,q_mv"] + [f"{state},{state}.5,-{state}" for state in range(STATES)]


def simulated_lines():
    return ["state,i_mv,q_mv,s21_shift_deg,s21_loss_db"] + [
        f"{state},{state}.5,-{state},{22.5 * state},{12 + state / 10}" for state in range(STATES)]


def test_load_reads_in_state_order(tmp_path):
    lines = good_lines()
    lines[2:] = reversed(lines[2:])
    assert load(write(tmp_path, lines))[3] == complex(3.5, -3)


def test_load_simulated_reads_s21(tmp_path):
    part = load_simulated(write(tmp_path, simulated_lines()))
    assert part.readings[4] == complex(4.5, -4)
    assert part.shift_deg[4] == 90.0 and part.loss_db[4] == pytest.approx(12.4)
    assert load(write(tmp_path, simulated_lines()))[4] == complex(4.5, -4)


@pytest.mark.parametrize("damage", ["missing", "repeated", "garbled", "columns", "empty", "range", "short",
                                    "long", "infinite", "fraction"])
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
    elif damage == "short":
        lines[5] = "3,1"
    elif damage == "long":
        lines[5] = "3,1,1,1"
    elif damage == "infinite":
        lines[5] = "3,inf,1"
    elif damage == "fraction":
        lines[5] = "3.5,1,1"
    with pytest.raises(ValueError):
        load(write(tmp_path, lines))


def test_load_simulated_rejects_a_part_without_s21(tmp_path):
    with pytest.raises(ValueError):
        load_simulated(write(tmp_path, good_lines()))
    lines = simulated_lines()
    lines[4] = lines[4].rsplit(",", 1)[0] + ",nan"
    with pytest.raises(ValueError):
        load_simulated(write(tmp_path, lines))


def run_command(tmp_path, part, *options):
    reference_lines = ["state,i_mv,q_mv,s21_shift_deg,s21_loss_db"]
    for state, value in enumerate(readings(IDEAL, OFFSET)):
        reference_lines.append(f"{state},{value.real},{value.imag},{IDEAL[state]},12")
    path = write(tmp_path, reference_lines, "reference.csv")
    lines = ["state,i_mv,q_mv"] + [f"{state},{value.real},{value.imag}" for state, value in enumerate(part)]
    return subprocess.run([sys.executable, "-m", "foyvane.production", "--reference", str(path), *options,
                           "--", str(write(tmp_path, lines))], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)


def test_command_exit(tmp_path):
    tester = ["--tester-reference", str(tmp_path / "reference.csv")]
    assert run_command(tmp_path, readings(IDEAL, OFFSET), *tester).returncode == 0
    result = run_command(tmp_path, readings(bump(5, 12.0), OFFSET), *tester)
    assert result.returncode == 1 and "state  5 fail" in result.stdout
    assert run_command(tmp_path, readings(IDEAL, OFFSET)).returncode == 2


# Simulated parts, judged against every healthy one. The mean loss is judged on parts at the
# tester's temperature alone, the typical corner and its samples. misses are listed, not failed

def at_tester_temperature(path):
    return path.stem == "healthy_tt" or path.stem.startswith("healthy_tt_sample") or not path.stem.startswith("healthy")


def simulated_cases():
    healthy = sorted(CASES.glob("healthy_*.csv"))
    return healthy, [path for path in healthy if at_tester_temperature(path)]


def test_every_case_says_where_it_comes_from():
    for path in sorted(CASES.glob("*.csv")):
        first = path.read_text().splitlines()[0]
        assert first.startswith("# generated by scripts/production_cases.py from "), path.name
        if path.stem.startswith("healthy"):
            load_simulated(path)
        else:
            assert "s21" not in path.read_text(), f"{path.name} is a part under test and carries S21"


def test_simulated_cases():
    healthy, tester = simulated_cases()
    corners = {path.stem.removeprefix("healthy_") for path in healthy}
    assert {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"} <= corners, "a corner is missing"
    limits = reference([load_simulated(path) for path in healthy], [load_simulated(path) for path in tester])

    misses = []
    for path in sorted(CASES.glob("*.csv")):
        passed, _ = judge(load(path), limits, absolute=at_tester_temperature(path))
        if path.stem.startswith("healthy") != passed.all():
            misses.append(path.stem)
    listed = (CASES / "misses.txt").read_text().split()
    assert sorted(misses) == sorted(listed), "update the listed misses with the cases the procedure gets wrong"

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from foyvane.measure import line_state
from foyvane.production import (STATES, Drift, Simulated, case_paths, corrected, estimate, is_reference, judge,
                                judge_cases, load, load_drifts, load_simulated, load_truth, misses_of_rows,
                                reference, code_windows, worst_step_deg)

CASES = Path(__file__).parent / "cases" / "production"
IDEAL = 22.5 * np.arange(STATES)
NO_DRIFT = []


def readings(shift, offset=0.0, loss=12.0, conversion=52.0, centre=20 - 10j, rotation=40.0):
    """Test-mode readings: the angle falls as the lag grows, and the size follows the loss."""
    size = 10 ** ((conversion - np.broadcast_to(loss, (STATES,))) / 20)
    return centre + size * np.exp(-1j * np.radians(rotation + np.asarray(shift) + offset))


def imbalanced(values, gain=1.3, skew_deg=9.0, middle=20 - 10j):
    """Readings of detectors whose I gain is off and whose Q axis is skewed towards I."""
    centred = values - middle
    skew = np.radians(skew_deg)
    return middle + gain * centred.real + 1j * (centred.imag * np.cos(skew) + centred.real * np.sin(skew))


def simulated(shift=IDEAL, offset=0.0, loss=12.0, **keywords):
    loss = np.broadcast_to(np.asarray(loss, float), (STATES,)).copy()
    return Simulated(readings(shift, offset, loss, **keywords), np.asarray(shift, float), loss)


def bump(state, degrees, shift=IDEAL):
    moved = np.array(shift, float)
    moved[state] += degrees
    return moved


def drift(name="ss 125 C", shift=None, loss=None):
    return Drift(name, np.zeros(STATES) if shift is None else np.asarray(shift, float),
                 np.zeros(STATES) if loss is None else np.asarray(loss, float))


# The test mode lags s21 by a pattern of up to 12 degrees, as the reflected wave at the input
# does. The swap leaves the input alone, so states k and k + 8 share their offset.
LINE = np.arange(STATES) % 8
OFFSET = 12 * np.sin(LINE * 0.7)


def plain_limits(correct=False):
    """Two simulated parts that agree on everything, so that every guard band is zero.

    The exact figures below are taken without the i/q correction, which turns a part whose
    readings are not a circle by a little of each state's departure.
    """
    return reference([simulated(offset=OFFSET), simulated(offset=OFFSET, conversion=55.0, rotation=-70)], correct)


def guarded_limits(phase_guard=0.0, step_guard=0.0):
    """Parts whose offsets differ by twice the guard bands about OFFSET, state 5 alone for the step."""
    low = OFFSET - phase_guard * (LINE > 0)
    high = OFFSET + phase_guard * (LINE > 0)
    low[5] -= step_guard
    high[5] += step_guard
    return reference([simulated(offset=low), simulated(offset=high)], correct=False)


# reference

def test_reference_takes_middle_and_half_width():
    offset = np.zeros(STATES)
    offset[3] = 4.0
    limits = reference([simulated(offset=offset), simulated(rotation=100)], correct=False)
    assert limits.offset_deg[3] == pytest.approx(2.0, abs=1e-6)
    assert limits.offset_guard_deg[3] == pytest.approx(2.0, abs=1e-6)
    assert limits.offset_guard_deg[[0, 2, 4]] == pytest.approx(0, abs=1e-6)
    # state 3 moves the step into it and the one out of it, in opposite senses
    assert limits.step_offset_deg[3] == pytest.approx(2.0, abs=1e-6)
    assert limits.step_offset_deg[4] == pytest.approx(-2.0, abs=1e-6)
    assert limits.step_guard_deg[4] == pytest.approx(2.0, abs=1e-6)


def test_conversion_spans_the_reference_parts():
    limits = reference([simulated(conversion=53.0, loss=11.0), simulated(conversion=50.0, loss=12.5),
                        simulated(conversion=51.0)], correct=False)
    assert limits.conversion_db == pytest.approx((50.0, 53.0), abs=1e-6)


def test_reference_needs_parts():
    with pytest.raises(ValueError):
        reference([])


# i/q correction

def test_correction_takes_out_gain_and_quadrature_imbalance():
    part = imbalanced(readings(IDEAL, OFFSET))
    raw = estimate(part, plain_limits())
    fixed = estimate(part, plain_limits(correct=True))
    assert np.max(np.abs(raw.error_deg)) > 5
    assert fixed.error_deg == pytest.approx(0, abs=1e-6)


def test_corrected_part_keeps_its_own_error():
    # a state set apart leaves the readings a little off a circle, which the correction
    # spreads over the others by a tenth of a degree or so
    part = estimate(imbalanced(readings(bump(6, 3.0), OFFSET)), plain_limits(correct=True))
    assert part.error_deg[6] == pytest.approx(3.0, abs=0.3)
    assert np.delete(part.error_deg, 6) == pytest.approx(0, abs=0.3)
    passed, _ = judge(imbalanced(readings(bump(6, 12.0), OFFSET)), plain_limits(correct=True), NO_DRIFT)
    assert np.flatnonzero(~passed).tolist() == [6]


def test_correction_keeps_a_circle_and_its_area():
    circle = readings(IDEAL)
    assert np.abs(corrected(circle)) == pytest.approx(np.abs(circle - (20 - 10j)), rel=1e-9)
    assert np.abs(corrected(imbalanced(circle, gain=1.44, skew_deg=0))) == pytest.approx(
        1.2 * np.abs(circle - (20 - 10j)), rel=1e-9)


def test_correction_of_readings_on_a_line_fails():
    with pytest.raises(ValueError):
        corrected(np.arange(STATES) * (1 + 1j))


# phase at 27 c

def test_offset_is_taken_off_the_readings():
    part = estimate(readings(bump(6, 3.0), OFFSET), plain_limits())
    assert part.error_deg[6] == pytest.approx(3.0, abs=1e-6)
    assert np.delete(part.error_deg, 6) == pytest.approx(0, abs=1e-6)
    assert part.step_error_deg[6] == pytest.approx(3.0, abs=1e-6)
    assert part.step_error_deg[7] == pytest.approx(-3.0, abs=1e-6)


def test_part_with_the_offset_passes_and_without_it_fails():
    passed, _ = judge(readings(IDEAL, OFFSET), plain_limits(), NO_DRIFT)
    assert passed.all()
    passed, _ = judge(readings(IDEAL, -OFFSET), plain_limits(), NO_DRIFT)
    assert not passed.all()


def test_step_guard_band_at_the_limit():
    # state 5 moved by 9 degrees makes the steps into it and out of it 9 degrees off
    passed, _ = judge(readings(bump(5, 9.0), OFFSET), guarded_limits(step_guard=2.2), NO_DRIFT)
    assert passed.all()
    passed, reasons = judge(readings(bump(5, 9.0), OFFSET), guarded_limits(step_guard=2.3), NO_DRIFT)
    assert not passed[5] and passed.sum() == STATES - 1
    assert "step 4 to 5" in reasons[5][0] and "27 C" in reasons[5][0]


def test_step_is_charged_to_the_state_set_apart():
    for state, degrees in [(5, 12.0), (6, -12.0)]:
        passed, reasons = judge(readings(bump(state, degrees), OFFSET), plain_limits(), NO_DRIFT)
        assert np.flatnonzero(~passed).tolist() == [state]
        assert len(reasons[state]) == 2


@pytest.mark.parametrize("first, second, charged", [(3.0, -10.0, 5), (10.0, -3.0, 4)])
def test_step_is_charged_to_the_larger_error_in_either_order(first, second, charged):
    shift = bump(5, second, bump(4, first))
    passed, reasons = judge(readings(shift, OFFSET), plain_limits(), NO_DRIFT)
    assert np.flatnonzero(~passed).tolist() == [charged]
    assert any("step 4 to 5" in reason for reason in reasons[charged])


def test_rms_guard_band_at_the_limit():
    # errors rising to 14 degrees mid-turn and back: rms 9.90, no step more than 5.4 degrees off
    error = 14 * np.sin(np.pi * LINE / 8)
    guarded = [np.sqrt(np.mean((error + guard * (LINE > 0)) ** 2)) for guard in (0.8, 1.5)]
    assert guarded == pytest.approx([10.613, 11.241], abs=1e-3)
    limits = reference([simulated(offset=OFFSET - 0.8 * (LINE > 0)), simulated(offset=OFFSET + 0.8 * (LINE > 0))],
                       correct=False)
    passed, _ = judge(readings(IDEAL + error, OFFSET), limits, NO_DRIFT)
    assert passed.all()
    limits = reference([simulated(offset=OFFSET - 1.5 * (LINE > 0)), simulated(offset=OFFSET + 1.5 * (LINE > 0))],
                       correct=False)
    passed, reasons = judge(readings(IDEAL + error, OFFSET), limits, NO_DRIFT)
    assert np.flatnonzero(~passed).tolist() == [2, 3, 4, 5, 6, 10, 11, 12, 13, 14]
    assert "rms error 11.2" in reasons[4][0]


def test_uniformly_short_step_fails_where_the_half_turn_closes():
    # every section 10 % short, measured from code 0 with four sections on: the error is
    # 2.25 degrees a section from the middle, and the steps from codes 3 and 11 into 4 and 12,
    # where the sections all turn off under the swap, close the half turn 15.75 degrees long
    line = line_state(np.arange(STATES))
    shift = 0.9 * 22.5 * (line % 8 - line[0] % 8) + 180 * (line >= 8) - 180 * (line[0] >= 8)
    part = estimate(readings(shift, OFFSET), plain_limits())
    assert part.step_error_deg[[4, 12]] == pytest.approx([15.75, 15.75], abs=1e-6)
    assert worst_step_deg(shift) == pytest.approx(15.75, abs=1e-6)
    passed, reasons = judge(readings(shift, OFFSET), plain_limits(), NO_DRIFT)
    assert np.flatnonzero(~passed).tolist() == [4, 12]
    assert "step 3 to 4" in reasons[4][0] and "step 11 to 12" in reasons[12][0]


def test_stuck_swap_fails_the_upper_half():
    stuck = IDEAL.copy()
    stuck[8:] = stuck[:8]
    passed, _ = judge(readings(stuck, OFFSET), plain_limits(), NO_DRIFT)
    assert passed[:8].all() and not passed[8:].any()


def test_dead_detector_fails_every_state():
    for dead in [lambda value: 5.0 + 1j * value.imag, lambda value: value.real + 3j]:
        passed, reasons = judge(dead(readings(IDEAL, OFFSET)), plain_limits(), NO_DRIFT)
        assert not passed.any()
        assert "dead" in reasons[0][0]


# drift to the temperature ends

def test_drift_moves_the_step_to_the_end_where_it_misses():
    # codes 4 to 7 lag 6 degrees more at 27 c and 6 more again when hot, so the steps into 4
    # and out of 7 reach 12 degrees at 125 c
    part = readings(bump(4, 6.0, bump(5, 6.0, bump(6, 6.0, bump(7, 6.0)))), OFFSET)
    hot = np.zeros(STATES)
    hot[4:8] = 6.0
    passed, _ = judge(part, plain_limits(), NO_DRIFT)
    assert passed.all()
    passed, reasons = judge(part, plain_limits(), [drift("ss -40 C", -hot), drift("ss 125 C", hot)])
    assert np.flatnonzero(~passed).tolist() == [4, 7]
    assert reasons[4][0].startswith("step 3 to 4 +11.") and "at ss 125 C" in reasons[4][0]
    assert reasons[7][0].startswith("step 7 to 8 -11.") and "at ss 125 C" in reasons[7][0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_drift_over_the_processes_in_either_order(order):
    # one process drifts the step into 4 by +6 when hot, the other by +2: the larger decides
    part = readings(bump(4, 6.0, bump(5, 6.0, bump(6, 6.0, bump(7, 6.0)))), OFFSET)
    large, small = np.zeros(STATES), np.zeros(STATES)
    large[4:8], small[4:8] = 6.0, 2.0
    drifts = [drift("ss 125 C", large), drift("ff 125 C", small)]
    passed, reasons = judge(part, plain_limits(), drifts[::-1] if order else drifts)
    assert np.flatnonzero(~passed).tolist() == [4, 7]
    assert len(reasons[4]) == 1 and "ss 125 C" in reasons[4][0]


def test_drift_of_the_other_sign_passes():
    part = readings(bump(4, 6.0, bump(5, 6.0, bump(6, 6.0, bump(7, 6.0)))), OFFSET)
    cold = np.zeros(STATES)
    cold[4:8] = -6.0
    passed, _ = judge(part, plain_limits(), [drift("ff -40 C", cold)])
    assert passed.all()


def test_loss_drift_moves_the_spread():
    loss = np.full(STATES, 12.0)
    loss[3] += 6.0
    relative = np.zeros(STATES)
    relative[3] = 2.0
    limits = plain_limits()
    passed, _ = judge(readings(IDEAL, OFFSET, loss), limits, [drift(loss=-relative)])
    assert passed.all()
    passed, reasons = judge(readings(IDEAL, OFFSET, loss), limits, [drift(loss=relative)])
    assert np.flatnonzero(~passed).tolist() == [3] and "ss 125 C" in reasons[3][0]


def test_limits_narrow_by_the_largest_drift_towards_each_side():
    hot, cold = np.zeros(STATES), np.zeros(STATES)
    hot[4:8], cold[4:8] = 5.0, -2.0
    limits = guarded_limits(step_guard=1.5)
    step, phase = code_windows(limits, [drift("ff -40 C", cold), drift("ss 125 C", hot)])
    assert (step[0][4], step[1][4]) == pytest.approx((-11.25 + 2.0, 11.25 - 5.0), abs=1e-6)
    assert (step[0][5], step[1][5]) == pytest.approx((-11.25 + 1.5, 11.25 - 1.5), abs=1e-6)
    assert (phase[0][6], phase[1][6]) == pytest.approx((-11 + 2.0, 11 - 5.0), abs=1e-6)
    assert (phase[0][0], phase[1][0]) == pytest.approx((-11, 11), abs=1e-6)


# loss

def test_loss_spread_at_the_limit():
    for weak, fails in [(7.0, False), (8.0, True)]:
        loss = np.full(STATES, 12.0)
        loss[3] += weak
        limits = plain_limits()
        part = estimate(readings(IDEAL, OFFSET, loss), limits)
        assert part.loss_db[3] - np.delete(part.loss_db, 3).mean() == pytest.approx(weak, abs=1e-6)
        passed, reasons = judge(readings(IDEAL, OFFSET, loss), limits, NO_DRIFT)
        assert passed[3] != fails and np.delete(passed, 3).all()
        if fails:
            assert "loss" in reasons[3][0]


def test_strong_state_fails_none_but_the_weak_one():
    loss = np.full(STATES, 12.0)
    loss[2] -= 4.0
    loss[9] += 4.0
    passed, _ = judge(readings(IDEAL, OFFSET, loss), plain_limits(), NO_DRIFT)
    assert np.flatnonzero(~passed).tolist() == [9]


def test_mean_loss_is_estimated_and_not_judged():
    limits = reference([simulated(offset=OFFSET, conversion=50.0), simulated(offset=OFFSET, conversion=52.0)],
                       correct=False)
    part = estimate(readings(IDEAL, OFFSET, loss=12.8, conversion=50.0), limits)
    assert part.mean_loss_db == pytest.approx((12.8, 14.8), abs=1e-6)
    passed, _ = judge(readings(IDEAL, OFFSET, loss=20.0, conversion=50.0), limits, NO_DRIFT)
    assert passed.all()


# own s21 against the rows

def test_rows_missed_by_own_s21():
    good = {"step_error_deg": 11.25, "rms_error_deg": 11.0, "mean_loss_db": 13.0, "loss_spread_db": 7.5,
            "return_loss_db": 8.0}
    assert misses_of_rows(good) == []
    for name, value in [("step_error_deg", 11.3), ("rms_error_deg", 11.1), ("mean_loss_db", 13.1),
                        ("loss_spread_db", 7.6), ("return_loss_db", 7.9)]:
        missed = misses_of_rows({**good, name: value})
        assert len(missed) == 1, name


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


def drift_lines():
    return ["process,end,state,shift_deg,loss_db"] + [
        f"{process},{end},{state},{0 if state == 0 else sign * state / 10},{state / 100}"
        for process in ("ss", "ff") for end, sign in (("cold", -1), ("hot", 1)) for state in range(STATES)]


def truth_lines():
    return ["case,temperature,step_error_deg,rms_error_deg,mean_loss_db,loss_spread_db,return_loss_db"] + [
        f"part,{temperature},5,4,12,3,10" for temperature in ("-40 C", "27 C", "125 C")]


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


def test_load_drifts(tmp_path):
    drifts = load_drifts(write(tmp_path, drift_lines(), "drift.csv"))
    names = [each.name for each in drifts]
    assert names == ["ff -40 C", "ff 125 C", "ss -40 C", "ss 125 C"]
    assert drifts[3].shift_deg[5] == pytest.approx(0.5) and drifts[2].shift_deg[5] == pytest.approx(-0.5)
    assert drifts[3].step_deg[0] == pytest.approx(-1.5) and drifts[3].step_deg[5] == pytest.approx(0.1)
    assert drifts[3].relative_loss_db.mean() == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("damage", ["missing", "end", "reference", "garbled", "one_end"])
def test_load_drifts_rejects(tmp_path, damage):
    lines = drift_lines()
    if damage == "missing":
        del lines[7]
    elif damage == "end":
        lines[7] = lines[7].replace("cold", "warm")
    elif damage == "reference":
        lines[1] = "ss,cold,0,0.3,0"
    elif damage == "garbled":
        lines[7] = lines[7].rsplit(",", 1)[0] + ",x"
    elif damage == "one_end":
        lines = [line for line in lines if ",hot," not in line]
    with pytest.raises(ValueError):
        load_drifts(write(tmp_path, lines, "drift.csv"))


def test_load_truth(tmp_path):
    truth = load_truth(write(tmp_path, truth_lines(), "truth.csv"))
    assert truth["part"]["125 C"]["return_loss_db"] == 10.0
    with pytest.raises(ValueError):
        load_truth(write(tmp_path, truth_lines()[:-1], "truth.csv"))
    with pytest.raises(ValueError):
        load_truth(write(tmp_path, truth_lines() + [truth_lines()[1]], "truth.csv"))
    with pytest.raises(ValueError):
        load_truth(write(tmp_path, [truth_lines()[0], "part,27 C,5,4,12,3"], "truth.csv"))


def run_command(tmp_path, part, drift=True):
    reference_lines = ["state,i_mv,q_mv,s21_shift_deg,s21_loss_db"]
    for state, value in enumerate(readings(IDEAL, OFFSET)):
        reference_lines.append(f"{state},{value.real},{value.imag},{IDEAL[state]},12")
    path = write(tmp_path, reference_lines, "reference.csv")
    options = ["--drift", str(write(tmp_path, drift_lines(), "drift.csv"))] if drift else []
    lines = ["state,i_mv,q_mv"] + [f"{state},{value.real},{value.imag}" for state, value in enumerate(part)]
    return subprocess.run([sys.executable, "-m", "foyvane.production", "--reference", str(path), *options,
                           "--", str(write(tmp_path, lines))], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)


def test_command_exit(tmp_path):
    result = run_command(tmp_path, readings(IDEAL, OFFSET))
    assert result.returncode == 0 and "not judged" in result.stdout
    result = run_command(tmp_path, readings(bump(5, 12.0), OFFSET))
    assert result.returncode == 1 and "state  5 fail" in result.stdout
    assert run_command(tmp_path, readings(IDEAL, OFFSET), drift=False).returncode == 2


# Simulated parts read at 27 c, judged against the healthy parts of every process at 27 c and
# every process's drift, beside the verdict of their own s21 at -40, 27 and 125 c. misses are
# listed, not failed

def test_every_case_says_where_it_comes_from():
    for path in case_paths(CASES):
        first = path.read_text().splitlines()[0]
        assert first.startswith("# generated by scripts/production_cases.py from "), path.name
        if is_reference(path.stem):
            load_simulated(path)
        else:
            assert "s21" not in path.read_text(), f"{path.name} is a part under test and carries S21"
    for name in ("drift.csv", "truth.csv"):
        assert (CASES / name).read_text().startswith("# generated by scripts/production_cases.py from ")


def test_reference_parts_of_every_process():
    corners = {path.stem.removeprefix("healthy_").split("_sample_")[0]
               for path in case_paths(CASES) if is_reference(path.stem)}
    assert corners == {"tt", "ss_27", "ff_27"}


def listed(name):
    return [line for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]


def test_simulated_cases():
    _, _, cases = judge_cases(CASES)
    false_rejects = [case.name for case in cases if case.expected and not case.passed.all()]
    escapes = [case.name for case in cases if not case.expected and case.passed.all()]
    assert false_rejects == listed("false_rejects.txt"), \
        "update the listed false rejects with the healthy cases that the procedure fails"
    assert escapes == listed("escapes.txt"), \
        "update the listed escapes with the failing cases that the procedure passes"

"""Pass or fail for each state of a part, from its 32 test-mode readings, on the specification's phase and loss rows.

The test mode reads the output against incident plus reflected wave at the input, so its
phase and amplitude are not those of S21. Simulated healthy parts carry both, and their
difference, state by state, is taken off a part's readings to estimate its S21. The spread
of that difference over the simulated parts is the guard band of each estimate.
"""
import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from foyvane.measure import relative_phase

STATES = 16
STEP_DEG = 22.5

# the specification's rows at 60 ghz
STEP_ERROR_DEG = 11.25
RMS_ERROR_DEG = 11.0
MEAN_LOSS_DB = 13.0
LOSS_SPREAD_DB = 7.5

# a detector whose readings span less than a fifth of the other's is taken as dead
DEAD_SPAN = 0.2

PART_COLUMNS = ("state", "i_mv", "q_mv")
SIMULATED_COLUMNS = PART_COLUMNS + ("s21_shift_deg", "s21_loss_db")


@dataclass
class Simulated:
    """A simulated healthy part: its readings, and the S21 of each state from the same run."""
    readings: np.ndarray
    shift_deg: np.ndarray
    loss_db: np.ndarray


def _table(path, allowed):
    """The 16 rows of a state table in state order, each as {column: value}, with one of the allowed column sets."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or set(table[0]) not in [set(columns) for columns in allowed]:
        names = " or ".join(", ".join(columns) for columns in allowed)
        raise ValueError(f"{path}: columns must be {names}")
    rows = {}
    for line, row in enumerate(table, 2):
        if None in row or None in row.values():
            raise ValueError(f"{path}: row {line} does not match the header")
        try:
            state = int(row["state"])
            values = {name: float(text) for name, text in row.items() if name != "state"}
        except ValueError:
            raise ValueError(f"{path}: row {line} is not a number") from None
        if state in rows or not 0 <= state < STATES:
            raise ValueError(f"{path}: state {state} repeated or out of range")
        if not all(np.isfinite(list(values.values()))):
            raise ValueError(f"{path}: state {state} is not a number")
        rows[state] = values
    if len(rows) != STATES:
        raise ValueError(f"{path}: {STATES - len(rows)} states missing")
    return [rows[state] for state in range(STATES)]


def load(path):
    """The 16 readings of a part as an array of I + jQ in mV, from a state,i_mv,q_mv table."""
    rows = _table(path, [PART_COLUMNS, SIMULATED_COLUMNS])
    return np.array([complex(row["i_mv"], row["q_mv"]) for row in rows])


def load_simulated(path):
    """A simulated healthy part, from a table that carries the S21 of each state beside the readings."""
    rows = _table(path, [SIMULATED_COLUMNS])
    return Simulated(readings=np.array([complex(row["i_mv"], row["q_mv"]) for row in rows]),
                     shift_deg=np.array([row["s21_shift_deg"] for row in rows]),
                     loss_db=np.array([row["s21_loss_db"] for row in rows]))


def _post_values(run, names):
    path = Path(run) / "post.log"
    values = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)$", path.read_text(), re.M))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return np.array([float(values[name]) for name in names])


def read_selftest(run):
    """The 16 readings that the selftest bench printed into its run folder, as I + jQ in mV."""
    i_mv = _post_values(run, [f"i_mv_{state}" for state in range(STATES)])
    q_mv = _post_values(run, [f"q_mv_{state}" for state in range(STATES)])
    return i_mv + 1j * q_mv


def read_simulated(run):
    """A selftest run folder as a simulated healthy part, readings and S21."""
    return Simulated(readings=read_selftest(run),
                     shift_deg=_post_values(run, [f"s21_shift_deg_{state}" for state in range(STATES)]),
                     loss_db=_post_values(run, [f"s21_loss_db_{state}" for state in range(STATES)]))


def _fold(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def centre(readings):
    """Centre of the readings, about which the angle of a state is its phase.

    States k and k + 8 differ by the swap alone, so they lie opposite each other, and
    the median of their midpoints holds against a state or two out of place. Where the
    pairs are not opposite, as with a stuck swap, the circle through the readings is taken.
    """
    halves = readings[:STATES // 2], readings[STATES // 2:]
    size = np.max(np.abs(readings[:, None] - readings[None, :]))
    if np.median(np.abs(halves[0] - halves[1])) > size / 2:
        middle = (halves[0] + halves[1]) / 2
        return complex(np.median(middle.real), np.median(middle.imag))
    basis = np.column_stack([readings.real, readings.imag, np.ones(readings.size)])
    (d, e, _), *_ = np.linalg.lstsq(basis, -np.abs(readings) ** 2, rcond=None)
    return complex(-d / 2, -e / 2)


def reading_shift(readings):
    """Phase shift of each state against state 0 as the test mode reads it, lag positive."""
    return relative_phase(np.degrees(np.angle(readings - centre(readings))))


def amplitude_db(readings):
    """Size of each reading about the centre, in dB against 1 mV."""
    return 20 * np.log10(np.abs(readings - centre(readings)))


def _band(values):
    """Middle and half width of the range of each column, over the rows."""
    values = np.asarray(values)
    return (values.max(0) + values.min(0)) / 2, (values.max(0) - values.min(0)) / 2


@dataclass
class Reference:
    """What the simulated healthy parts give: the offset of each estimate and its guard band."""
    offset_deg: np.ndarray
    offset_guard_deg: np.ndarray
    step_offset_deg: np.ndarray
    step_guard_deg: np.ndarray
    gain_db: np.ndarray
    gain_guard_db: np.ndarray
    conversion_db: tuple


def reference(parts, tester_parts):
    """Offsets and guard bands from simulated healthy parts.

    The phase and relative-loss offsets take every part given. The conversion of the
    readings' mean amplitude into mean loss takes only the parts simulated at the
    tester's temperature, because the detectors' conversion moves far more with
    process and temperature than the loss does.
    """
    if not parts or not tester_parts:
        raise ValueError("reference parts and parts at the tester's temperature are both needed")
    offsets = np.array([_fold(reading_shift(part.readings) - part.shift_deg) for part in parts])
    steps = _fold(offsets - np.roll(offsets, 1, axis=1))
    gains = np.array([amplitude_db(part.readings) + part.loss_db for part in parts])
    gains -= gains.mean(axis=1, keepdims=True)
    conversion = [np.mean(amplitude_db(part.readings) + part.loss_db) for part in tester_parts]

    offset, offset_guard = _band(offsets)
    step, step_guard = _band(steps)
    gain, gain_guard = _band(gains)
    return Reference(offset_deg=offset, offset_guard_deg=offset_guard, step_offset_deg=step,
                     step_guard_deg=step_guard, gain_db=gain, gain_guard_db=gain_guard,
                     conversion_db=(min(conversion), max(conversion)))


@dataclass
class Estimate:
    """A part's S21 as estimated from its readings, with each figure widened by its guard band."""
    error_deg: np.ndarray
    guarded_error_deg: np.ndarray
    step_error_deg: np.ndarray
    guarded_step_deg: np.ndarray
    rms_deg: float
    loss_db: np.ndarray
    spread_db: float
    mean_loss_db: tuple
    span_ratio: float


def estimate(readings, limits):
    """Phase error of each state and of the step into it, relative loss and mean loss, from a part's readings."""
    readings = np.asarray(readings, complex)
    if readings.shape != (STATES,) or not np.all(np.isfinite(readings)):
        raise ValueError(f"{STATES} finite readings needed")
    span_ratio = float(np.ptp(readings.real) / max(np.ptp(readings.imag), 1e-12))

    measured = reading_shift(readings)
    error = _fold(measured - limits.offset_deg - STEP_DEG * np.arange(STATES))
    guarded_error = np.abs(error) + limits.offset_guard_deg

    # step into each state, the one into state 0 closing the turn from state 15
    step_error = _fold(measured - np.roll(measured, 1) - limits.step_offset_deg - STEP_DEG)
    guarded_step = np.abs(step_error) + limits.step_guard_deg

    amplitude = amplitude_db(readings)
    loss = limits.gain_db - (amplitude - amplitude.mean())
    spread = float(np.max(loss + limits.gain_guard_db) - np.min(loss - limits.gain_guard_db))
    mean_loss = (limits.conversion_db[0] - amplitude.mean(), limits.conversion_db[1] - amplitude.mean())
    return Estimate(error_deg=error, guarded_error_deg=guarded_error, step_error_deg=step_error,
                    guarded_step_deg=guarded_step, rms_deg=float(np.sqrt(np.mean(guarded_error ** 2))),
                    loss_db=loss, spread_db=spread, mean_loss_db=mean_loss, span_ratio=span_ratio)


def judge(readings, limits, absolute=True):
    """Pass (True) or fail for each of the 16 states, with the reason of each failure.

    The mean loss is judged only with absolute set, for readings taken at the tester's
    temperature, since the conversion of the detectors is known there alone.
    """
    part = estimate(readings, limits)
    passed = np.ones(STATES, bool)
    reasons = [[] for _ in range(STATES)]

    def fail(states, reason):
        for state in states:
            passed[state] = False
            reasons[state].append(reason)

    if not DEAD_SPAN <= part.span_ratio <= 1 / DEAD_SPAN:
        fail(range(STATES), f"I to Q span {part.span_ratio:.2f}, a detector is dead")
        return passed, reasons

    # A step that misses is charged to whichever of its two states lies further from its
    # ideal phase, so that one state set apart fails alone rather than with both neighbours.
    for state in np.flatnonzero(part.guarded_step_deg > STEP_ERROR_DEG):
        before = (state - 1) % STATES
        charged = state if abs(part.error_deg[state]) >= abs(part.error_deg[before]) else before
        fail([charged], f"step {before} to {state} {part.step_error_deg[state]:+.1f} deg, "
                        f"{part.guarded_step_deg[state]:.1f} with its guard band")

    # if the guarded rms misses, at least one state lies beyond the rms limit on its own
    if part.rms_deg > RMS_ERROR_DEG:
        for state in np.flatnonzero(part.guarded_error_deg > RMS_ERROR_DEG):
            fail([state], f"rms error {part.rms_deg:.1f} deg with guard bands, "
                          f"this state {part.guarded_error_deg[state]:.1f}")

    least = np.min(part.loss_db - limits.gain_guard_db)
    for state in np.flatnonzero(part.loss_db + limits.gain_guard_db - least > LOSS_SPREAD_DB):
        fail([state], f"loss {part.loss_db[state] + limits.gain_guard_db[state] - least:.1f} dB "
                      f"above the least with guard bands")

    if absolute and part.mean_loss_db[0] > MEAN_LOSS_DB:
        fail(range(STATES), f"mean loss {part.mean_loss_db[0]:.1f} dB at least")
    return passed, reasons


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reference", nargs="+", required=True,
                        help="simulated healthy parts with their S21, every corner and sample")
    parser.add_argument("--tester-reference", nargs="+", required=True,
                        help="simulated healthy parts at the tester's temperature, for the mean loss")
    parser.add_argument("parts", nargs="+", help="readings of the parts under test, after --")
    arguments = parser.parse_args()
    limits = reference([load_simulated(path) for path in arguments.reference],
                       [load_simulated(path) for path in arguments.tester_reference])
    failed = False
    for path in arguments.parts:
        readings = load(path)
        part = estimate(readings, limits)
        passed, reasons = judge(readings, limits)
        failed |= not passed.all()
        worst = int(np.argmax(part.guarded_step_deg))
        print(f"{path}: {'pass' if passed.all() else 'fail'}")
        print(f"  worst step {(worst - 1) % STATES} to {worst} {part.step_error_deg[worst]:+.2f} deg "
              f"({part.guarded_step_deg[worst]:.2f} guarded), rms error {part.rms_deg:.2f} deg guarded, "
              f"loss spread {part.spread_db:.2f} dB guarded, "
              f"mean loss {part.mean_loss_db[0]:.2f} to {part.mean_loss_db[1]:.2f} dB")
        for state in range(STATES):
            print(f"  state {state:2d} {'pass' if passed[state] else 'fail, ' + ', '.join(reasons[state])}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

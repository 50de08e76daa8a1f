"""Pass or fail for each code of a part read at 27 C, on the specification's phase and loss rows at 27 C and at both ends of the temperature range.

The test mode reads the output against incident plus reflected wave at the input, so its
phase and amplitude are not those of S21. Simulated healthy parts at 27 C carry both, and
their difference, code by code, is taken off a part's readings to estimate its S21. The
spread of that difference over the simulated parts is the guard band of each estimate.
Each estimate is then moved by the simulated drift of its code to -40 C and to 125 C, and
every row is held at 27 C and at each end.
"""
import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from foyvane.measure import relative_phase, step_errors

STATES = 16
STEP_DEG = 22.5

# the specification's rows at 60 ghz
STEP_ERROR_DEG = 11.25
RMS_ERROR_DEG = 11.0
MEAN_LOSS_DB = 13.0
LOSS_SPREAD_DB = 7.5
RETURN_LOSS_DB = 8.0

# a detector whose readings span less than a fifth of the other's is taken as dead
DEAD_SPAN = 0.2

PART_COLUMNS = ("state", "i_mv", "q_mv")
SIMULATED_COLUMNS = PART_COLUMNS + ("s21_shift_deg", "s21_loss_db")
DRIFT_COLUMNS = ("process", "end", "state", "shift_deg", "loss_db")
TRUTH_COLUMNS = ("case", "temperature", "step_error_deg", "rms_error_deg", "mean_loss_db", "loss_spread_db",
                 "return_loss_db")
ENDS = ("cold", "hot")


@dataclass
class Simulated:
    """A simulated healthy part: its readings, and the S21 of each code at 60 GHz."""
    readings: np.ndarray
    shift_deg: np.ndarray
    loss_db: np.ndarray


@dataclass
class Drift:
    """Change of each code's S21 shift against code 0, and of its loss, from 27 C to one end."""
    name: str
    shift_deg: np.ndarray
    loss_db: np.ndarray

    @property
    def step_deg(self):
        return _fold(self.shift_deg - np.roll(self.shift_deg, 1))

    @property
    def relative_loss_db(self):
        return self.loss_db - self.loss_db.mean()


AT_27C = Drift("27 C", np.zeros(STATES), np.zeros(STATES))


def _lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    return [line for line in text.splitlines() if line.strip() and not line.startswith("#")]


def _records(path, allowed):
    """Rows of a csv table as {column: text}, with one of the allowed column sets."""
    table = list(csv.DictReader(_lines(path)))
    if not table or set(table[0]) not in [set(columns) for columns in allowed]:
        names = " or ".join(", ".join(columns) for columns in allowed)
        raise ValueError(f"{path}: columns must be {names}")
    for line, row in enumerate(table, 2):
        if None in row or None in row.values():
            raise ValueError(f"{path}: row {line} does not match the header")
    return table


def _numbers(path, row, names):
    try:
        values = {name: float(row[name]) for name in names}
    except ValueError:
        raise ValueError(f"{path}: {row} is not a number") from None
    if not all(np.isfinite(list(values.values()))):
        raise ValueError(f"{path}: {row} is not a finite number")
    return values


def _state(path, text):
    try:
        state = int(text)
    except ValueError:
        raise ValueError(f"{path}: state {text} is not a whole number") from None
    if not 0 <= state < STATES:
        raise ValueError(f"{path}: state {state} out of range")
    return state


def _by_state(path, rows, names):
    """The 16 rows of one part or drift in state order, each as {column: value}."""
    found = {}
    for row in rows:
        state = _state(path, row["state"])
        if state in found:
            raise ValueError(f"{path}: state {state} repeated")
        found[state] = _numbers(path, row, names)
    if len(found) != STATES:
        raise ValueError(f"{path}: {STATES - len(found)} states missing")
    return [found[state] for state in range(STATES)]


def _table(path, allowed):
    table = _records(path, allowed)
    return _by_state(path, table, [name for name in table[0] if name != "state"])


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


def load_drifts(path):
    """Every process's drift to each end, from a process,end,state,shift_deg,loss_db table."""
    table = _records(path, [DRIFT_COLUMNS])
    groups = {}
    for row in table:
        if row["end"] not in ENDS:
            raise ValueError(f"{path}: end {row['end']} is not one of {', '.join(ENDS)}")
        groups.setdefault((row["process"], row["end"]), []).append(row)
    drifts = []
    for (process, end), rows in sorted(groups.items()):
        values = _by_state(path, rows, ["shift_deg", "loss_db"])
        drift = Drift(f"{process} {'-40 C' if end == 'cold' else '125 C'}",
                      np.array([row["shift_deg"] for row in values]), np.array([row["loss_db"] for row in values]))
        if drift.shift_deg[0] != 0:
            raise ValueError(f"{path}: {drift.name} moves code 0, which is the reference of every shift")
        drifts.append(drift)
    if {end for _, end in groups} != set(ENDS):
        raise ValueError(f"{path}: drifts to both ends are needed")
    return drifts


def load_truth(path):
    """Each case's own S21 figures at each temperature, as {case: {temperature: {figure: value}}}."""
    truth = {}
    for row in _records(path, [TRUTH_COLUMNS]):
        figures = _numbers(path, row, TRUTH_COLUMNS[2:])
        temperatures = truth.setdefault(row["case"], {})
        if row["temperature"] in temperatures:
            raise ValueError(f"{path}: {row['case']} at {row['temperature']} repeated")
        temperatures[row["temperature"]] = figures
    for case, temperatures in truth.items():
        if len(temperatures) != 3:
            raise ValueError(f"{path}: {case} needs its figures at 27 C and at both ends")
    return truth


def misses_of_rows(figures):
    """The specification's rows that a part's own S21 misses at one temperature."""
    missed = []
    if figures["step_error_deg"] > STEP_ERROR_DEG:
        missed.append(f"step {figures['step_error_deg']:.2f} deg")
    if figures["rms_error_deg"] > RMS_ERROR_DEG:
        missed.append(f"rms {figures['rms_error_deg']:.2f} deg")
    if figures["mean_loss_db"] > MEAN_LOSS_DB:
        missed.append(f"mean loss {figures['mean_loss_db']:.2f} dB")
    if figures["loss_spread_db"] > LOSS_SPREAD_DB:
        missed.append(f"spread {figures['loss_spread_db']:.2f} dB")
    if figures["return_loss_db"] < RETURN_LOSS_DB:
        missed.append(f"return loss {figures['return_loss_db']:.2f} dB")
    return missed


def worst_step_deg(shift_deg):
    """Largest error of the 16 adjacent steps at one frequency, the last closing the turn."""
    return float(np.max(np.abs(step_errors(shift_deg, STEP_DEG))))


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


def read_sparams(run):
    """S21 shift and loss of each code at 60 GHz, and the row figures, from a sparams run folder."""
    shift = _post_values(run, [f"shift_deg_{state}" for state in range(STATES)])
    loss = _post_values(run, [f"loss_db_{state}" for state in range(STATES)])
    rms, mean, spread, return_loss = _post_values(
        run, ["rms_error_deg", "mean_loss_db", "loss_spread_db", "return_loss_db"])
    figures = {"step_error_deg": worst_step_deg(shift), "rms_error_deg": rms, "mean_loss_db": mean,
               "loss_spread_db": spread, "return_loss_db": return_loss}
    return shift, loss, figures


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


def corrected(readings):
    """Centred readings with the part's own I/Q gain and quadrature imbalance taken out.

    The centred readings are whitened by their covariance, which turns the ellipse that
    unequal detectors draw back into a circle of the same area.
    """
    centred = readings - centre(readings)
    points = np.column_stack([centred.real, centred.imag])
    values, vectors = np.linalg.eigh(points.T @ points / STATES)
    if values[0] <= 0:
        raise ValueError("the readings lie on a line, so their imbalance cannot be taken out")
    whitening = vectors @ np.diag(np.sqrt(np.sqrt(values.prod()) / values)) @ vectors.T
    white = points @ whitening
    return white[:, 0] + 1j * white[:, 1]


def centred(readings, correct=True):
    return corrected(readings) if correct else readings - centre(readings)


def reading_shift(readings, correct=True):
    """Phase shift of each state against state 0 as the test mode reads it, lag positive."""
    return relative_phase(np.degrees(np.angle(centred(readings, correct))))


def amplitude_db(readings, correct=True):
    """Size of each reading about the centre, in dB against 1 mV."""
    return 20 * np.log10(np.abs(centred(readings, correct)))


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
    correct: bool = True


def reference(parts, correct=True):
    """Offsets and guard bands from simulated healthy parts at the tester's temperature."""
    if not parts:
        raise ValueError("reference parts are needed")
    offsets = np.array([_fold(reading_shift(part.readings, correct) - part.shift_deg) for part in parts])
    steps = _fold(offsets - np.roll(offsets, 1, axis=1))
    gains = np.array([amplitude_db(part.readings, correct) + part.loss_db for part in parts])
    conversion = gains.mean(axis=1)
    gains -= conversion[:, None]

    offset, offset_guard = _band(offsets)
    step, step_guard = _band(steps)
    gain, gain_guard = _band(gains)
    return Reference(offset_deg=offset, offset_guard_deg=offset_guard, step_offset_deg=step,
                     step_guard_deg=step_guard, gain_db=gain, gain_guard_db=gain_guard,
                     conversion_db=(float(conversion.min()), float(conversion.max())), correct=correct)


@dataclass
class Estimate:
    """A part's S21 at 27 C as estimated from its readings."""
    error_deg: np.ndarray
    step_error_deg: np.ndarray
    loss_db: np.ndarray
    mean_loss_db: tuple
    span_ratio: float


def estimate(readings, limits):
    """Phase error of each state and of the step into it, relative loss and mean loss, from a part's readings."""
    readings = np.asarray(readings, complex)
    if readings.shape != (STATES,) or not np.all(np.isfinite(readings)):
        raise ValueError(f"{STATES} finite readings needed")
    span_ratio = float(np.ptp(readings.real) / max(np.ptp(readings.imag), 1e-12))
    if not DEAD_SPAN <= span_ratio <= 1 / DEAD_SPAN:
        nothing = np.full(STATES, np.nan)
        return Estimate(nothing, nothing, nothing, (np.nan, np.nan), span_ratio)

    measured = reading_shift(readings, limits.correct)
    error = _fold(measured - limits.offset_deg - STEP_DEG * np.arange(STATES))

    # step into each state, the one into state 0 closing the turn from state 15
    step_error = _fold(measured - np.roll(measured, 1) - limits.step_offset_deg - STEP_DEG)

    amplitude = amplitude_db(readings, limits.correct)
    loss = limits.gain_db - (amplitude - amplitude.mean())
    mean_loss = (limits.conversion_db[0] - amplitude.mean(), limits.conversion_db[1] - amplitude.mean())
    return Estimate(error_deg=error, step_error_deg=step_error, loss_db=loss, mean_loss_db=mean_loss,
                    span_ratio=span_ratio)


@dataclass
class Guarded:
    """One part's figures at one temperature, each estimate moved by its drift and widened by its guard band."""
    name: str
    error_deg: np.ndarray
    guarded_error_deg: np.ndarray
    step_error_deg: np.ndarray
    guarded_step_deg: np.ndarray
    rms_deg: float
    loss_db: np.ndarray
    spread_db: float


def at_end(part, limits, drift):
    error = part.error_deg + drift.shift_deg
    step = part.step_error_deg + drift.step_deg
    loss = part.loss_db + drift.relative_loss_db
    guarded_error = np.abs(error) + limits.offset_guard_deg
    spread = float(np.max(loss + limits.gain_guard_db) - np.min(loss - limits.gain_guard_db))
    return Guarded(name=drift.name, error_deg=error, guarded_error_deg=guarded_error, step_error_deg=step,
                   guarded_step_deg=np.abs(step) + limits.step_guard_deg,
                   rms_deg=float(np.sqrt(np.mean(guarded_error ** 2))), loss_db=loss, spread_db=spread)


def ends(part, limits, drifts):
    """The part's guarded figures at 27 C and at every drift given."""
    return [at_end(part, limits, drift) for drift in [AT_27C, *drifts]]


def judge(readings, limits, drifts):
    """Pass (True) or fail for each of the 16 states, with the reason of each failure.

    The mean loss is not judged, because the detectors' conversion moves with process
    by more than the loss row's margin and no reading on the part cancels it.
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

    for guarded in ends(part, limits, drifts):
        # A step that misses is charged to whichever of its two states lies further from its
        # ideal phase, so that one state set apart fails alone rather than with both neighbours.
        for state in np.flatnonzero(guarded.guarded_step_deg > STEP_ERROR_DEG):
            before = (state - 1) % STATES
            charged = state if abs(guarded.error_deg[state]) >= abs(guarded.error_deg[before]) else before
            fail([charged], f"step {before} to {state} {guarded.step_error_deg[state]:+.1f} deg at "
                            f"{guarded.name}, {guarded.guarded_step_deg[state]:.1f} with its guard band")

        # if the guarded rms misses, at least one state lies beyond the rms limit on its own
        if guarded.rms_deg > RMS_ERROR_DEG:
            for state in np.flatnonzero(guarded.guarded_error_deg > RMS_ERROR_DEG):
                fail([state], f"rms error {guarded.rms_deg:.1f} deg at {guarded.name} with guard bands, "
                              f"this state {guarded.guarded_error_deg[state]:.1f}")

        least = np.min(guarded.loss_db - limits.gain_guard_db)
        for state in np.flatnonzero(guarded.loss_db + limits.gain_guard_db - least > LOSS_SPREAD_DB):
            fail([state], f"loss {guarded.loss_db[state] + limits.gain_guard_db[state] - least:.1f} dB "
                          f"above the least at {guarded.name} with guard bands")
    return passed, reasons


def code_windows(limits, drifts):
    """Window of each code's estimated step error and phase error at 27 C that holds its row at both ends.

    Each window is the row's limit less the guard band, moved in from either side by the
    largest drift of that code towards it over the processes and ends.
    """
    steps = np.array([drift.step_deg for drift in [AT_27C, *drifts]])
    shifts = np.array([drift.shift_deg for drift in [AT_27C, *drifts]])
    step = (-STEP_ERROR_DEG + limits.step_guard_deg - steps.min(0), STEP_ERROR_DEG - limits.step_guard_deg - steps.max(0))
    phase = (-RMS_ERROR_DEG + limits.offset_guard_deg - shifts.min(0), RMS_ERROR_DEG - limits.offset_guard_deg - shifts.max(0))
    return step, phase


REFERENCE_CORNERS = ("tt", "ss_27", "ff_27")


def is_reference(name):
    """Whether a case is a simulated healthy part at the tester's temperature."""
    corner = name.removeprefix("healthy_").split("_sample_")[0]
    return name.startswith("healthy_") and corner in REFERENCE_CORNERS


@dataclass
class Case:
    """A simulated case judged by the test, beside the verdict that its own S21 gives."""
    name: str
    expected: bool
    missed_rows: list
    passed: np.ndarray
    estimate: Estimate


def case_paths(folder):
    """Every part's readings in a folder of cases, without its drift and truth tables."""
    return sorted(path for path in Path(folder).glob("*.csv") if path.stem not in ("drift", "truth"))


def judge_cases(folder, correct=True):
    """Every case in a folder judged against its healthy parts at 27 C, its drifts and its own S21."""
    folder = Path(folder)
    paths = case_paths(folder)
    references = [load_simulated(path) for path in paths if is_reference(path.stem)]
    limits = reference(references, correct)
    drifts = load_drifts(folder / "drift.csv")
    truth = load_truth(folder / "truth.csv")
    cases = []
    for path in paths:
        if path.stem not in truth:
            raise ValueError(f"{folder / 'truth.csv'} has no figures for {path.stem}")
        missed = [f"{row} at {temperature}" for temperature, figures in truth[path.stem].items()
                  for row in misses_of_rows(figures)]
        readings = load(path)
        passed, _ = judge(readings, limits, drifts)
        cases.append(Case(path.stem, not missed, missed, passed, estimate(readings, limits)))
    return limits, drifts, cases


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reference", nargs="+", required=True,
                        help="simulated healthy parts at 27 C with their S21, every process and sample")
    parser.add_argument("--drift", required=True, help="table of every process's drift to -40 C and 125 C")
    parser.add_argument("parts", nargs="+", help="readings of the parts under test, after --")
    arguments = parser.parse_args()
    limits = reference([load_simulated(path) for path in arguments.reference])
    drifts = load_drifts(arguments.drift)
    failed = False
    for path in arguments.parts:
        readings = load(path)
        part = estimate(readings, limits)
        passed, reasons = judge(readings, limits, drifts)
        failed |= not passed.all()
        print(f"{path}: {'pass' if passed.all() else 'fail'}")
        if np.isfinite(part.mean_loss_db[0]):
            worst = max(ends(part, limits, drifts), key=lambda guarded: guarded.guarded_step_deg.max())
            state = int(np.argmax(worst.guarded_step_deg))
            print(f"  worst step {(state - 1) % STATES} to {state} {worst.step_error_deg[state]:+.2f} deg at "
                  f"{worst.name} ({worst.guarded_step_deg[state]:.2f} guarded), mean loss "
                  f"{part.mean_loss_db[0]:.2f} to {part.mean_loss_db[1]:.2f} dB at 27 C, not judged")
        for state in range(STATES):
            print(f"  state {state:2d} {'pass' if passed[state] else 'fail, ' + ', '.join(reasons[state])}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

"""Pass or fail for each state of a part, from its 32 test-mode readings.

The phase of each reading about the centre of the constellation is fitted as

    phase_k = rotation + scale * section_k + swap * [k >= 8]

with section_k the first reference part's phase of state k mod 8, so that what every
part moves together drops out. A state fails when its residual or its radius leaves the
band of the reference parts, simulated readings of each corner and mismatch sample,
widened by the guard bands below, or when the fitted scale or swap does.
"""
import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STATES = 16

# guard bands: 2 degrees of numerical step error shown by halving the selftest step,
# and as much again for the parts between the simulated ones
PHASE_GUARD_DEG = 4.0
SCALE_GUARD = 0.04
SWAP_GUARD_DEG = 4.0
RADIUS_GUARD = 0.15

# a detector whose readings span less than a fifth of the other's is taken as dead
DEAD_SPAN = 0.2


def load(path):
    """The 16 readings of a part as an array of I + jQ in mV, from a state,i_mv,q_mv table."""
    rows = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table or set(table[0]) != {"state", "i_mv", "q_mv"}:
        raise ValueError(f"{path}: columns must be state, i_mv and q_mv")
    readings = {}
    for row in table:
        state = int(row["state"])
        if state in readings or not 0 <= state < STATES:
            raise ValueError(f"{path}: state {state} repeated or out of range")
        value = complex(float(row["i_mv"]), float(row["q_mv"]))
        if not np.isfinite(value):
            raise ValueError(f"{path}: state {state} is not a number")
        readings[state] = value
    if len(readings) != STATES:
        raise ValueError(f"{path}: {STATES - len(readings)} states missing")
    return np.array([readings[state] for state in range(STATES)])


def read_selftest(run):
    """The 16 readings that the selftest bench printed into its run folder, as I + jQ in mV."""
    text = (Path(run) / "post.log").read_text()
    values = dict(re.findall(r"^([iq]_mv_\d+) = ([-+\d.eE]+)$", text, re.M))
    missing = [f"{axis}_mv_{state}" for state in range(STATES) for axis in "iq"
               if f"{axis}_mv_{state}" not in values]
    if missing:
        raise ValueError(f"{Path(run) / 'post.log'} lacks {', '.join(missing)}")
    return np.array([complex(float(values[f"i_mv_{state}"]), float(values[f"q_mv_{state}"]))
                     for state in range(STATES)])


def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


@dataclass
class Features:
    residual_deg: np.ndarray
    radius: np.ndarray
    scale: float
    swap_deg: float
    span_ratio: float


def centre(readings):
    """Centre of the circle through the readings, which holds where whole states are missing."""
    basis = np.column_stack([readings.real, readings.imag, np.ones(readings.size)])
    (d, e, _), *_ = np.linalg.lstsq(basis, -np.abs(readings) ** 2, rcond=None)
    return complex(-d / 2, -e / 2)


def features(readings, section_deg):
    """Fit of one part's phases against the reference part's section phases."""
    centred = readings - centre(readings)
    phase = np.degrees(np.angle(centred))
    phase = _wrap(phase - phase[0])

    # unwrap against the reference, which a healthy part follows within a quarter turn
    swapped = np.arange(STATES) >= STATES // 2
    guide = np.tile(section_deg, 2) + 180.0 * swapped
    phase = guide + _wrap(phase - guide)

    basis = np.column_stack([np.ones(STATES), np.tile(section_deg, 2), swapped.astype(float)])
    (rotation, scale, swap), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    radius = np.abs(centred)
    return Features(residual_deg=phase - basis @ [rotation, scale, swap], radius=radius / np.median(radius),
                    scale=float(scale), swap_deg=float(swap),
                    span_ratio=float(np.ptp(readings.real) / np.ptp(readings.imag)))


@dataclass
class Reference:
    section_deg: np.ndarray
    residual: tuple
    radius: tuple
    scale: tuple
    swap: tuple


def reference(parts):
    """Bands of the fitted figures over the reference parts, the first of which sets the sections."""
    first = parts[0] - centre(parts[0])
    section = _wrap(np.degrees(np.angle(first[:STATES // 2])) - np.degrees(np.angle(first[0])))
    section = np.unwrap(np.radians(section))
    section = np.degrees(section)
    fitted = [features(part, section) for part in parts]
    residual = np.array([item.residual_deg for item in fitted])
    radius = np.array([item.radius for item in fitted])
    scale = [item.scale for item in fitted]
    swap = [item.swap_deg for item in fitted]
    return Reference(
        section_deg=section,
        residual=(residual.min(0) - PHASE_GUARD_DEG, residual.max(0) + PHASE_GUARD_DEG),
        radius=(radius.min(0) - RADIUS_GUARD, radius.max(0) + RADIUS_GUARD),
        scale=(min(scale) - SCALE_GUARD, max(scale) + SCALE_GUARD),
        swap=(min(swap) - SWAP_GUARD_DEG, max(swap) + SWAP_GUARD_DEG))


def judge(readings, limits):
    """Pass (True) or fail for each of the 16 states, with the reason of each failure."""
    part = features(readings, limits.section_deg)
    passed = np.ones(STATES, bool)
    reasons = [[] for _ in range(STATES)]

    def fail(states, reason):
        for state in states:
            passed[state] = False
            reasons[state].append(reason)

    if not DEAD_SPAN <= part.span_ratio <= 1 / DEAD_SPAN:
        fail(range(STATES), f"I to Q span {part.span_ratio:.2f}, a detector is dead")
        return passed, reasons
    if not limits.scale[0] <= part.scale <= limits.scale[1]:
        fail(range(1, STATES), f"step scale {part.scale:.3f}")
    if not limits.swap[0] <= part.swap_deg <= limits.swap[1]:
        fail(range(STATES // 2, STATES), f"swap {part.swap_deg:.1f} deg")
    outside = (part.residual_deg < limits.residual[0]) | (part.residual_deg > limits.residual[1])
    fail(np.flatnonzero(outside), "phase")
    outside = (part.radius < limits.radius[0]) | (part.radius > limits.radius[1])
    fail(np.flatnonzero(outside), "amplitude")
    return passed, reasons


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reference", nargs="+", required=True, help="readings of the reference parts")
    parser.add_argument("parts", nargs="+", help="readings of the parts under test")
    arguments = parser.parse_args()
    limits = reference([load(path) for path in arguments.reference])
    failed = False
    for path in arguments.parts:
        passed, reasons = judge(load(path), limits)
        failed |= not passed.all()
        print(f"{path}: {'pass' if passed.all() else 'fail'}")
        for state in range(STATES):
            print(f"  state {state:2d} {'pass' if passed[state] else 'fail, ' + ', '.join(reasons[state])}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

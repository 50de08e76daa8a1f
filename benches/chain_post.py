import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import read_wrdata, relative_phase, tone, worst_step_error

FREQ = 60e9
STATES = 16
WINDOW = 10 / FREQ
SETTLE = 50e-12
GUARD = 10e-12
TONE_START = 0.15e-9
REST = 0.05
CONTROLS = [f"xdut.c{k}" for k in range(1, 8)] + ["xdut.swap", "xdut.swap_b"]

run = Path(os.environ["SIGNOFF_DIR"])


def decode(levels, rail):
    """State held by the controls at each sample, or -1 while one is off its rail or the pattern is not a code."""
    high = levels > rail / 2
    resting = np.all(np.minimum(np.abs(levels), np.abs(levels - rail)) < REST * rail, axis=1)
    count = high[:, :7].sum(axis=1)
    thermometer = np.all(high[:, :7] == (np.arange(7) < count[:, None]), axis=1)
    paired = high[:, 7] != high[:, 8]
    return np.where(resting & thermometer & paired, count + 8 * high[:, 7], -1)


def window(t, held, state):
    """Measuring window at the end of the longest stretch in which the controls hold state."""
    inside = np.diff(np.r_[0, (held == state).astype(int), 0])
    starts = np.flatnonzero(inside == 1)
    stops = np.flatnonzero(inside == -1) - 1
    if starts.size == 0:
        raise ValueError(f"the controls never show state {state}")
    longest = int(np.argmax(t[stops] - t[starts]))
    first = max(t[starts[longest]] + SETTLE, TONE_START)
    stop = t[stops[longest]] - GUARD
    if stop - first < WINDOW:
        raise ValueError(f"state {state} is settled for {(stop - first) * 1e12:.0f} ps, {WINDOW * 1e12:.0f} ps needed")
    return stop - WINDOW, stop


try:
    t, vin, vout, supply, *levels = read_wrdata(run / "chain.txt", ["vin", "vout", "supply", *CONTROLS])
    held = decode(np.column_stack(levels), float(np.mean(supply)))

    # output against input in each state, and its drift between the halves of the window
    ratio = []
    drift = []
    for state in range(STATES):
        start, stop = window(t, held, state)
        middle = (start + stop) / 2
        ratio.append(tone(t, vout, FREQ, start, stop) / tone(t, vin, FREQ, start, stop))
        early = tone(t, vout, FREQ, start, middle) / tone(t, vin, FREQ, start, middle)
        late = tone(t, vout, FREQ, middle, stop) / tone(t, vin, FREQ, middle, stop)
        drift.append(abs(np.degrees(np.angle(late / early))))
    ratio = np.array(ratio)

    shift = relative_phase(np.degrees(np.angle(ratio)))
    error, worst = worst_step_error(shift)
except ValueError as failure:
    sys.exit(f"chain: {failure}")

gain = 20 * np.log10(np.abs(ratio))
for state in range(STATES):
    print(f"shift_deg_{state} = {shift[state]:.2f}")
    print(f"gain_db_{state} = {gain[state]:.2f}")
print(f"worst_step_from = {worst}")
print(f"window_drift_deg = {max(drift):.3f}")
print(f"step_error_deg = {error:.3f}")

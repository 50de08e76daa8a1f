import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import (STATES, control_state, line_state, read_wrdata, relative_phase, settled_window, transmission,
                             worst_step_error)

FREQ = 60e9
WINDOW = 10 / FREQ
SETTLE = 50e-12
GUARD = 10e-12
TONE_START = 0.15e-9
REST = 0.05
CONTROLS = [f"xdut.c{k}" for k in range(1, 8)] + ["xdut.swap", "xdut.swap_b"]

run = Path(os.environ["SIGNOFF_DIR"])


try:
    t, emf, vout, supply, *levels = read_wrdata(run / "chain.txt", ["emf", "vout", "supply", *CONTROLS])
    held = control_state(np.column_stack(levels), float(np.mean(supply)), REST)

    # Output against the source's open-circuit voltage, as S21 takes it. The input node
    # holds the reflected wave too, so its phase moves with S11 from state to state.
    ratio = []
    drift = []
    for code in range(STATES):
        start, stop = settled_window(t, held, line_state(code), WINDOW, SETTLE, GUARD, TONE_START)
        middle = (start + stop) / 2
        ratio.append(transmission(t, emf, vout, FREQ, start, stop))
        early = transmission(t, emf, vout, FREQ, start, middle)
        late = transmission(t, emf, vout, FREQ, middle, stop)
        drift.append(abs(np.degrees(np.angle(late / early))))
    ratio = np.array(ratio)

    shift = relative_phase(np.degrees(np.angle(ratio)))
    error, worst = worst_step_error(shift)
except ValueError as failure:
    sys.exit(f"chain: {failure}")

gain = 20 * np.log10(np.abs(ratio))
for state in range(STATES):
    print(f"shift_deg_{state} = {shift[state]:.2f}")
    print(f"loss_db_{state} = {-gain[state]:.2f}")
print(f"worst_step_from = {worst}")
print(f"window_drift_deg = {max(drift):.3f}")
print(f"step_error_deg = {error:.3f}")

import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import insertion_loss_db, line_state, read_two_port, relative_phase, rms_phase_error

run = Path(os.environ["SIGNOFF_DIR"])
states = range(16)

s = []
for state in states:
    frequency, matrix = read_two_port(run / f"forward_{state}", run / f"reverse_{state}")
    s.append(matrix)
s = np.array(s)
s11, s21, s22 = s[:, :, 0, 0], s[:, :, 1, 0], s[:, :, 1, 1]

band = (frequency > 59e9 - 1e6) & (frequency < 62e9 + 1e6)
wide = (frequency > 55e9 - 1e6) & (frequency < 65e9 + 1e6)
if band.sum() < 7 or wide.sum() < 21:
    sys.exit(f"frequency points missing in {run}")

# rms error at each frequency
phase = np.degrees(np.angle(s21))
rms = np.array([rms_phase_error(relative_phase(phase[:, k])) for k in range(frequency.size)])

# loss at 60 ghz
centre = int(np.argmin(np.abs(frequency - 60e9)))
if abs(frequency[centre] - 60e9) > 1e6:
    sys.exit(f"no point at 60 GHz in {run}")
loss = insertion_loss_db(s21[:, centre])
shift = relative_phase(phase[:, centre])

return_loss = -20 * np.log10(np.maximum(np.abs(s11[:, band]), np.abs(s22[:, band])))

for state in states:
    print(f"shift_deg_{state} = {shift[state]:.2f}")
    print(f"loss_db_{state} = {loss[state]:.2f}")
for k in np.flatnonzero(wide):
    print(f"rms_deg_{frequency[k] / 1e9:.1f}ghz = {rms[k]:.2f}".replace(".", "p", 1))
print(f"rms_error_deg = {rms[band].max():.3f}")
print(f"rms_error_wide_deg = {rms[wide].max():.3f}")
print(f"mean_loss_db = {loss.mean():.3f}")
print(f"loss_spread_db = {loss.max() - loss.min():.3f}")
print(f"return_loss_db = {return_loss.min():.3f}")

with open(run / "states.md", "w") as table:
    table.write("| Code | Line state | Phase shift (deg) | Error (deg) | Insertion loss (dB) |\n|---|---|---|---|---|\n")
    for state in states:
        table.write(f"| {state} | {line_state(state)} | {shift[state]:.1f} | {shift[state] - 22.5 * state:+.1f} "
                    f"| {loss[state]:.2f} |\n")

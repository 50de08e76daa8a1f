import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import STATES, insertion_loss_db, iq_distance, mean_level, read_wrdata, relative_phase, transmission

FREQ = 60e9
FIRST_READING_END = 12.5e-9
DWELL = 2e-9
READING = 12 / FREQ
DISABLE = 42.5e-9

run = Path(os.environ["SIGNOFF_DIR"])

try:
    t, det_i, det_q, emf, vout, supply = read_wrdata(
        run / "detector.txt", ["det_i", "det_q", "emf", "vout", "supply"])

    # each state read at the end of its dwell, with its drift between the two halves
    i_mv, q_mv, drift_mv, s21 = [], [], [], []
    for state in range(STATES):
        stop = FIRST_READING_END + state * DWELL
        start = stop - READING
        middle = stop - READING / 2
        i_mv.append(1e3 * mean_level(t, det_i, start, stop))
        q_mv.append(1e3 * mean_level(t, det_q, start, stop))
        drift_mv.append(1e3 * max(
            abs(mean_level(t, det_i, middle, stop) - mean_level(t, det_i, start, middle)),
            abs(mean_level(t, det_q, middle, stop) - mean_level(t, det_q, start, middle))))
        s21.append(transmission(t, emf, vout, FREQ, start, stop))
    i_mv, q_mv, s21 = np.array(i_mv), np.array(q_mv), np.array(s21)
    distance, (first, second) = iq_distance(i_mv, q_mv)

    # Codes k and k + 8 differ by the swap alone, so they lie opposite each other about
    # the centre of the readings, and the angle of a reading about it falls as the lag grows.
    centre = complex(i_mv.mean(), q_mv.mean())
    reading = i_mv + 1j * q_mv - centre
    test_shift = relative_phase(np.degrees(np.angle(reading)))
    s21_shift = relative_phase(np.degrees(np.angle(s21)))
    apart = (test_shift - s21_shift + 180) % 360 - 180
    s21_loss = insertion_loss_db(s21)

    current_ma = 1e3 * mean_level(t, supply, FIRST_READING_END - READING, DISABLE)
except ValueError as failure:
    sys.exit(f"selftest: {failure}")

for k in range(STATES):
    print(f"i_mv_{k} = {i_mv[k]:.2f}")
    print(f"q_mv_{k} = {q_mv[k]:.2f}")
    print(f"test_shift_deg_{k} = {test_shift[k]:.2f}")
    print(f"s21_shift_deg_{k} = {s21_shift[k]:.2f}")
    print(f"s21_loss_db_{k} = {s21_loss[k]:.3f}")
print(f"closest_pair_from = {first}")
print(f"closest_pair_to = {second}")
print(f"window_drift_mv = {max(drift_mv):.3f}")
print(f"test_against_s21_deg = {np.max(np.abs(apart)):.2f}")
print(f"s21_mean_loss_db = {s21_loss.mean():.3f}")
print(f"test_current_ma = {current_ma:.3f}")
print(f"iq_distance_mv = {distance:.2f}")

with open(run / "states.md", "w") as table:
    table.write("| Code | I (mV) | Q (mV) | Test-mode shift (deg) | S21 shift (deg) | Apart (deg) |\n")
    table.write("|---|---|---|---|---|---|\n")
    for k in range(STATES):
        table.write(f"| {k} | {i_mv[k]:.1f} | {q_mv[k]:.1f} | {test_shift[k]:.1f} | {s21_shift[k]:.1f} | {apart[k]:+.1f} |\n")

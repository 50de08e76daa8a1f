import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import STATES, iq_distance, read_wrdata

COLUMNS = ["i_mv", "q_mv", "i_drift_mv", "q_drift_mv"]

run = Path(os.environ["SIGNOFF_DIR"])

try:
    state, i_mv, q_mv, i_drift, q_drift = read_wrdata(run / "readings.txt", COLUMNS)
    if not np.array_equal(state, np.arange(STATES)):
        raise ValueError(f"states {state.tolist()} read, 0 to {STATES - 1} expected")
    distance, (first, second) = iq_distance(i_mv, q_mv)
except ValueError as failure:
    sys.exit(f"selftest: {failure}")

for k in range(STATES):
    print(f"i_mv_{k} = {i_mv[k]:.2f}")
    print(f"q_mv_{k} = {q_mv[k]:.2f}")
print(f"closest_pair_from = {first}")
print(f"closest_pair_to = {second}")
print(f"window_drift_mv = {max(np.max(np.abs(i_drift)), np.max(np.abs(q_drift))):.3f}")
print(f"iq_distance_mv = {distance:.2f}")

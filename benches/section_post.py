import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import bloch, read_two_port

run = Path(os.environ["SIGNOFF_DIR"])
marks = {"59": 59e9, "60p5": 60.5e9, "62": 62e9}

phases = {}
for level, state in ((0, "off"), (1, "on")):
    frequency, s = read_two_port(run / f"forward{level}.txt", run / f"reverse{level}.txt", ["va", "vb"])
    phase, attenuation, impedance = bloch(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    phases[state] = phase
    for name, mark in marks.items():
        k = int(np.argmin(np.abs(frequency - mark)))
        if abs(frequency[k] - mark) > 1e6:
            sys.exit(f"no point at {mark / 1e9:g} GHz in {run}")
        print(f"phase_{state}_deg_{name} = {phase[k]:.3f}")
        print(f"impedance_{state}_ohm_{name} = {impedance[k]:.2f}")
        print(f"attenuation_{state}_db_{name} = {attenuation[k]:.3f}")

for name, mark in marks.items():
    k = int(np.argmin(np.abs(frequency - mark)))
    print(f"step_deg_{name} = {phases['on'][k] - phases['off'][k]:.3f}")

import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import bloch, read_two_port

run = Path(os.environ["SIGNOFF_DIR"])
cell_marks = {"59": 59e9, "62": 62e9, "65": 65e9}
section_marks = {"59": 59e9, "60p5": 60.5e9, "62": 62e9}


def index(frequency, mark):
    k = int(np.argmin(np.abs(frequency - mark)))
    if abs(frequency[k] - mark) > 1e6:
        sys.exit(f"no point at {mark / 1e9:g} GHz in {run}")
    return k


phases = {}
cell_worst = 0.0
for level, state in ((0, "off"), (1, "on")):
    try:
        frequency, s = read_two_port(run / f"forward{level}.txt", run / f"reverse{level}.txt", ["va", "vb"])
        cell_frequency, cell = read_two_port(run / f"cell_forward{level}.txt", run / f"cell_reverse{level}.txt",
                                            ["ca", "cb"])
    except ValueError as error:
        sys.exit(f"section: {error}")

    phase, attenuation, impedance = bloch(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    phases[state] = phase
    for name, mark in section_marks.items():
        k = index(frequency, mark)
        print(f"phase_{state}_deg_{name} = {phase[k]:.3f}")
        print(f"impedance_{state}_ohm_{name} = {impedance[k]:.2f}")
        print(f"attenuation_{state}_db_{name} = {attenuation[k]:.3f}")

    # one ladder cell, repeated without end
    phase, attenuation, impedance = bloch(cell[:, 0, 0], cell[:, 0, 1], cell[:, 1, 0], cell[:, 1, 1])
    for name, mark in cell_marks.items():
        k = index(cell_frequency, mark)
        print(f"cell_phase_{state}_deg_{name} = {phase[k]:.3f}")
        print(f"cell_impedance_{state}_ohm_{name} = {impedance[k]:.2f}")
    cell_worst = max(cell_worst, phase[index(cell_frequency, 65e9)])

for name, mark in section_marks.items():
    k = index(frequency, mark)
    print(f"step_deg_{name} = {phases['on'][k] - phases['off'][k]:.3f}")
print(f"cell_phase_deg_65 = {cell_worst:.3f}")

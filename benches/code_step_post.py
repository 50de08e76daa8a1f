import os
import sys
from pathlib import Path

import numpy as np

from foyvane import gates
from foyvane.measure import control_state, line_state, read_wrdata, tone

IMPEDANCE = 100.0
SETTLED = 0.3e-9
FIRST = 3
CHANGES = [(0.5e-9, 12), (1.7e-9, 3), (2.9e-9, 4), (4.1e-9, 11), (5.3e-9, 4), (6.5e-9, 3), (7.7e-9, 11), (8.9e-9, 12)]
EDGE = 25e-12

run = Path(os.environ["SIGNOFF_DIR"])

try:
    t, emf, *columns = read_wrdata(run / "nodes", ["emf", *gates.nodes()])
    voltage = dict(zip(gates.nodes(), columns))

    # The tone's frequency is taken from the source's rising crossings, so that a run at a
    # band edge is read at its own frequency.
    late = t >= SETTLED
    rising = np.flatnonzero((emf[:-1] < 0) & (emf[1:] >= 0) & late[:-1])
    if rising.size < 100:
        raise ValueError(f"{rising.size} periods of the source tone")
    crossings = t[rising] - emf[rising] * (t[rising + 1] - t[rising]) / (emf[rising + 1] - emf[rising])
    freq = (crossings.size - 1) / (crossings[-1] - crossings[0])

    # input power from the source's own tone before the first change
    source = abs(tone(t, emf, freq, SETTLED, CHANGES[0][0]))
    pin_dbm = 10 * np.log10(source**2 / (8 * IMPEDANCE) / 1e-3)

    # stress of every device, and the tone it would take to reach the limit
    worst = {}
    scale = {}
    for device, gate, channel in gates.pairs():
        difference = voltage[gate][late] - voltage[channel][late]
        worst[device] = np.abs(difference).max()
        _, slow, fast = gates.separate(t[late], difference, freq)
        scale[device] = gates.tone_scale(slow, fast)

    # each code must have reached its line state on the controls before the next change
    levels = np.column_stack([voltage[node] for node in gates.controls()])
    held = control_state(levels, levels[0].max())
    by_change = {}
    ends = [start for start, _ in CHANGES[1:]] + [t[-1]]
    before = FIRST
    for (start, code), stop in zip(CHANGES, ends):
        if held[np.searchsorted(t, start - EDGE)] != line_state(before):
            raise ValueError(f"code {before} does not hold line state {line_state(before)} at {(start - EDGE) * 1e9:.3f} ns")
        inside = (t >= start) & (t < stop)
        by_change[f"{before}_{code}"] = max(np.abs(voltage[gate][inside] - voltage[channel][inside]).max()
                                            for _, gate, channel in gates.pairs())
        before = code
    if held[-1] != line_state(before):
        raise ValueError(f"code {before} does not hold line state {line_state(before)} at the end")

    # common mode of the line, each ladder node's pair averaged over one period
    common = []
    ladder = gates.ladder_nodes()
    for p, n in zip(ladder[0::2], ladder[1::2]):
        _, slow, _ = gates.separate(t[late], (voltage[p][late] + voltage[n][late]) / 2, freq)
        common.append(np.abs(slow).max())
except ValueError as failure:
    sys.exit(f"code_step: {failure}")

device = max(worst, key=worst.get)
limited = min(scale, key=scale.get)
print(f"tone_ghz = {freq / 1e9:.3f}")
print(f"pin_dbm = {pin_dbm:.2f}")
for name, stress in by_change.items():
    first, second = (int(code) for code in name.split("_"))
    print(f"gate_v_{name} = {stress:.3f}")
    print(f"line_states_{name} = {line_state(first)} to {line_state(second)}")
print(f"common_mode_mv = {1e3 * max(common):.1f}")
print(f"gate_v_max = {worst[device]:.3f}")
print(f"worst device: {device}")
if scale[limited] > 0:
    print(f"code_step_limit_dbm = {pin_dbm + 20 * np.log10(scale[limited]):.2f}")
else:
    print(f"without the tone {limited} already reaches {gates.LIMIT} V")

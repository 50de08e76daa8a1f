import os
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import SMALL_SIGNAL_POINTS, limit_crossing, p1db, read_wrdata, tone

FREQ = 60e9
LEAD = 0.1e-9
LEVEL = 0.13e-9
WINDOW = 3 / FREQ
IMPEDANCE = 100.0
LIMIT = 1.5
LEVELS = {0: 10, 7: 12}

LINE = ["xdut.inp", "xdut.inn"] + [f"xdut.xshift.n{k}{side}" for k in range(1, 8) for side in "pn"]
CONTROLS = [f"xdut.c{k}" for k in range(1, 8)] + ["xdut.swap", "xdut.swap_b"]
QUAD = ["xdut.xshift.qap", "xdut.xshift.qan", "xdut.xshift.qbp", "xdut.xshift.qbn"]

# varactor gates against their section's control, quad gates against the channel nodes
PAIRS = [(line, f"xdut.c{k}") for k in range(1, 8) for line in LINE[2 * k - 2:2 * k + 2]]
PAIRS += [(gate, channel) for gate in ("xdut.swap", "xdut.swap_b") for channel in QUAD]

run = Path(os.environ["SIGNOFF_DIR"])


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def sweep(state, levels):
    """Input and output power in dBm and the highest gate voltage of any device, one row a level."""
    t, emf, vout, *nodes = read_wrdata(run / f"out_{state}", ["emf", "vout", *LINE, *CONTROLS, *QUAD])
    voltage = dict(zip(LINE + CONTROLS + QUAD, nodes))
    if abs(t[-1] - (LEAD + levels * LEVEL)) > 1e-12:
        raise ValueError(f"state {state} ends at {t[-1] * 1e9:.3f} ns, {levels} levels expected")

    rows = []
    for level in range(levels):
        stop = LEAD + (level + 1) * LEVEL
        start = stop - WINDOW
        inside = (t >= start) & (t < stop)
        source = abs(tone(t, emf, FREQ, start, stop))
        output = abs(tone(t, vout, FREQ, start, stop))
        stress = max(np.abs(voltage[a][inside] - voltage[b][inside]).max() for a, b in PAIRS)
        rows.append((dbm(source**2 / (8 * IMPEDANCE)), dbm(output**2 / (2 * IMPEDANCE)), stress))
    return np.array(rows)


compression = {}
above = {}
limit = {}
try:
    for state, levels in LEVELS.items():
        pin, pout, stress = sweep(state, levels).T
        gain = pout - pin
        for level in range(levels):
            print(f"pin_dbm_{state}_{level} = {pin[level]:.2f}")
            print(f"gain_db_{state}_{level} = {gain[level]:.3f}")
            print(f"gate_v_{state}_{level} = {stress[level]:.3f}")

        # A state that keeps within 1 dB up to its top level only bounds the figure from
        # below, because ngspice cannot follow the line a few dB higher.
        if gain.min() > gain[:SMALL_SIGNAL_POINTS].mean() - 1:
            above[state] = pin[-1]
        else:
            compression[state] = p1db(pin, pout)
        limit[state] = limit_crossing(pin, stress, LIMIT)

    # a state that never compresses only bounds the figure from below
    reached = {**above, **compression}
    weakest = min(reached, key=reached.get)
except ValueError as failure:
    sys.exit(f"compression: {failure}")

for state in LEVELS:
    if state in compression:
        print(f"p1db_dbm_{state} = {compression[state]:.2f}")
    else:
        print(f"p1db_above_dbm_{state} = {above[state]:.2f}")
    print(f"gate_limit_dbm_{state} = {limit[state]:.2f}")
print(f"p1db_dbm = {reached[weakest]:.2f}")
if weakest in above:
    print(f"p1db_dbm is a lower bound: state {weakest} holds within 1 dB up to the top of its sweep")
print(f"gate_limit_dbm = {min(limit.values()):.2f}")

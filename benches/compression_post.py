import os
import sys
from pathlib import Path

import numpy as np

from foyvane import gates
from foyvane.measure import SMALL_SIGNAL_POINTS, limit_crossing, line_state, p1db, read_wrdata, tone

FREQ = 60e9
LEAD = 0.1e-9
LEVEL = 0.13e-9
WINDOW = 3 / FREQ
IMPEDANCE = 100.0
LEVELS = {12: 10, 3: 12}

run = Path(os.environ["SIGNOFF_DIR"])


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def sweep(code, levels):
    """Input and output power in dBm, the highest gate voltage of any device and that device, one row a level."""
    t, emf, vout, *columns = read_wrdata(run / f"out_{code}", ["emf", "vout", *gates.nodes()])
    voltage = dict(zip(gates.nodes(), columns))
    if abs(t[-1] - (LEAD + levels * LEVEL)) > 1e-12:
        raise ValueError(f"code {code} ends at {t[-1] * 1e9:.3f} ns, {levels} levels expected")

    rows, devices = [], []
    for level in range(levels):
        stop = LEAD + (level + 1) * LEVEL
        start = stop - WINDOW
        inside = (t >= start) & (t < stop)
        source = abs(tone(t, emf, FREQ, start, stop))
        output = abs(tone(t, vout, FREQ, start, stop))
        stress = {device: np.abs(voltage[gate][inside] - voltage[channel][inside]).max()
                  for device, gate, channel in gates.pairs()}
        device = max(stress, key=stress.get)
        rows.append((dbm(source**2 / (8 * IMPEDANCE)), dbm(output**2 / (2 * IMPEDANCE)), stress[device]))
        devices.append(device)
    return np.array(rows), devices


compression = {}
above = {}
limit = {}
limited = {}
unreached = set()
try:
    # every varactor gate of the netlist that was run must be among the nodes read
    missing = gates.missing_varactors(run / "run.sp")
    if missing:
        raise ValueError(f"varactor gates not read: {', '.join(missing)}")

    for code, levels in LEVELS.items():
        rows, devices = sweep(code, levels)
        pin, pout, stress = rows.T
        gain = pout - pin
        for level in range(levels):
            print(f"pin_dbm_{code}_{level} = {pin[level]:.2f}")
            print(f"gain_db_{code}_{level} = {gain[level]:.3f}")
            print(f"gate_v_{code}_{level} = {stress[level]:.3f}")

        # A state that keeps within 1 dB up to its top level only bounds the figure from
        # below, because ngspice cannot follow the line a few dB higher.
        if gain.min() > gain[:SMALL_SIGNAL_POINTS].mean() - 1:
            above[code] = pin[-1]
        else:
            compression[code] = p1db(pin, pout)
        # with every gate under the limit to the top level, the top level bounds the limit from below
        if stress.max() > gates.LIMIT:
            limit[code] = limit_crossing(pin, stress, gates.LIMIT)
            limited[code] = devices[np.flatnonzero(stress > gates.LIMIT)[0]]
        else:
            limit[code] = pin[-1]
            unreached.add(code)
            limited[code] = f"none up to the top of the sweep, {devices[int(np.argmax(stress))]} highest"

    # a state that never compresses only bounds the figure from below
    reached = {**above, **compression}
    weakest = min(reached, key=reached.get)
except ValueError as failure:
    sys.exit(f"compression: {failure}")

for code in LEVELS:
    print(f"line_state_{code} = {line_state(code)}")
    if code in compression:
        print(f"p1db_dbm_{code} = {compression[code]:.2f}")
    else:
        print(f"p1db_above_dbm_{code} = {above[code]:.2f}")
    print(f"gate_limit_dbm_{code} = {limit[code]:.2f}")
    print(f"gate_limit_device_{code}: {limited[code]}")
print(f"p1db_dbm = {reached[weakest]:.2f}")
if weakest in above:
    print(f"p1db_dbm is a lower bound: code {weakest} holds within 1 dB up to the top of its sweep")
print(f"gate_limit_dbm = {min(limit.values()):.2f}")
if unreached == set(LEVELS):
    print("gate_limit_dbm is a lower bound: every gate stays within the limit up to the top of both sweeps")

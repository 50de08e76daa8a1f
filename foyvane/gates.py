"""Gate and channel nodes of every sg13_lv device on the line, as the foyvane level names them."""
import numpy as np

SECTIONS = 7
CELLS = 3
LIMIT = 1.5


def ladder_nodes(top="xdut"):
    return [f"{top}.xshift.xs{section}.xc{cell}.{side}"
            for section in range(1, SECTIONS + 1) for cell in range(1, CELLS + 1) for side in "pn"]


def controls(top="xdut"):
    return [f"{top}.c{section}" for section in range(1, SECTIONS + 1)] + [f"{top}.swap", f"{top}.swap_b"]


def driver_inputs(top="xdut"):
    return [f"{top}.t{section}" for section in range(1, SECTIONS + 1)] + [f"{top}.swap_n", f"{top}.swap_b_n"]


def quad_nodes(top="xdut"):
    return [f"{top}.xshift.{node}" for node in ("qap", "qan", "qbp", "qbn")]


def nodes(top="xdut"):
    return ladder_nodes(top) + controls(top) + driver_inputs(top) + quad_nodes(top)


def pairs(top="xdut"):
    """(device, gate node, channel node) for every varactor unit side, quad gate and driver."""
    found = []
    for section in range(1, SECTIONS + 1):
        for cell in range(1, CELLS + 1):
            for side in "pn":
                node = f"{top}.xshift.xs{section}.xc{cell}.{side}"
                found.append((f"section {section} cell {cell} {side}", node, f"{top}.c{section}"))
    for gate in controls(top)[-2:]:
        for channel in quad_nodes(top):
            found.append((f"quad {gate.rsplit('.', 1)[1]} {channel.rsplit('.', 1)[1]}", gate, channel))
    for gate, drain in zip(driver_inputs(top), controls(top)):
        found.append((f"driver {drain.rsplit('.', 1)[1]}", gate, drain))
    return found


def separate(t, v, freq, step=0.25e-12):
    """Uniform time, the part of v averaged over one period of freq, and the rest (the tone).

    Only the times that a whole period centred on them covers are kept, so the ends
    carry no average over time outside the trace.
    """
    grid = np.arange(t[0], t[-1], step)
    level = np.interp(grid, t, v)
    width = int(round(1 / (freq * step)))
    if width < 8 or grid.size < 4 * width:
        raise ValueError(f"{grid.size} samples for a period of {width}")
    slow = np.convolve(level, np.ones(width) / width, mode="valid")
    kept = slice((width - 1) // 2, (width - 1) // 2 + slow.size)
    return grid[kept], slow, level[kept] - slow


def tone_scale(slow, fast, limit=LIMIT):
    """Largest factor a on the tone for which |slow + a * fast| stays within limit, at most 1000."""
    if np.abs(slow).max() >= limit:
        return 0.0
    low, high = 0.0, 1.0
    while np.abs(slow + high * fast).max() < limit:
        low, high = high, 2 * high
        if high > 1e3:
            return 1e3
    for _ in range(40):
        middle = (low + high) / 2
        if np.abs(slow + middle * fast).max() < limit:
            low = middle
        else:
            high = middle
    return low

"""Gate and channel nodes of every sg13_lv device on the line, as the foyvane level names them."""
from pathlib import Path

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


# each quad device's gate inside its gate resistor, with the two quad nodes it joins
QUAD_DEVICES = {"gsp": ("qap", "qbp"), "gsn": ("qan", "qbn"), "gcp": ("qap", "qbn"), "gcn": ("qan", "qbp")}


def quad_gates(top="xdut"):
    return [f"{top}.xshift.xquad.{gate}" for gate in QUAD_DEVICES]


def nodes(top="xdut"):
    return ladder_nodes(top) + controls(top) + driver_inputs(top) + quad_nodes(top) + quad_gates(top)


def pairs(top="xdut"):
    """(device, gate node, channel node) for every varactor unit side, quad gate and driver."""
    found = []
    for section in range(1, SECTIONS + 1):
        for cell in range(1, CELLS + 1):
            for side in "pn":
                node = f"{top}.xshift.xs{section}.xc{cell}.{side}"
                found.append((f"section {section} cell {cell} {side}", node, f"{top}.c{section}"))
    for gate, channels in QUAD_DEVICES.items():
        for channel in channels:
            found.append((f"quad {gate} {channel}", f"{top}.xshift.xquad.{gate}", f"{top}.xshift.{channel}"))
    for gate, drain in zip(driver_inputs(top), controls(top)):
        found.append((f"driver {drain.rsplit('.', 1)[1]}", gate, drain))
    return found


def statements(path):
    """Lines of a deck in lower case, continuations joined, comments dropped and includes read in."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ValueError(f"{path} begins with a continuation")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    lines = []
    for line in found:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if included.suffix in (".spice", ".sp", ".cir"):
                lines += statements(included)
                continue
        lines.append(line.lower())
    return lines


def instances_of(lines, cell):
    """Full node names on the ports of every instance of a subcircuit, from the top level down."""
    bodies, current = {}, None
    top = []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            bodies[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            bodies[current][1].append(words)
        else:
            top.append(words)

    found = []

    def walk(body, prefix, names):
        for words in body:
            if not words[0].startswith("x"):
                continue
            terminals = [word for word in words[1:] if "=" not in word]
            if not terminals:
                continue
            *nets, name = terminals
            full = [net if net == "0" else names.get(net, f"{prefix}{net}") for net in nets]
            if name == cell:
                found.append(full)
            elif name in bodies:
                ports, inner = bodies[name]
                if len(ports) != len(full):
                    raise ValueError(f"{words[0]} gives {name} {len(full)} nodes, it has {len(ports)} ports")
                walk(inner, f"{prefix}{words[0]}.", dict(zip(ports, full)))

    walk(top, "", {})
    return found


def missing_varactors(deck, top="xdut"):
    """Gate nodes of varactor units in a deck that the pairs do not read against their control."""
    listed = {(gate, channel) for _, gate, channel in pairs(top)}
    missing = []
    for a, b, control in instances_of(statements(deck), "varactor"):
        missing += [gate for gate in (a, b) if (gate, control) not in listed]
    return missing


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

#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)

PAD = 0.30
CONTACT = 0.16
VIA = 0.19

# varactor unit: sg13_lv_pmos fingers on the kit pcell's pitch for l = 0.15 um, a and b
# alternating in each strip. FINGERS is the count on each gate
FINGERS = 16
STRIPS = 2
FINGER_WIDTH = 1.5
FINGER_LENGTH = 0.15
PITCH = 0.53
GATE_OFFSET = 0.34
SD_METAL = 0.23
CTL_STRIP = 0.30

# across a strip: each side has an inner and an outer gate strap, each under a metal2 and
# metal3 copy joined to it by two rows of vias along its length. the a and b straps are kept
# 1.2 um apart because at 0.28 um their stacked sidewalls put 20 fF between a and b
STRAP = 0.64
STRAP_GAP = 1.2
STRIP_GAP = 1.2
INNER_GAP = 0.20
POLY_CUTS = 2
VIA_PITCH = 0.41
SELECT = (0.18, 0.30)

# beside the strips: well tie with the ctl bar over it, then the gate bus outside the well
TIE_GAP = 0.40
WELL = 0.31
CTL_BAR = 0.50
BUS = 1.5


# the kit's typical resistances from its magic extraction rules, ohm a square and ohm a cut
SHEET = {"poly": 7.0, "metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
         "topmetal1": 0.018, "topmetal2": 0.011}
CUT = {"contact": 17.0, "poly_contact": 15.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0,
       "topvia1": 2.2, "topvia2": 1.1}


def cuts(kind, count):
    return f"{count} {kind}", CUT[kind] / count


def strip(layer, length, width, taps="none"):
    """A strip's series resistance. One that feeds taps spread evenly along it counts a third
    of its end-to-end value when fed from one end, and a twelfth when fed from both."""
    share = {"none": 1.0, "one": 1 / 3, "both": 1 / 12}[taps]
    return f"{layer} {length:g} x {width:g} um", share * SHEET[layer] * length / width


def path(gate, net, *parts, model=None):
    entry = {"gate": gate, "net": net, "ohm": sum(ohm for _, ohm in parts), "parts": [list(part) for part in parts]}
    if model:
        entry["model"] = model
    return entry


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(cell, layer, name, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


def repeat(part, count):
    name, ohm = part
    return f"{count} x {name}", ohm / count


def parallel(*parts):
    return "(" + " || ".join(name for name, _ in parts) + ")", 1 / sum(1 / ohm for _, ohm in parts)


def via_stack(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL2, x, y, 0.40)
    square(cell, VIA2, x, y, VIA)


def column(cell, x, y, width):
    count = int((width - 2 * 0.07 + 0.18) / (CONTACT + 0.18))
    step = (width - 2 * 0.07 - CONTACT) / (count - 1)
    for i in range(count):
        low = y - width / 2 + 0.07 + i * step
        box(cell, CONT, x - CONTACT / 2, low, x + CONTACT / 2, low + CONTACT)
    box(cell, METAL1, x - SD_METAL / 2, y - width / 2 + 0.02, x + SD_METAL / 2, y + width / 2 - 0.02)
    square(cell, VIA1, x, y, VIA)


def poly_pad(cell, x, y, count):
    span = count * CONTACT + (count - 1) * 0.18
    box(cell, GATPOLY, x - PAD / 2, y - span / 2 - 0.07, x + PAD / 2, y + span / 2 + 0.07)
    for i in range(count):
        square(cell, CONT, x, y + (i - (count - 1) / 2) * (CONTACT + 0.18), CONTACT)


def via_rows(cell, x0, x1, y):
    count = int((x1 - x0 - 0.1 - VIA) / VIA_PITCH) + 1
    step = int((x1 - x0 - 0.1 - VIA) / max(count - 1, 1) / 0.005) * 0.005
    for i in range(count):
        for row in (-1, 1):
            for layer in (VIA1, VIA2):
                square(cell, layer, x0 + 0.05 + VIA / 2 + i * step, y + row * (VIA + 0.22) / 2, VIA)
    return 2 * count


def strip_of_fingers(cell, y, pairs, levels):
    gates = 2 * pairs + 2
    length = gates * PITCH + PAD
    half = FINGER_WIDTH / 2

    # diffusion, ctl columns and the ctl strip along the middle
    box(cell, ACTIV, 0, y - half, length, y + half)
    box(cell, PSD, -SELECT[0], y - half - SELECT[1], length + SELECT[0], y + half + SELECT[1])
    for k in range(gates + 1):
        column(cell, k * PITCH + PAD / 2, y, FINGER_WIDTH)
    for x in (-TIE_GAP - PAD, length + TIE_GAP):
        box(cell, ACTIV, x, y - half, x + PAD, y + half)
        column(cell, x + PAD / 2, y, FINGER_WIDTH)
    box(cell, METAL2, -TIE_GAP - PAD, y - CTL_STRIP / 2, length + TIE_GAP + PAD, y + CTL_STRIP / 2)

    # fingers alternate a, b, each contacted on its own strap at both ends
    centres = {"a": [], "b": []}
    for j in range(1, gates - 1):
        net = "a" if j % 2 else "b"
        centre = j * PITCH + GATE_OFFSET + FINGER_LENGTH / 2
        ends = [y + level for level in levels[net]]
        box(cell, GATPOLY, centre - FINGER_LENGTH / 2, min(ends), centre + FINGER_LENGTH / 2, max(ends))
        for end in ends:
            poly_pad(cell, centre, end, POLY_CUTS)
        centres[net].append(centre)

    # end dummies tied to the end columns above the strip
    level = y + levels["a"][0]
    for j, k in ((0, 0), (gates - 1, gates)):
        centre = j * PITCH + GATE_OFFSET + FINGER_LENGTH / 2
        pad = k * PITCH + PAD / 2
        box(cell, GATPOLY, centre - FINGER_LENGTH / 2, y - half - 0.18, centre + FINGER_LENGTH / 2, level)
        poly_pad(cell, centre, level, 1)
        box(cell, METAL1, pad - SD_METAL / 2, y + half - 0.25, pad + SD_METAL / 2, level + 0.13)
        box(cell, METAL1, min(pad - SD_METAL / 2, centre - 0.13), level - 0.13, max(pad + SD_METAL / 2, centre + 0.13), level + 0.13)
    return length, centres


def varactor(name):
    assert FINGERS % STRIPS == 0
    cell = gdstk.Cell(name)
    pairs = FINGERS // STRIPS
    inner = FINGER_WIDTH / 2 + INNER_GAP + STRAP / 2
    outer = inner + STRAP + STRAP_GAP
    # a inner on top and outer below, b the other way round, so both gates see the same wiring
    levels = {"a": (inner, -outer), "b": (outer, -inner)}
    pitch = 2 * (outer + STRAP / 2) + STRIP_GAP
    rows = [k * pitch for k in range(STRIPS)]

    for y in rows:
        length, centres = strip_of_fingers(cell, y, pairs, levels)

    # straps on metal1 to metal3, one a and one b on each side of a strip
    spans = {net: (centres[net][0] - PAD / 2, centres[net][-1] + PAD / 2) for net in centres}
    cut_count = {"a": 0, "b": 0}
    for y in rows:
        for net, (x0, x1) in spans.items():
            for level in levels[net]:
                for layer in (METAL1, METAL2, METAL3):
                    box(cell, layer, x0, y + level - STRAP / 2, x1, y + level + STRAP / 2)
                cut_count[net] += via_rows(cell, x0, x1, y + level)

    # ctl bars over the well ties, the left one down to the pin
    well = TIE_GAP + PAD + WELL
    bottom = rows[0] - outer - STRAP / 2
    tie = -TIE_GAP - PAD / 2
    for x in (tie, length - tie):
        box(cell, METAL2, x - CTL_BAR / 2, rows[0] - FINGER_WIDTH / 2, x + CTL_BAR / 2, rows[-1] + FINGER_WIDTH / 2)
    box(cell, METAL2, tie - CTL_BAR / 2, bottom - 0.8, tie + CTL_BAR / 2, rows[0])
    pin(cell, METAL2_PIN, "ctl", tie - CTL_BAR / 2, bottom - 0.8, tie + CTL_BAR / 2, bottom - 0.3)
    box(cell, NWELL, -well, rows[0] - FINGER_WIDTH / 2 - WELL, length + well, rows[-1] + FINGER_WIDTH / 2 + WELL)

    # gate buses on metal3 outside the well, fed out along every strap of their gate, pin at the middle
    plates = {"a": (-well - BUS, -well), "b": (length + well, length + well + BUS)}
    paths = []
    for net, (x0, x1) in plates.items():
        ends = [y + level for y in rows for level in levels[net]]
        low, high = min(ends) - STRAP / 2, max(ends) + STRAP / 2
        box(cell, METAL3, x0, low, x1, high)
        for y in rows:
            for level in levels[net]:
                box(cell, METAL3, min(x1, spans[net][0]), y + level - STRAP / 2, max(x0, spans[net][1]), y + level + STRAP / 2)
        middle = (low + high) / 2
        pin(cell, METAL3_PIN, net, x0, middle - 0.5, x1, middle + 0.5)

        # the poly finger is left out: the rf model carries its gate sheet resistance and offset
        start, end = spans[net]
        feed = start - x1 if net == "a" else x0 - end
        straps = 2 * STRIPS
        stack = parallel(*(strip(layer, end - start, STRAP, "one") for layer in ("metal1", "metal2", "metal3")))
        paths.append(path(net, net,
                          cuts("poly_contact", 2 * POLY_CUTS * FINGERS),
                          repeat(stack, straps),
                          cuts("via1", cut_count[net]),
                          cuts("via2", cut_count[net]),
                          repeat(strip("metal3", feed, STRAP), straps),
                          # fed at its middle, which counts as both ends
                          strip("metal3", max(ends) - min(ends), x1 - x0, "both")))
    return cell, paths


# swap quad: nmos fingers of 1 um on the pcell's 0.51 um pitch, one row a device
SWITCH_PITCH = 0.51
SWITCH_LENGTH = 0.13
SWITCH_WIDTH = 1.0
SWITCH_FINGERS = 30
SWITCH_ROW = 12.0
RESISTORS = 5
RESISTOR_PITCH = 1.5
RESISTOR_X = 2.0

KIT_SCRIPT = """
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(name)
pcell = layout.create_cell(device, "SG13_dev", eval(params))
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
"""


def kit_cell(name, device, params, folder):
    path = folder / f"{name}.gds"
    if not path.exists():
        script = folder / f"{name}.py"
        script.write_text(KIT_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-rd", f"name={name}", "-rd", f"device={device}", "-rd", f"params={params!r}",
                        "-rd", f"out={path}", "-r", str(script)], check=True, env=env)
    return next(cell for cell in gdstk.read_gds(path).cells if cell.name == name)


def switch_row(cell, y, drain_to, source_to, vss_x):
    length = SWITCH_FINGERS * SWITCH_PITCH + PAD
    top = y + SWITCH_WIDTH

    # drains contacted in the upper part and sources in the lower, so their stubs face
    # each other over 0.3 um only, and the buses sit apart above and below the row
    box(cell, ACTIV, 0, y, length, top)
    for k in range(SWITCH_FINGERS + 1):
        x = k * SWITCH_PITCH
        levels = (0.42, 0.77) if k % 2 else (0.07, 0.42)
        for level in levels:
            box(cell, CONT, x + 0.07, y + level, x + 0.07 + CONTACT, y + level + CONTACT)
        if k % 2:
            box(cell, METAL1, x + 0.07, y + 0.35, x + 0.23, top)
            box(cell, METAL1, x + 0.045, top, x + 0.255, top + 0.35)
            square(cell, VIA1, x + PAD / 2, top + 0.20, VIA)
            box(cell, METAL2, x + 0.05, top + 0.05, x + 0.25, top + 1.60)
        else:
            box(cell, METAL1, x + 0.07, y - 0.75, x + 0.23, y + 0.65)
    box(cell, METAL2, drain_to, top + 1.20, length, top + 1.60)
    box(cell, METAL1, 0, y - 0.75, source_to + 0.2, y - 0.45)
    via_stack(cell, source_to, y - 0.60)

    # gates joined by a poly strip above the drain landings
    for j in range(SWITCH_FINGERS):
        x = j * SWITCH_PITCH + 0.34
        box(cell, GATPOLY, x, y - 0.18, x + SWITCH_LENGTH, top + 0.85)
        square(cell, CONT, x + SWITCH_LENGTH / 2, top + 0.70, CONTACT)
    box(cell, GATPOLY, 0.25, top + 0.55, length - 0.25, top + 0.85)
    box(cell, METAL1, 0.25, top + 0.60, length - 0.25, top + 0.80)

    # substrate tie below the source bus, out to the vss bar
    box(cell, ACTIV, 0, y - 1.50, length, y - 1.20)
    box(cell, PSD, -0.03, y - 1.53, length + 0.03, y - 1.17)
    box(cell, METAL1, vss_x - 0.2, y - 1.50, length, y - 1.20)
    for k in range(SWITCH_FINGERS + 1):
        square(cell, CONT, k * SWITCH_PITCH + PAD / 2, y - 1.35, CONTACT)
    square(cell, VIA1, vss_x, y - 1.35, VIA)
    return length


def gate_feeds(cell, resistor, y, control_x):
    # each unit's gate through its own rppd, the five in parallel from the control bus
    base = y + SWITCH_WIDTH + 2.0 + 0.68
    centres = [base + i * RESISTOR_PITCH for i in range(RESISTORS)]
    for centre in centres:
        cell.add(gdstk.Reference(resistor, (RESISTOR_X, centre), rotation=-1.5707963267948966))
    box(cell, METAL1, RESISTOR_X - 0.43, centres[0] - 0.48, RESISTOR_X - 0.13, centres[-1] - 0.02)
    box(cell, METAL1, RESISTOR_X + 9.13, y + SWITCH_WIDTH + 0.60, RESISTOR_X + 9.43, centres[-1] - 0.02)
    middle = centres[RESISTORS // 2] - 0.25
    square(cell, VIA1, RESISTOR_X - 0.28, middle, VIA)
    box(cell, METAL2, control_x - 0.25, middle - 0.2, RESISTOR_X - 0.08, middle + 0.2)
    square(cell, VIA2, control_x, middle, VIA)
    return middle


def swap_quad(name, resistor):
    cell = gdstk.Cell(name)
    length = SWITCH_FINGERS * SWITCH_PITCH + PAD
    inputs, outputs = -1.5, {"bp": length + 1.5, "bn": length + 2.5}
    controls, vss_x = {"swap": -3.0, "swap_b": -4.0}, -5.6

    # straight and crossed devices drawn alike; each path has one near and one far output
    devices = [("ap", "bp", "swap_b"), ("ap", "bn", "swap"), ("an", "bp", "swap"), ("an", "bn", "swap_b")]
    reach = {}
    for r, (drain, source, control) in enumerate(devices):
        y = r * SWITCH_ROW
        switch_row(cell, y, inputs - 0.25, outputs[source], vss_x)
        square(cell, VIA2, inputs, y + SWITCH_WIDTH + 1.40, VIA)
        middle = gate_feeds(cell, resistor, y, controls[control])
        for net, level in ((drain, y + SWITCH_WIDTH + 1.40), (source, y - 0.60), (control, middle)):
            reach.setdefault(net, []).append(level)

    for net, x in [("ap", inputs), ("an", inputs), *outputs.items(), *controls.items()]:
        bus = (x - 0.25, min(reach[net]) - 0.3, x + 0.25, max(reach[net]) + 0.3)
        box(cell, METAL3, *bus)
        pin(cell, METAL3_PIN, net, *bus)
    bar = (vss_x - 0.2, -1.55, vss_x + 0.2, (len(devices) - 1) * SWITCH_ROW - 1.15)
    box(cell, METAL2, *bar)
    pin(cell, METAL2_PIN, "vss", *bar)
    return cell


# driver: the kit's nmos and pmos pcells on one 0.51 um pitch, gates joined by a poly
# bar between them, drains on metal2 stubs to one bus over the bar
DRIVER_NMOS = {"w": "24u", "l": "0.13u", "ng": "12"}
DRIVER_PMOS = {"w": "52u", "l": "0.13u", "ng": "26"}
DRIVER_PITCH = 0.51
DRIVER_FINGER = 2.0
DRIVER_GAP = 1.4
DRIVER_BAR = (2.6, 2.9)
RAIL_X = -1.0


def driver(name, nmos, pmos):
    cell = gdstk.Cell(name)
    top = DRIVER_FINGER + DRIVER_GAP
    cell.add(gdstk.Reference(nmos, (0, 0)), gdstk.Reference(pmos, (0, top)))
    n_fingers, p_fingers = int(DRIVER_NMOS["ng"]), int(DRIVER_PMOS["ng"])
    n_length, p_length = n_fingers * DRIVER_PITCH + PAD, p_fingers * DRIVER_PITCH + PAD

    # gate bar and strap
    for j in range(p_fingers):
        x = j * DRIVER_PITCH + 0.34
        low = DRIVER_BAR[0] if j >= n_fingers else DRIVER_FINGER
        box(cell, GATPOLY, x, low, x + SWITCH_LENGTH, top)
        square(cell, CONT, x + SWITCH_LENGTH / 2, sum(DRIVER_BAR) / 2, CONTACT)
    end = (p_fingers - 1) * DRIVER_PITCH + 0.56
    box(cell, GATPOLY, 0.25, DRIVER_BAR[0], end, DRIVER_BAR[1])
    box(cell, METAL1, RAIL_X, DRIVER_BAR[0], end, DRIVER_BAR[1])

    # drains through vias mid-finger, up and down to the out bus over the bar
    bus = (DRIVER_BAR[0] - 0.05, DRIVER_BAR[1] + 0.05)
    for k in range(1, p_fingers + 1, 2):
        x = k * DRIVER_PITCH + PAD / 2
        levels = [top + DRIVER_FINGER / 2] + ([DRIVER_FINGER / 2] if k < n_fingers else [])
        for level in levels:
            square(cell, METAL1, x, level, 0.29)
            square(cell, VIA1, x, level, VIA)
        box(cell, METAL2, x - 0.1, min(min(levels) - 0.15, bus[0]), x + 0.1, max(levels) + 0.15)
    box(cell, METAL2, 0.5 * DRIVER_PITCH, bus[0], p_length + 1.0, bus[1])
    pin(cell, METAL2_PIN, "out", p_length + 0.4, bus[0], p_length + 1.0, bus[1])

    # sources down to vss and up to vdd, each rail over its own tie
    for k in range(0, n_fingers + 1, 2):
        box(cell, METAL1, k * DRIVER_PITCH + 0.07, -0.45, k * DRIVER_PITCH + 0.23, 0)
    for k in range(0, p_fingers + 1, 2):
        box(cell, METAL1, k * DRIVER_PITCH + 0.07, top + DRIVER_FINGER, k * DRIVER_PITCH + 0.23, top + DRIVER_FINGER + 0.45)
    rails = {"vss": (-1.25, -0.45, n_length), "vdd": (top + DRIVER_FINGER + 0.45, top + DRIVER_FINGER + 1.25, p_length)}
    for net, (low, high, length) in rails.items():
        middle = (low + high) / 2
        box(cell, ACTIV, 0, middle - 0.15, length, middle + 0.15)
        for k in range(int(length / DRIVER_PITCH) + 1):
            square(cell, CONT, k * DRIVER_PITCH + PAD / 2, middle, CONTACT)
        box(cell, METAL1, RAIL_X, low, length, high)
        pin(cell, METAL1_PIN, net, RAIL_X, low, RAIL_X + 0.6, high)
    box(cell, PSD, -0.03, rails["vss"][0] + 0.2 - 0.03, n_length + 0.03, rails["vss"][1] - 0.2 + 0.03)
    box(cell, NWELL, -0.31, top - 0.31, p_length + 0.31, rails["vdd"][1] - 0.1 + 0.31)
    pin(cell, METAL1_PIN, "in", RAIL_X, DRIVER_BAR[0], RAIL_X + 0.6, DRIVER_BAR[1])
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    resistor = kit_cell("rppd_feed", "rppd", {"w": "0.5u", "l": "9u", "b": "0"}, out)
    nmos = kit_cell("driver_nmos", "nmos", DRIVER_NMOS, out)
    pmos = kit_cell("driver_pmos", "pmos", DRIVER_PMOS, out)
    cells = {
        "varactor": varactor("varactor"),
        "swap_quad": swap_quad("swap_quad", resistor),
        "driver": driver("driver", nmos, pmos),
    }
    for name, cell in cells.items():
        cell, wiring = cell if isinstance(cell, tuple) else (cell, [])
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        (out / f"{name}.wiring.json").write_text(json.dumps(wiring, indent=1) + "\n")


if __name__ == "__main__":
    main()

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

# varactor unit: sg13_lv_pmos fingers on the kit pcell's pitch for l = 0.15 um. FINGERS is
# the count on each gate, in strips of one gate each, ordered a, b, b, a from the top. the
# width is the narrowest that keeps the rf card's width offset under a third of the tuning,
# because the rf card's gate loss grows with the square of a finger's width
FINGERS = 16
STRIPS = ("a", "b", "b", "a")
FINGER_WIDTH = 1.25
FINGER_LENGTH = 0.15
PITCH = 0.53
GATE_OFFSET = 0.34
SD_METAL = 0.23
CTL_STRIP = 0.30
SD_VIAS = 3

# a strip carries one strap of its gate on each side, so no poly passes under a strap of the
# other gate. the gap between strips is also the length of the ctl bars that carry the
# differential current from one strip's columns to its partner's
STRAP = 0.64
STRIP_GAP = 1.0
INNER_GAP = 0.20
POLY_CUTS = 2
SELECT = (0.18, 0.30)
BAR = 0.30

# beside the strips: well tie with the ctl bar over it, then the gate bus outside the well
TIE_GAP = 0.40
WELL = 0.31
CTL_BAR = 0.50
BUS_GAP = 0.6
GATE_BUS = 2.0


# the kit's typical resistances from its magic extraction rules, ohm a square and ohm a cut
SHEET = {"poly": 7.0, "metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
         "topmetal1": 0.018, "topmetal2": 0.011}
# stacked strips joined by a via array along their length
SHEET["metal1+metal2"] = 1 / (1 / SHEET["metal1"] + 1 / SHEET["metal2"])
SHEET["metal2+metal3"] = 1 / (1 / SHEET["metal2"] + 1 / SHEET["metal3"])
CUT = {"contact": 17.0, "poly_contact": 15.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0,
       "topvia1": 2.2, "topvia2": 1.1}


def cuts(kind, count):
    return f"{count} {kind}", CUT[kind] / count


def strip(layer, length, width, taps="none"):
    """A strip's series resistance. One that feeds taps spread evenly along it counts a third
    of its end-to-end value when fed from one end, and a twelfth when fed from both ends or
    from the middle."""
    share = {"none": 1.0, "one": 1 / 3, "both": 1 / 12, "middle": 1 / 12}[taps]
    return f"{layer} {length:g} x {width:g} um", share * SHEET[layer] * length / width


def stubs(layer, length, width, count):
    return f"{count} {layer} stubs {length:.3g} x {width:.3g} um", SHEET[layer] * length / width / count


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


def via_array(cell, layer, x0, y0, x1, y1, pitch=0.48):
    """Cuts on a square pitch, centred in the box, which is the cut's landing less its end
    enclosure. The pitch keeps the wider space that arrays of more than three by three need."""
    columns = int((x1 - x0 - VIA) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - VIA) / pitch + 1e-6) + 1
    left = (x0 + x1 - (columns - 1) * pitch) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, layer, left + i * pitch, bottom + j * pitch, VIA)
    return columns * rows


def column(cell, x, y, width, vias=1):
    count = int((width - 2 * 0.07 + 0.18) / (CONTACT + 0.18))
    step = (width - 2 * 0.07 - CONTACT) / (count - 1)
    for i in range(count):
        low = y - width / 2 + 0.07 + i * step
        box(cell, CONT, x - CONTACT / 2, low, x + CONTACT / 2, low + CONTACT)
    box(cell, METAL1, x - SD_METAL / 2, y - width / 2 + 0.02, x + SD_METAL / 2, y + width / 2 - 0.02)
    for i in range(vias):
        square(cell, VIA1, x, y + (i - (vias - 1) / 2) * 0.41, VIA)
    return count


def poly_pad(cell, x, y, count):
    span = count * CONTACT + (count - 1) * 0.18
    box(cell, GATPOLY, x - PAD / 2, y - span / 2 - 0.07, x + PAD / 2, y + span / 2 + 0.07)
    for i in range(count):
        square(cell, CONT, x, y + (i - (count - 1) / 2) * (CONTACT + 0.18), CONTACT)


def strip_of_fingers(cell, y, fingers, level):
    length = fingers * PITCH + PAD
    half = FINGER_WIDTH / 2

    # diffusion, ctl columns and the ctl strip along the middle
    box(cell, ACTIV, 0, y - half, length, y + half)
    box(cell, PSD, -SELECT[0], y - half - SELECT[1], length + SELECT[0], y + half + SELECT[1])
    for k in range(fingers + 1):
        contacts = column(cell, k * PITCH + PAD / 2, y, FINGER_WIDTH, SD_VIAS)
    for x in (-TIE_GAP - PAD, length + TIE_GAP):
        box(cell, ACTIV, x, y - half, x + PAD, y + half)
        column(cell, x + PAD / 2, y, FINGER_WIDTH, SD_VIAS)
    box(cell, METAL2, -TIE_GAP - PAD, y - CTL_STRIP / 2, length + TIE_GAP + PAD, y + CTL_STRIP / 2)

    # every finger contacted at both ends, as the rf model assumes
    for j in range(fingers):
        centre = j * PITCH + GATE_OFFSET + FINGER_LENGTH / 2
        box(cell, GATPOLY, centre - FINGER_LENGTH / 2, y - level, centre + FINGER_LENGTH / 2, y + level)
        for end in (y - level, y + level):
            poly_pad(cell, centre, end, POLY_CUTS)
    return length, contacts


def varactor(name):
    per_strip = FINGERS * 2 // len(STRIPS)
    cell = gdstk.Cell(name)
    level = FINGER_WIDTH / 2 + INNER_GAP + STRAP / 2
    pitch = 2 * (level + STRAP / 2) + STRIP_GAP
    rows = [-k * pitch for k in range(len(STRIPS))]
    for y in rows:
        length, contacts = strip_of_fingers(cell, y, per_strip, level)
    first = GATE_OFFSET + FINGER_LENGTH / 2 - PAD / 2
    last = (per_strip - 1) * PITCH + GATE_OFFSET + FINGER_LENGTH / 2 + PAD / 2

    # ctl bars from each a strip's columns across the straps to its b partner's, the path of
    # the differential current, and over the well ties
    partners = [(rows[0], rows[1]), (rows[2], rows[3])]
    for top, bottom in partners:
        for k in range(per_strip + 1):
            x = k * PITCH + PAD / 2
            box(cell, METAL2, x - BAR / 2, bottom - 0.56, x + BAR / 2, top + 0.56)
    tie = -TIE_GAP - PAD / 2
    bottom = rows[-1] - level - STRAP / 2
    for x in (tie, length - tie):
        box(cell, METAL2, x - CTL_BAR / 2, rows[-1] - 0.56, x + CTL_BAR / 2, rows[0] + 0.56)
    box(cell, METAL2, tie - CTL_BAR / 2, bottom - 0.8, tie + CTL_BAR / 2, rows[-1])
    pin(cell, METAL2_PIN, "ctl", tie - CTL_BAR / 2, bottom - 0.8, tie + CTL_BAR / 2, bottom - 0.3)
    well = TIE_GAP + PAD + WELL
    edge = level + STRAP / 2 + WELL
    box(cell, NWELL, -well, rows[-1] - edge, length + well, rows[0] + edge)

    # straps on metal1 out to a bus on metal1 and metal2, a on the left and b on the right
    buses = {"a": (-well - BUS_GAP - GATE_BUS, -well - BUS_GAP), "b": (length + well + BUS_GAP, length + well + BUS_GAP + GATE_BUS)}
    straps = {"a": [], "b": []}
    for y, net in zip(rows, STRIPS):
        for side in (-1, 1):
            straps[net].append(y + side * level)
    low, high = rows[-1] - level - STRAP / 2, rows[0] + level + STRAP / 2

    # source and drain: contacts and vias of every column, and half of its bar
    bar = strip("metal2", pitch, BAR)
    column_ohm = CUT["contact"] / contacts + CUT["via1"] / SD_VIAS + bar[1] / 2
    columns = (f"{per_strip + 1} columns a strip, each {contacts} contact, {SD_VIAS} via1 and half "
               f"a bar {bar[0]}, carrying the current of {per_strip} fingers, two strips", column_ohm / per_strip / 2)
    paths = []
    for net, (x0, x1) in buses.items():
        for y in straps[net]:
            box(cell, METAL1, min(first, x1), y - STRAP / 2, max(last, x0), y + STRAP / 2)
        box(cell, METAL1, x0, low, x1, high)
        box(cell, METAL2, x0, low, x1, high)
        bus_vias = via_array(cell, VIA1, x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05)
        middle = (low + high) / 2
        pin(cell, METAL2_PIN, net, x0, middle - 0.5, x1, middle + 0.5)

        # the poly finger is left out: the rf model carries its gate sheet resistance and offset.
        # the bus is fed at its middle and feeds the straps at both ends of its length
        feed = (first - x1) if net == "a" else (x0 - last)
        strap = strip("metal1", last - first, STRAP, "one")
        lead = strip("metal1", feed, STRAP)
        bus_half = strip("metal1+metal2", (high - low) / 2, GATE_BUS)
        paths.append(path(net, net,
                          cuts("poly_contact", 2 * POLY_CUTS * FINGERS),
                          repeat((f"{strap[0]} and its lead {lead[0]}", strap[1] + lead[1]), len(straps[net])),
                          (f"two halves of the bus, {bus_half[0]} with {bus_vias} via1", bus_half[1] / 2)))
        paths.append(path(net, "ctl", columns))
    return cell, paths


# swap quad: nmos fingers of 3 um on the pcell's 0.51 um pitch, one row a device. the rows
# face each other in pairs across buses that they share
SWITCH_PITCH = 0.51
SWITCH_LENGTH = 0.13
SWITCH_WIDTH = 3.0
SWITCH_FINGERS = 10
BUS = 2.0
DRAIN_REACH = SWITCH_WIDTH + 1.05
SOURCE_REACH = 0.45
STUB = 0.21


def switch_landings():
    """Contacts on the 0.34 um pitch along a finger, the upper ones for drains and the lower
    for sources, and via1 cuts on the 0.41 um pitch along each stub's own part of the finger."""
    count = int((SWITCH_WIDTH - 2 * 0.07 - CONTACT) / 0.34 + 1e-6) + 1
    offset = (SWITCH_WIDTH - (count - 1) * 0.34 - CONTACT) / 2
    contacts = [round(offset + i * 0.34, 3) for i in range(count)]
    drain_contacts, source_contacts = contacts[(count - 1) // 2:], contacts[:(count + 1) // 2]
    drain_metal1 = (drain_contacts[0] - 0.07, SWITCH_WIDTH + 0.295)
    source_metal1 = (-0.295, source_contacts[-1] + CONTACT + 0.07)
    drain_vias, via = [], SWITCH_WIDTH + 0.15
    while via - 0.145 >= drain_metal1[0] - 1e-6:
        drain_vias.append(round(via, 3))
        via -= 0.41
    source_vias, via = [], -0.15
    while via + 0.145 <= source_metal1[1] + 1e-6:
        source_vias.append(round(via, 3))
        via += 0.41
    return {"drain": (drain_contacts, drain_vias, drain_metal1, (min(drain_vias) - 0.145, DRAIN_REACH)),
            "source": (source_contacts, source_vias, source_metal1, (-SOURCE_REACH, max(source_vias) + 0.145))}


# gate feeds, straight along x, with the control tracks beyond their far ends
TRACK = 4.0
RESISTORS = 5
RESISTOR_PITCH = 1.5
RESISTOR_LENGTH = 18.0
RESISTOR_X = -1.8 - RESISTOR_LENGTH
GATE_BARS = (-1.0, -0.45)
CONTROLS = {"swap": RESISTOR_X - 1.2, "swap_b": RESISTOR_X - 2.2}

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
    # a drawing is kept only for the parameters that made it
    path, made = folder / f"{name}.gds", folder / f"{name}.params"
    if not path.exists() or not made.exists() or made.read_text() != repr(params):
        script = folder / f"{name}.py"
        script.write_text(KIT_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-rd", f"name={name}", "-rd", f"device={device}", "-rd", f"params={params!r}",
                        "-rd", f"out={path}", "-r", str(script)], check=True, env=env)
        made.write_text(repr(params))
    return next(cell for cell in gdstk.read_gds(path).cells if cell.name == name)


def switch_row(cell, y, side):
    """One device, drawn upward from y with side 1 and mirrored below it with side -1. Drains
    are contacted in the part of the strip towards the gate strap and sources in the other
    part, so their stubs overlap by 0.3 um only."""
    length = SWITCH_FINGERS * SWITCH_PITCH + PAD

    def level(local):
        return y + side * local

    box(cell, ACTIV, 0, level(0), length, level(SWITCH_WIDTH))

    # every stub lands on metal2 through two via1 cuts over its own diffusion
    landings = switch_landings()
    for k in range(SWITCH_FINGERS + 1):
        x = k * SWITCH_PITCH
        contacts, vias, metal1, metal2 = landings["drain" if k % 2 else "source"]
        for contact in contacts:
            square(cell, CONT, x + PAD / 2, level(contact + CONTACT / 2), CONTACT)
        for via in vias:
            square(cell, VIA1, x + PAD / 2, level(via), VIA)
        box(cell, METAL1, x + PAD / 2 - STUB / 2, level(metal1[0]), x + PAD / 2 + STUB / 2, level(metal1[1]))
        box(cell, METAL2, x + PAD / 2 - STUB / 2, level(metal2[0]), x + PAD / 2 + STUB / 2, level(metal2[1]))

    # gates joined by a poly strip between the drain landings and the drain bus
    for j in range(SWITCH_FINGERS):
        x = j * SWITCH_PITCH + 0.34
        box(cell, GATPOLY, x, level(-0.18), x + SWITCH_LENGTH, level(SWITCH_WIDTH + 0.85))
        square(cell, CONT, x + SWITCH_LENGTH / 2, level(SWITCH_WIDTH + 0.70), CONTACT)
    box(cell, GATPOLY, 0.25, level(SWITCH_WIDTH + 0.55), length - 0.25, level(SWITCH_WIDTH + 0.85))
    box(cell, METAL1, 0.25, level(SWITCH_WIDTH + 0.60), length - 0.25, level(SWITCH_WIDTH + 0.80))
    return level(SWITCH_WIDTH + 0.70)


def bus(cell, x0, x1, y0, y1):
    box(cell, METAL2, x0, y0, x1, y1)
    box(cell, METAL3, x0, y0, x1, y1)
    return via_array(cell, VIA2, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)


def gate_feeds(cell, resistor, centres, strap, bar_x, control_x):
    # five rppd in parallel, their gate ends joined on a metal2 bar beside the rows
    for centre in centres:
        cell.add(gdstk.Reference(resistor, (RESISTOR_X, centre), rotation=-1.5707963267948966))
    heads = [centre - 0.25 for centre in centres]
    for head in heads:
        square(cell, VIA1, bar_x, head, VIA)
        box(cell, METAL1, RESISTOR_X + RESISTOR_LENGTH + 0.13, head - 0.15, bar_x + 0.15, head + 0.15)

    # a strap that meets a head of its own joins it on metal1 at the bar
    near = min(heads, key=lambda head: abs(head - strap))
    if abs(near - strap) < 0.5:
        box(cell, METAL1, bar_x - 0.15, min(near - 0.15, strap - 0.10), bar_x + 0.15, max(near + 0.15, strap + 0.10))
    else:
        square(cell, VIA1, bar_x, strap, VIA)
        box(cell, METAL1, bar_x - 0.15, strap - 0.15, bar_x + 0.15, strap + 0.15)
    box(cell, METAL1, bar_x, strap - 0.10, 0.25, strap + 0.10)
    box(cell, METAL2, bar_x - 0.15, min(heads + [strap]) - 0.15, bar_x + 0.15, max(heads + [strap]) + 0.15)

    # control ends on a metal1 bar, out to the control track at the middle
    box(cell, METAL1, RESISTOR_X - 0.43, centres[0] - 0.48, RESISTOR_X - 0.13, centres[-1] - 0.02)
    middle = heads[len(heads) // 2]
    square(cell, VIA1, RESISTOR_X - 0.28, middle, VIA)
    box(cell, METAL2, control_x - 0.25, middle - 0.2, RESISTOR_X - 0.08, middle + 0.2)
    square(cell, VIA2, control_x, middle, VIA)
    return middle


def swap_quad(name, resistor):
    cell = gdstk.Cell(name)
    length = SWITCH_FINGERS * SWITCH_PITCH + PAD

    # bottom to top: bp, xsp, ap, xcp, bn, xsn, an, xcn, bp. both paths have one device with
    # both buses shared and one with its source on an outer bp bus
    devices = [("xsp", "ap", "bp", "swap_b"), ("xcp", "ap", "bn", "swap"),
               ("xsn", "an", "bn", "swap_b"), ("xcn", "an", "bp", "swap")]
    pitch = {1: 2 * DRAIN_REACH + BUS, -1: 2 * SOURCE_REACH + BUS}
    y, side, rows = 0.0, 1, []
    for device in devices:
        strap = switch_row(cell, y, side)
        drain = sorted((y + side * DRAIN_REACH, y + side * (DRAIN_REACH + BUS)))
        source = sorted((y - side * SOURCE_REACH, y - side * (SOURCE_REACH + BUS)))
        rows.append((device, strap, drain, source))
        y += pitch[side]
        side = -side

    # buses on metal2 and metal3, each with a via2 array along its length
    buses = {}
    for (_, drain_net, source_net, _), _, drain, source in rows:
        for net, span in ((drain_net, drain), (source_net, source)):
            buses.setdefault(net, {})[tuple(round(v, 3) for v in span)] = None
    bottom, top = rows[0][3][0], rows[-1][3][1]
    track = (length + 0.3, length + 0.3 + TRACK)
    via2 = {}
    for net, spans in buses.items():
        for span in spans:
            via2[net, span] = bus(cell, 0, length, *span)
            if net == "bp":
                box(cell, METAL3, length, span[0], track[1], span[1])

    # the outer bp buses meet on a metal3 track at the right
    box(cell, METAL3, track[0], bottom, track[1], top)
    middle = (bottom + top) / 2
    pin(cell, METAL3_PIN, "bp", track[0], middle - 1.0, track[1], middle + 1.0)
    for net in ("ap", "an", "bn"):
        (span,) = buses[net]
        pin(cell, METAL3_PIN, net, length / 2 - 1.0, span[0], length / 2 + 1.0, span[1])

    # substrate tie under the track
    tie = (length + 0.6, length + 0.9)
    box(cell, ACTIV, tie[0], bottom, tie[1], top)
    box(cell, PSD, tie[0] - 0.03, bottom - 0.03, tie[1] + 0.03, top + 0.03)
    box(cell, METAL1, tie[0], bottom, tie[1], top)
    for k in range(int((top - bottom - 0.3) / SWITCH_PITCH) + 1):
        square(cell, CONT, sum(tie) / 2, bottom + 0.15 + k * SWITCH_PITCH, CONTACT)
    pin(cell, METAL1_PIN, "vss", tie[0], bottom, tie[1], bottom + 1.0)

    # gate resistors in one column at the left, a group of five a row. the outer rows reach
    # their groups past the inner rows' bars, so their bars stand further out. the column is
    # shifted off centre as little as keeps every strap clear of the resistors' head links
    centred = middle + 0.25 - (len(devices) * RESISTORS - 1) * RESISTOR_PITCH / 2
    shifts = sorted((step * 0.05 for step in range(-15, 16)), key=abs)
    first = next(centred + shift for shift in shifts
                 if all(abs(centred + shift + i * RESISTOR_PITCH - 0.25 - strap) >= 0.5
                        for r, (_, strap, _, _) in enumerate(rows)
                        for i in range(len(devices) * RESISTORS) if i // RESISTORS != r))
    reach = {}
    for r, ((_, _, _, control), strap, _, _) in enumerate(rows):
        centres = [first + (r * RESISTORS + i) * RESISTOR_PITCH for i in range(RESISTORS)]
        bar_x = GATE_BARS[0] if r in (0, len(rows) - 1) else GATE_BARS[1]
        reach.setdefault(control, []).append(gate_feeds(cell, resistor, centres, strap, bar_x, CONTROLS[control]))
    for net, x in CONTROLS.items():
        track_box = (x - 0.25, min(reach[net]) - 0.3, x + 0.25, max(reach[net]) + 0.3)
        box(cell, METAL3, *track_box)
        pin(cell, METAL3_PIN, net, *track_box)

    # wiring of each path, device to port
    drains, sources = SWITCH_FINGERS // 2, SWITCH_FINGERS // 2 + 1
    gates = {"xsp": "gsp", "xcp": "gcp", "xsn": "gsn", "xcn": "gcn"}
    landings = switch_landings()
    paths = []
    for (device, drain_net, source_net, _), _, drain, source in rows:
        for net, span, pads, (contacts, vias, _, metal2) in ((drain_net, drain, drains, landings["drain"]),
                                                             (source_net, source, sources, landings["source"])):
            reach_length = metal2[1] - metal2[0]
            span = tuple(round(v, 3) for v in span)
            parts = [cuts("contact", pads * len(contacts)), stubs("metal1", 0.4, STUB, pads),
                     cuts("via1", pads * len(vias)), stubs("metal2", reach_length, STUB, pads),
                     cuts("via2", via2[net, span])]
            if len(buses[net]) == 1:
                parts.append(strip("metal2+metal3", length, BUS, "middle"))
            else:
                parts.append(strip("metal2+metal3", length, BUS, "one"))
                parts.append(strip("metal3", abs(sum(span) / 2 - middle), TRACK))
            paths.append(path(gates[device], net, *parts))
    return cell, paths


# driver: the kit's nmos and pmos pcells on one 0.51 um pitch, gates joined by a poly
# bar between them, drains on metal2 stubs to one wide bus over the bar
DRIVER_NMOS = {"w": "24u", "l": "0.13u", "ng": "12"}
DRIVER_PMOS = {"w": "52u", "l": "0.13u", "ng": "26"}
DRIVER_PITCH = 0.51
DRIVER_FINGER = 2.0
DRIVER_GAP = 1.4
DRIVER_BAR = (2.6, 2.9)
DRIVER_CONTACTS = 6
DRIVER_VIAS = (0.385, 0.795, 1.205, 1.615)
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

    # drains through four via1 cuts along every pad, on metal2 stubs to the out bus
    span = (DRIVER_FINGER + 0.05, top - 0.05)
    for k in range(1, p_fingers + 1, 2):
        x = k * DRIVER_PITCH + PAD / 2
        rows = [top] + ([0.0] if k < n_fingers else [])
        for row in rows:
            box(cell, METAL1, x - STUB / 2, row + DRIVER_VIAS[0] - 0.145, x + STUB / 2, row + DRIVER_VIAS[-1] + 0.145)
            for via in DRIVER_VIAS:
                square(cell, VIA1, x, row + via, VIA)
        low, high = min(rows) + DRIVER_VIAS[0] - 0.145, top + DRIVER_VIAS[-1] + 0.145
        box(cell, METAL2, x - STUB / 2, low if k < n_fingers else span[0], x + STUB / 2, high)
    out_end = p_length + 1.0
    out_via2 = bus(cell, 0, out_end, *span)
    pin(cell, METAL2_PIN, "out", p_length + 0.4, span[0], out_end, span[1])

    # sources down to vss and up to vdd, each rail over its own tie and doubled on metal2
    for k in range(0, n_fingers + 1, 2):
        box(cell, METAL1, k * DRIVER_PITCH, -0.45, k * DRIVER_PITCH + PAD, 0.1)
    for k in range(0, p_fingers + 1, 2):
        box(cell, METAL1, k * DRIVER_PITCH, top + DRIVER_FINGER - 0.1, k * DRIVER_PITCH + PAD, top + DRIVER_FINGER + 0.45)
    rails = {"vss": (-1.25, -0.45, n_length), "vdd": (top + DRIVER_FINGER + 0.45, top + DRIVER_FINGER + 1.25, p_length)}
    rail_via1 = {}
    for net, (low, high, length) in rails.items():
        middle = (low + high) / 2
        box(cell, ACTIV, 0, middle - 0.15, length, middle + 0.15)
        for k in range(int(length / DRIVER_PITCH) + 1):
            square(cell, CONT, k * DRIVER_PITCH + PAD / 2, middle, CONTACT)
        box(cell, METAL1, RAIL_X, low, length, high)
        box(cell, METAL2, RAIL_X, low, length, high)
        rail_via1[net] = via_array(cell, VIA1, RAIL_X + 0.05, low + 0.05, length - 0.05, high - 0.05)
        pin(cell, METAL1_PIN, net, RAIL_X, low, RAIL_X + 0.6, high)
    box(cell, PSD, -0.03, rails["vss"][0] + 0.2 - 0.03, n_length + 0.03, rails["vss"][1] - 0.2 + 0.03)
    box(cell, NWELL, -0.31, top - 0.31, p_length + 0.31, rails["vdd"][1] - 0.1 + 0.31)
    pin(cell, METAL1_PIN, "in", RAIL_X, DRIVER_BAR[0], RAIL_X + 0.6, DRIVER_BAR[1])

    # wiring of each device to out and to its rail. a source pad's own metal1 counts a third
    # of its length, since its contacts are spread along it
    width = span[1] - span[0]
    paths = []
    for model, fingers, length, rail in (("sg13_lv_nmos", n_fingers, n_length, "vss"),
                                         ("sg13_lv_pmos", p_fingers, p_length, "vdd")):
        drains, sources = fingers // 2, fingers // 2 + 1
        paths.append(path("in", "out", cuts("contact", drains * DRIVER_CONTACTS), cuts("via1", drains * len(DRIVER_VIAS)),
                          stubs("metal2", DRIVER_BAR[1] - DRIVER_FINGER / 2, STUB, drains), cuts("via2", out_via2),
                          strip("metal2+metal3", length, width, "one"), strip("metal2+metal3", out_end - 0.3 - length, width),
                          model=model))
        paths.append(path("in", rail, cuts("contact", sources * DRIVER_CONTACTS), stubs("metal1", DRIVER_FINGER / 3, 0.16, sources),
                          stubs("metal1", 0.45, PAD, sources), cuts("via1", rail_via1[rail]),
                          strip("metal1+metal2", length, 0.8, "one"), strip("metal1+metal2", -RAIL_X + 0.3, 0.8),
                          model=model))
    return cell, paths


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    resistor = kit_cell("rppd_feed", "rppd", {"w": "0.5u", "l": f"{RESISTOR_LENGTH:g}u", "b": "0"}, out)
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

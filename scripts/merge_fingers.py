#!/usr/bin/env python3
import argparse
import json
import re
from collections import defaultdict

JUNCTION = ("as", "ad", "ps", "pd")
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
# temperature coefficient of the kit's parasitic resistor model (Rparasitic), nominal 27 c,
# taken for every computed wiring resistor, metal and cuts alike
TC1 = 0.00353


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text)
    return float(match[1]) * scale.get(match[2], 1)


def merge(lines):
    groups, order, kept = defaultdict(list), [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "X" or not MOS.fullmatch(next((w for w in reversed(words) if "=" not in w), "")):
            kept.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(set(nodes[:3])) == 1:
            continue
        # drain and source are interchangeable, so fingers mirrored on the pitch merge too
        if nodes[0] > nodes[2]:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            for one, other in (("as", "ad"), ("ps", "pd")):
                params[one], params[other] = params.get(other, "0"), params.get(one, "0")
        key = (tuple(nodes), tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION)))
        if key not in groups:
            order.append(key)
        groups[key].append(params)
    devices = []
    for n, key in enumerate(order):
        nodes, fixed = key
        members = groups[key]
        mean = {k: sum(value(p.get(k, "0")) for p in members) / len(members) for k in JUNCTION}
        words = [f"Xmerged{n}", *nodes] + [f"{k}={v}" for k, v in fixed] + [f"{k}={mean[k]:.6g}" for k in JUNCTION] + [f"m={len(members)}"]
        devices.append(" ".join(words))
    start = next(n for n, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    return kept[:start] + devices + kept[start:]


def add_wiring(lines, paths):
    """Series resistance of the drawn rf paths. A path puts one resistor between its net and
    the terminals on that net of every merged device with its gate (and model, if it names one)."""
    out, resistors, notes, used = [], [], [], set()
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("Xmerged"):
            out.append(line)
            continue
        gate, nets, model = words[2], words[1:4], words[5]
        for n, path in enumerate(paths):
            if gate != path["gate"] or path.get("model", model) != model:
                continue
            hits = [k + 1 for k, net in enumerate(nets) if net == path["net"]]
            for k in hits:
                words[k] = f"{path['net']}_wire{n}"
            if hits:
                used.add(n)
        out.append(" ".join(words))
    for n, path in enumerate(paths):
        if n not in used:
            raise ValueError(f"no merged device has gate {path['gate']} and a terminal on {path['net']}")
        resistors.append(f"Rwire{n} {path['net']} {path['net']}_wire{n} {path['ohm']:.4g} tc1={TC1}")
        parts = ", ".join(f"{name} {ohm:.3g}" for name, ohm in path["parts"])
        notes.append(f"* Rwire{n}: {path['net']} to the devices on gate {path['gate']}: {parts} ohm")
    start = next(n for n, line in enumerate(out) if line.lower().startswith(".subckt"))
    header = ["* rf wiring resistance, which magic's c-only extraction leaves out: computed by",
              "* scripts/draw_core.py from the drawing's cut counts and squares with the kit's typical",
              f"* sheet and cut resistances, and added here. each carries tc1 = {TC1} about 27 c,",
              "* the coefficient of the kit's parasitic resistor model, for metal and cuts alike", *notes]
    end = next(n for n, line in enumerate(out) if line.lower().startswith(".ends"))
    return out[:start] + header + out[start:end] + resistors + out[end:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--wiring", help="rf path resistances written by draw_core.py")
    args = parser.parse_args()
    with open(args.netlist) as source:
        lines = merge(source.read().splitlines())
    if args.wiring:
        with open(args.wiring) as source:
            paths = json.load(source)
        if paths:
            lines = add_wiring(lines, paths)
    with open(args.out, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

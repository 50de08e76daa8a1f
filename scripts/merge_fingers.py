#!/usr/bin/env python3
import argparse
import re
from collections import defaultdict

JUNCTION = ("as", "ad", "ps", "pd")
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args()
    with open(args.netlist) as source:
        lines = source.read().splitlines()
    with open(args.out, "w") as out:
        out.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main()

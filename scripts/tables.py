#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "tables"
CORNERS = ("tt", "ss_hot", "ff_cold")
GMID_GRID = np.arange(4.0, 31.0, 1.0)
NPN_RANGE = (1e-7, 2e-2)
READ_GMID = (10.0, 15.0)
READ_LOAD_FF = 285.0
FAILURE = re.compile(r"error|failed|too small|singular|aborted", re.IGNORECASE)
INSTANCE = re.compile(r"^x(\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_[lh]v_[np]mos)\s+(.*)$", re.IGNORECASE)


class TableError(Exception):
    pass


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text)
    if not match:
        raise TableError(f"cannot read the value {text!r}")
    return float(match[1]) * scale.get(match[2], 1)


def configuration(path):
    settings = tomllib.loads(path.read_text())
    corners = {}
    included = settings.get("include")
    if included:
        corners.update(configuration(ROOT / included)[0])
    for corner in settings.get("corner", []):
        corners[corner["name"]] = corner
    options = settings.get("spice", {}).get("options", "")
    return corners, options


def header(corner, options):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    stdcell = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    process = corner["process"]
    hbt = corner.get("hbt", "typ")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".include {stdcell}",
        f".include {ROOT}/cells/driver.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n"


def simulate(deck, corner, options, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    title, body = deck.read_text().split("\n", 1)
    run_deck = folder / deck.name
    run_deck.write_text(f"{title}\n{header(corner, options)}{body}")

    # the kit's own init file loads the osdi models and finds the libraries
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(kit / "libs.tech" / "ngspice"))
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or problems:
        raise TableError(f"{deck.name} at {corner['name']} failed (log in {folder}/run.log): "
                         + "; ".join(problems[:3]))
    return log


def blocks(path):
    if not path.exists():
        raise TableError(f"{path} was not written")
    found, names, rows = [], None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if names is not None:
                found.append((names, np.array(rows)))
            names, rows = words, []
            continue
        if names is None or len(values) != len(names):
            raise TableError(f"{path}: unreadable line {line!r}")
        rows.append(values)
    if names is not None:
        found.append((names, np.array(rows)))
    if not found or any(len(rows) == 0 for _, rows in found):
        raise TableError(f"{path} holds no data")
    return found


def instances(deck):
    devices = []
    for line in deck.read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            params = dict(word.split("=", 1) for word in match[3].split() if "=" in word)
            devices.append({"name": match[1].lower(), "model": match[2].lower(),
                            "w": number(params["w"]), "l": number(params["l"]), "ng": int(params.get("ng", 1))})
    if not devices:
        raise TableError(f"{deck} instantiates no mos")
    return devices


def mos(deck, folder, corner_name):
    (names, data), = blocks(folder / f"{deck.stem}.txt")
    column = {name.lower(): index for index, name in enumerate(names)}
    vgs = data[:, 0]
    sweep, table = [], []
    for device in instances(deck):
        def vector(quantity):
            key = f"@n.x{device['name']}.n{device['model']}[{quantity}]"
            if key not in column:
                raise TableError(f"{folder}: {key} missing")
            return np.abs(data[:, column[key]])

        current, gm, gds, ft = (vector(quantity) for quantity in ("ids", "gm", "gds", "fug"))
        if np.any(current <= 0) or np.any(gds <= 0):
            raise TableError(f"{device['name']} at {corner_name}: zero current or output conductance")
        gmid = gm / current
        density = current / device["w"]
        gain = gm / gds
        identity = {"corner": corner_name, "device": device["model"], "l_um": round(device["l"] * 1e6, 3)}

        # the model's own gm/id must match the slope of log id, which a central difference
        # gets right in weak inversion as well as above threshold. below 1 nA/um leakage
        # paths inside the model part the two, and no circuit here is biased there
        logarithm = np.log(current)
        slope = (logarithm[2:] - logarithm[:-2]) / (vgs[2:] - vgs[:-2])
        biased = density[1:-1] > 1e-3
        mismatch = np.max(np.abs(slope[biased] / gmid[1:-1][biased] - 1))
        if mismatch > 0.02:
            raise TableError(f"{device['name']} at {corner_name}: gm differs from dId/dVgs by {mismatch:.1%}")

        for k in range(len(vgs)):
            sweep.append({**identity, "vgs_v": f"{vgs[k]:.4f}", "id_a": f"{current[k]:.5e}",
                          "id_per_w_ua_um": f"{density[k]:.5g}", "gm_s": f"{gm[k]:.5e}", "gm_id_s_a": f"{gmid[k]:.4f}",
                          "gds_s": f"{gds[k]:.5e}", "gain": f"{gain[k]:.4g}", "ft_ghz": f"{ft[k] / 1e9:.5g}"})

        # above the peak of gm/id the curve must fall steadily, so it can be inverted
        start = int(np.argmax(density > 1e-3))
        peak = start + int(np.argmax(gmid[start:]))
        branch = slice(peak, None)
        falling = gmid[branch][::-1]
        if len(falling) < 10 or np.any(np.diff(falling) <= 0):
            raise TableError(f"{device['name']} at {corner_name}: gm/id does not fall steadily above its peak")
        for target in GMID_GRID:
            if not falling[0] <= target <= falling[-1]:
                continue

            def at(values):
                return float(np.interp(target, falling, values[branch][::-1]))

            table.append({**identity, "gm_id_s_a": f"{target:.1f}", "vgs_v": f"{at(vgs):.4f}",
                          "id_per_w_ua_um": f"{at(density):.5g}", "ft_ghz": f"{at(ft) / 1e9:.5g}",
                          "gain": f"{at(gain):.4g}"})
    return sweep, table


def transit_frequency(frequency, h21):
    # ft is taken where |h21| falls closest to 20 db a decade, and extrapolated from there
    slope = np.gradient(np.log(h21), np.log(frequency))
    k = int(np.argmin(np.abs(slope + 1)))
    if abs(slope[k] + 1) > 0.05 or h21[k] < 2:
        raise TableError(f"h21 never falls at 20 dB a decade (closest slope {slope[k]:.3f})")
    return frequency[k] * h21[k]


def npn(folder, corner_name):
    points = blocks(folder / "npn_op.txt")
    sweeps = blocks(folder / "npn_ac.txt")
    if len(points) != len(sweeps):
        raise TableError(f"{folder}: {len(points)} bias points against {len(sweeps)} ac runs")
    rows = []
    for (op_names, op), (ac_names, ac) in zip(points, sweeps):
        if op_names[1:] != ["v(base)", "i(vce)", "i(vbe)"] or ac_names[1:] != ["i(vce)", "i(vce)", "i(vbe)", "i(vbe)"]:
            raise TableError(f"{folder}: unexpected columns {op_names} {ac_names}")
        vbe, collector, base = op[0, 1], -op[0, 2], -op[0, 3]
        if not NPN_RANGE[0] <= collector <= NPN_RANGE[1]:
            continue
        frequency = ac[:, 0]
        ic = ac[:, 1] + 1j * ac[:, 2]
        ib = ac[:, 3] + 1j * ac[:, 4]

        # the base is driven by 1 V of ac, so y21 at the lowest frequency is gm
        gm = -ic[0].real
        try:
            ft = transit_frequency(frequency, np.abs(ic / ib))
        except TableError as error:
            raise TableError(f"npn13G2 at {corner_name}, vbe {vbe:.3f} V: {error}") from None
        rows.append({"corner": corner_name, "vbe_v": f"{vbe:.4f}", "ic_a": f"{collector:.5e}",
                     "beta": f"{collector / base:.4g}", "gm_s": f"{gm:.5e}", "gm_ic_s_a": f"{gm / collector:.4f}",
                     "ft_ghz": f"{ft / 1e9:.5g}"})
    if len(rows) < 20:
        raise TableError(f"npn13G2 at {corner_name}: only {len(rows)} bias points within the current range")
    return rows


def driver(deck, log, corner_name):
    loads = re.search(r"^\s*foreach load (.+)$", deck.read_text(), re.MULTILINE)[1].split()
    pattern = re.compile(r"^driver load (\S+) fall_delay (\S+) rise_delay (\S+) fall_edge (\S+) rise_edge (\S+)$")
    rows = []
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            load, *times = (number(text.lower()) for text in match.groups())
        except TableError:
            raise TableError(f"driver at {corner_name}: unreadable line {line!r}") from None
        rows.append({"corner": corner_name, "load_ff": f"{load * 1e15:.0f}",
                     **{name: f"{value * 1e12:.2f}" for name, value in
                        zip(("fall_delay_ps", "rise_delay_ps", "fall_edge_ps", "rise_edge_ps"), times)}})
    if [row["load_ff"] for row in rows] != [f"{number(load) * 1e15:.0f}" for load in loads]:
        raise TableError(f"driver at {corner_name}: {len(rows)} of {len(loads)} loads measured")
    return rows


def write(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot(path, gmid, transistors, drivers):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=100)
    devices = sorted({(row["device"], row["l_um"]) for row in gmid})
    colours = plt.get_cmap("tab10")
    for index, (model, length) in enumerate(devices):
        rows = [row for row in gmid if row["corner"] == "tt" and (row["device"], row["l_um"]) == (model, length)]
        x = [float(row["gm_id_s_a"]) for row in rows]
        style = {"color": colours(index), "linestyle": "-" if "nmos" in model else "--",
                 "label": f"{model[5:]} {length:g}"}
        axes[0, 0].semilogy(x, [float(row["id_per_w_ua_um"]) for row in rows], **style)
        axes[0, 1].semilogy(x, [float(row["ft_ghz"]) for row in rows], **style)
    axes[0, 0].set(xlabel="gm/ID (S/A)", ylabel="ID/W (uA/um)", title="MOS current density, tt")
    axes[0, 1].set(xlabel="gm/ID (S/A)", ylabel="fT (GHz)", title="MOS fT, tt")
    axes[0, 0].legend(fontsize=6, ncol=2)

    for corner in CORNERS:
        rows = [row for row in transistors if row["corner"] == corner]
        axes[1, 0].semilogx([float(row["ic_a"]) * 1e3 for row in rows], [float(row["ft_ghz"]) for row in rows],
                            label=corner)
        rows = [row for row in drivers if row["corner"] == corner]
        axes[1, 1].plot([float(row["load_ff"]) for row in rows],
                        [max(float(row["fall_edge_ps"]), float(row["rise_edge_ps"])) for row in rows], label=corner)
    axes[1, 0].set(xlabel="IC (mA)", ylabel="fT (GHz)", title="npn13G2, Nx=1, VCE 1.0 V")
    axes[1, 1].set(xlabel="load (fF)", ylabel="slower 10-90 % edge (ps)", title="driver from sg13g2_buf_16")
    axes[1, 0].legend(fontsize=7)
    axes[1, 1].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def summary(gmid, transistors, drivers):
    print("read-off at tt")
    for row in gmid:
        if row["corner"] == "tt" and float(row["gm_id_s_a"]) in READ_GMID:
            print(f"  {row['device']} l={row['l_um']} um gm/id={row['gm_id_s_a']}: vgs {row['vgs_v']} V, "
                  f"id/w {float(row['id_per_w_ua_um']):.4g} uA/um, ft {float(row['ft_ghz']):.4g} GHz, "
                  f"gain {float(row['gain']):.3g}")
    for corner in CORNERS:
        rows = [row for row in transistors if row["corner"] == corner]
        ft = np.array([float(row["ft_ghz"]) for row in rows])
        current = np.array([float(row["ic_a"]) for row in rows])
        k = int(np.argmax(ft))
        print(f"  npn13G2 at {corner}: peak ft {ft[k]:.4g} GHz at ic {current[k] * 1e3:.3g} mA, "
              f"gm/ic there {float(rows[k]['gm_ic_s_a']):.3g} S/A")
    for row in drivers:
        if float(row["load_ff"]) == READ_LOAD_FF:
            print(f"  driver into {row['load_ff']} fF at {row['corner']}: delay fall {row['fall_delay_ps']} / "
                  f"rise {row['rise_delay_ps']} ps, edge fall {row['fall_edge_ps']} / rise {row['rise_edge_ps']} ps")


def main():
    parser = argparse.ArgumentParser(description="gm/id, npn13G2 and driver tables from ngspice")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "foyvane.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "sizing-tables.png")
    arguments = parser.parse_args()

    corners, options = configuration(arguments.config)
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise TableError(f"{arguments.config} has no corner {', '.join(missing)}")

    sweep, gmid, transistors, drivers = [], [], [], []
    for name in CORNERS:
        corner = corners[name]
        for deck in (DECKS / "mos_lv.sp", DECKS / "mos_hv.sp"):
            folder = arguments.out / "runs" / name / deck.stem
            simulate(deck, corner, options, folder)
            rows, table = mos(deck, folder, name)
            sweep += rows
            gmid += table
        folder = arguments.out / "runs" / name / "npn"
        simulate(DECKS / "npn.sp", corner, options, folder)
        transistors += npn(folder, name)
        folder = arguments.out / "runs" / name / "driver"
        log = simulate(DECKS / "driver.sp", corner, options, folder)
        drivers += driver(DECKS / "driver.sp", log, name)

    write(arguments.out / "mos_vgs.csv", sweep)
    write(arguments.out / "mos_gmid.csv", gmid)
    write(arguments.out / "npn13g2.csv", transistors)
    write(arguments.out / "driver.csv", drivers)
    plot(arguments.plot, gmid, transistors, drivers)
    summary(gmid, transistors, drivers)
    print(f"tables in {arguments.out}, plot in {arguments.plot}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, subprocess.TimeoutExpired, KeyError, OSError) as error:
        sys.exit(f"tables: {error}")

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/foyvane.toml"
RUNS = ROOT / "build" / "signoff" / "tone-sweep"
CORNERS = "ff_cold,ff_hot"
DEGREES = ",".join(str(degrees) for degrees in range(0, 360, 30))


def folder(corner, degrees, settings):
    return RUNS / "-".join([corner, f"{degrees:g}", *(setting.replace("=", "") for setting in settings)])


def simulate(corner, degrees, settings, reuse):
    out = folder(corner, degrees, settings)
    if not (reuse and list(out.glob("spec/code_step/*/post.log"))):
        command = ["signoff", "sim", CONFIG, "code_step", "--corner", corner, "-j", "1", "--out", str(out),
                   "--at", f"tone_deg={degrees:g}"]
        for setting in settings:
            command += ["--at", setting]
        # signoff sim exits non-zero when the row is not met, which is a result here
        with open(out.parent / f"{out.name}.log", "w") as log:
            subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return read(out)


def read(out):
    logs = list(out.glob("spec/code_step/*/post.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{out}: {len(logs)} post logs")
    text = logs[0].read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    device = re.search(r"^worst device: (.+)$", text, re.M)
    if "gate_v_max" not in figures or "code_step_limit_dbm" not in figures or not device:
        raise RuntimeError(f"{logs[0]}: no gate voltage or limit")
    return figures, device.group(1)


def table(corners, degrees, results):
    lines = ["| tone phase (deg) | " + " | ".join(f"{corner} gate (V) | {corner} limit (dBm) | {corner} device"
                                                 for corner in corners) + " |",
             "|---" * (1 + 3 * len(corners)) + "|"]
    for phase in degrees:
        cells = []
        for corner in corners:
            figures, device = results[corner, phase]
            cells += [figures["gate_v_max"], figures["code_step_limit_dbm"], device]
        lines.append(f"| {phase:g} | " + " | ".join(cells) + " |")
    for corner in corners:
        worst = min(degrees, key=lambda phase: float(results[corner, phase][0]["code_step_limit_dbm"]))
        figures, device = results[corner, worst]
        lines.append("")
        lines.append(f"{corner}: lowest limit {figures['code_step_limit_dbm']} dBm at {worst:g} degrees, "
                     f"gate {figures['gate_v_max']} V at pin {figures['pin_dbm']} dBm ({device})")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=CORNERS)
    parser.add_argument("--degrees", default=DEGREES)
    parser.add_argument("--at", action="append", default=[], help="another parameter of every run, NAME=VALUE")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder")
    parser.add_argument("-j", type=int, default=3)
    options = parser.parse_args()
    corners = options.corner.split(",")
    degrees = [float(phase) for phase in options.degrees.split(",")]

    RUNS.mkdir(parents=True, exist_ok=True)
    points = [(corner, phase) for corner in corners for phase in degrees]
    with ThreadPoolExecutor(options.j) as pool:
        found = pool.map(lambda point: simulate(*point, options.at, options.reuse), points)
        try:
            results = dict(zip(points, found))
        except RuntimeError as failure:
            sys.exit(f"tone sweep: {failure}")

    name = "-".join(["table", *(setting.replace("=", "") for setting in options.at)])
    text = table(corners, degrees, results)
    (RUNS / f"{name}.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()

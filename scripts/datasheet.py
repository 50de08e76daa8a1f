import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf as rf

from foyvane.measure import STATES, line_state, read_two_port, relative_phase, rms_phase_error
from foyvane.production import read_selftest

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
Z0 = 100.0
TOUCHSTONE = Path("build/touchstone")
PLOTS = Path("doc")


def shifter_networks(run):
    """The 16 codes as differential 2-ports referred to 100 ohm."""
    networks = []
    for code in range(STATES):
        frequency, s = read_two_port(run / f"forward_{code}", run / f"reverse_{code}")
        line = int(line_state(code))
        comments = (f"foyvane, code {code}, line state {line} ({line % 8} sections on, swap "
                    f"{'crossed' if line >= 8 else 'straight'}), differential, from {run}")
        networks.append(rf.Network(frequency=rf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0,
                                   name=f"code{code}", comments=comments))
    return networks


def corner_run(spec, corner):
    """A corner's sparams run, under its own name or under the band that make touchstone sets."""
    runs = [spec / "sparams" / corner, *sorted((spec / "sparams").glob(f"{corner}_fstart_*"))]
    found = [run for run in runs if run.is_dir()]
    if len(found) != 1:
        sys.exit(f"{len(found)} sparams runs of {corner} in {spec}")
    return found[0]


def write_touchstone(spec):
    TOUCHSTONE.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        for network in shifter_networks(corner_run(spec, corner)):
            network.write_touchstone(str(TOUCHSTONE / f"foyvane_{corner}_{network.name}"))
    print(f"wrote {STATES * len(CORNERS)} touchstone files in {TOUCHSTONE}")


def plot(spec):
    shifter = {corner: shifter_networks(spec / "sparams" / corner) for corner in CORNERS}
    detector = {corner: read_selftest(spec / "selftest" / corner) for corner in CORNERS}
    # phase and loss of every code at tt
    networks = shifter["tt"]
    frequency = networks[0].f / 1e9
    phase = np.array([np.degrees(np.angle(network.s[:, 1, 0])) for network in networks])
    shift = np.array([relative_phase(phase[:, k]) for k in range(frequency.size)]).T
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for code in range(STATES):
        left.plot(frequency, shift[code], lw=1)
        right.plot(frequency, -20 * np.log10(np.abs(networks[code].s[:, 1, 0])), lw=1)
    left.set(xlabel="frequency (GHz)", ylabel="shift against code 0 (deg)", title="phase, 16 codes, tt")
    right.set(xlabel="frequency (GHz)", ylabel="insertion loss (dB)", title="loss, 16 codes, tt")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "datasheet-states.png", dpi=72)

    # rms error and return loss at every corner
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner, networks in shifter.items():
        phase = np.array([np.degrees(np.angle(network.s[:, 1, 0])) for network in networks])
        rms = [rms_phase_error(relative_phase(phase[:, k])) for k in range(frequency.size)]
        worst = np.max([np.maximum(np.abs(network.s[:, 0, 0]), np.abs(network.s[:, 1, 1]))
                        for network in networks], axis=0)
        left.plot(frequency, rms, label=corner)
        right.plot(frequency, -20 * np.log10(worst), label=corner)
    left.axhline(11, color="k", lw=0.8, ls="--")
    right.axhline(8, color="k", lw=0.8, ls="--")
    left.axvspan(59, 62, color="0.9")
    right.axvspan(59, 62, color="0.9")
    left.set(xlabel="frequency (GHz)", ylabel="RMS phase error (deg)", title="RMS error, 16 codes")
    right.set(xlabel="frequency (GHz)", ylabel="return loss (dB)", title="worst return loss, both ports")
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "datasheet-corners.png", dpi=72)

    # detector readings
    figure, axis = plt.subplots(figsize=(4.6, 4.4))
    for corner, values in detector.items():
        closed = np.append(values, values[0])
        axis.plot(closed.real, closed.imag, marker="o", ms=3, lw=0.8, label=corner)
        axis.annotate("0", (values[0].real, values[0].imag), fontsize=7)
    axis.set(xlabel="I (mV)", ylabel="Q (mV)", title="test-mode readings, 16 codes", aspect="equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "datasheet-detector.png", dpi=72)
    print(f"wrote three plots in {PLOTS}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("touchstone", "plots"):
        sys.exit("usage: datasheet.py touchstone|plots SPEC_FOLDER")
    {"touchstone": write_touchstone, "plots": plot}[sys.argv[1]](Path(sys.argv[2]))

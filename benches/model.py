import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from foyvane.measure import differential_s, read_wrdata
from foyvane.model import BAND, STATES, band_mask, evaluate, read_blocks, read_detector, rms_errors, spiral_quality

DECKS = ["varactor", "swap_quad", "port", "cm_return", "detector", "shifter"]

root = Path.cwd()
run = Path(os.environ["SIGNOFF_DIR"])
environment = dict(os.environ, ROOT=str(root))

# block runs, then the whole circuit at transistor level
for deck in DECKS:
    log = run / f"{deck}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(root / "benches" / "model" / f"{deck}.sp")],
                                cwd=run, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode

    # ngspice reports many errors in its control section and still exits 0
    failed = [line for line in log.read_text().splitlines()
              if line.lower().startswith("error") or "aborted" in line or "interrupted" in line]
    if status != 0 or failed:
        sys.exit(f"{deck} run failed (exit {status}): {failed[0] if failed else 'see ' + str(log)}")


try:
    blocks = read_blocks(run)
    result = evaluate(blocks, read_detector(run / "detector.log"))

    # the line's spirals at the run's temperature, their series resistance following
    # topmetal2 at the square root of its resistivity, against q = 15 at every corner
    spiral_q = spiral_quality(float(os.environ["SIGNOFF_TEMP"]))
    warm = evaluate(blocks, line_quality=spiral_q)
    s21 = []
    for state in range(STATES):
        frequency, vin, vout = read_wrdata(run / f"shifter_{state}", ["vin", "vout"])
        if not np.array_equal(frequency, blocks.frequency):
            raise ValueError(f"shifter run {state} is on another frequency grid")
        s21.append(differential_s(vin, 0, vout, 0)[1])
except ValueError as error:
    sys.exit(f"model: {error}")

band = band_mask(blocks.frequency, BAND)
transistors = rms_errors(np.array(s21))
transistor_rms = float(transistors[band].max())

for state in range(STATES):
    print(f"shift_deg_{state} = {result['shift'][state]:.2f}")
    print(f"loss_db_{state} = {result['loss'][state]:.2f}")
    print(f"noise_figure_db_{state} = {result['noise_figure'][state]:.2f}")
    print(f"pointing_error_deg_{state} = {result['pointing'][state]:.3f}")
    print(f"det_i_mv_{state} = {1e3 * result['det_i'][state]:.1f}")
    print(f"det_q_mv_{state} = {1e3 * result['det_q'][state]:.1f}")
for k in np.flatnonzero(band_mask(blocks.frequency, (55e9, 65e9))):
    print(f"rms_deg_{blocks.frequency[k] / 1e9:.1f}ghz = {result['rms'][k]:.2f}".replace(".", "p", 1))
print(f"rms_error_deg = {result['rms_error_deg']:.3f}")
print(f"rms_error_wide_deg = {result['rms_error_wide_deg']:.3f}")
print(f"mean_loss_db = {result['mean_loss_db']:.3f}")
print(f"loss_spread_db = {result['loss_spread_db']:.3f}")
print(f"return_loss_db = {result['return_loss_db']:.3f}")
print(f"pointing_error_deg = {result['pointing_error_deg']:.3f}")
print(f"spiral_q = {spiral_q:.2f}")
print(f"spiral_mean_loss_db = {warm['mean_loss_db']:.3f}")
print(f"spiral_rms_error_deg = {warm['rms_error_deg']:.3f}")
print(f"iq_distance_mv = {result['iq_distance_mv']:.1f}")
print(f"detector_noise_uv = {result['detector_noise_uv']:.1f}")
print("note: detector_noise_uv is an estimate from .noise at the quiescent point, "
      "because ngspice has no periodic noise analysis")
print(f"transistor_rms_error_deg = {transistor_rms:.3f}")
print(f"rms_agreement_deg = {abs(result['rms_error_deg'] - transistor_rms):.3f}")

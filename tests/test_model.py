import re
from pathlib import Path

import numpy as np
import pytest

from foyvane.model import (
    COMMON_MODE_RETURN_AFTER,
    MATCHING_LINE,
    SECTION_CELLS,
    SECTION_LINE,
    STATES,
    Z0,
    bloch_phase,
    chain,
    line,
    network,
    pointing_errors,
    read_blocks,
    read_detector,
    readings,
    section,
    series,
    shunt,
    spiral_quality,
    steering,
)
from scripts.merge_fingers import value

ROOT = Path(__file__).resolve().parent.parent
F = np.array([60e9])
OMEGA = 2 * np.pi * F
GRID = np.linspace(55e9, 65e9, 21)
DETECTOR_LOG = """noise_i_v = 3.0E-05
noise_q_v = 3.2E-05
i0 = 0.11
i90 = 0.06
i180 = -0.09
i270 = -0.04
q0 = 0.005
q90 = -0.095
q180 = -0.045
q270 = 0.055
"""


def write_vectors(path, **vectors):
    # wrdata layout with wr_vecnames and wr_singlescale: complex vectors take two columns
    header = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [GRID] + [part for value in vectors.values() for part in (value.real, value.imag)]
    rows = [" ".join(f"{x:.10e}" for x in row) for row in np.column_stack(columns)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def write_blocks(folder):
    omega = 2 * np.pi * GRID
    write_vectors(folder / "varactor_depleted", y=omega * 25e-15 * (1 / 24 + 1j))
    write_vectors(folder / "varactor_inverted", y=omega * 35e-15 * (1 / 24 + 1j))
    through = np.full(GRID.size, 0.02 + 0.005j)
    for path, sign in (("straight", 1), ("crossed", -1)):
        write_vectors(folder / f"quad_{path}_a", y11=through, y21=-sign * through)
        write_vectors(folder / f"quad_{path}_b", y12=-sign * through, y22=through)
    write_vectors(folder / "port_pad", y11=np.full(GRID.size, 0.1 - 0.2j), y21=np.full(GRID.size, -0.1 + 0.2j))
    write_vectors(folder / "port_line", y12=np.full(GRID.size, -0.1 + 0.2j), y22=np.full(GRID.size, 0.1 - 0.19j))
    write_vectors(folder / "cm_return", y=np.full(GRID.size, 1e-4 + 2e-5j))
    (folder / "detector.log").write_text(DETECTOR_LOG)
    return folder


# bloch phase

def test_lossless_section_bloch_phase():
    # no line capacitance and no loss: a pi of C, 2 L in the odd mode, C, with cos(theta) = 1 - 2 w^2 L C
    cell = chain(*[shunt(2j * np.pi * F * 20e-15), series(2j * OMEGA * 134e-12), shunt(2j * np.pi * F * 20e-15)])
    expected = np.degrees(np.arccos(1 - 2 * OMEGA**2 * 134e-12 * 20e-15))
    assert bloch_phase(cell)[0] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(76.2, abs=0.1)


def test_model_section_matches_hand_ladder():
    # three t cells, each l/6, c, l/6 per side, so 2 l/6 in series and c/2 in shunt in the odd mode
    model = section(F, 20e-15, np.inf, line_values=(165e-12, 6e-15), line_quality=np.inf)
    half = series(2j * OMEGA * 165e-12 / 6)
    cell = chain(half, shunt(2j * np.pi * F * (20e-15 + 1e-15)), half)
    assert np.allclose(model, chain(cell, cell, cell))
    expected = np.degrees(np.arccos(1 - OMEGA**2 * (2 * 165e-12 / 6) * 21e-15))
    assert bloch_phase(cell)[0] == pytest.approx(expected[0], abs=1e-6)
    assert bloch_phase(model)[0] == pytest.approx(3 * expected[0], abs=1e-6)


def test_lossless_line_is_four_identical_cells():
    # each ladder cell is c/8, l/4, c/8 per side, whatever the mode
    inductance, capacitance = 134e-12, 8e-15
    cell = np.arccos(1 - OMEGA**2 * (inductance / 4) * (capacitance / 4) / 2)
    assert bloch_phase(line(F, inductance, capacitance, quality=np.inf))[0] == pytest.approx(
        np.degrees(4 * cell[0]), abs=1e-3)


# cascade

def test_cascade_of_identical_sections_lags_seven_times():
    cell = section(F, 30e-15, np.inf, line_quality=np.inf)
    theta = np.radians(bloch_phase(cell)[0])
    impedance = np.sqrt(cell[0, 0, 1] / cell[0, 1, 0]).real
    whole = network(F, chain(*[cell] * 7))
    whole.renormalize(impedance)
    assert abs(whole.s[0, 1, 0]) == pytest.approx(1.0, abs=1e-6)
    assert np.angle(whole.s[0, 1, 0]) == pytest.approx(np.angle(np.exp(-7j * theta)), abs=1e-6)


def test_series_element_in_z0():
    # a series resistor of Z0 gives S21 of 2/3
    assert network(F, series(np.array([Z0]))).s[0, 1, 0] == pytest.approx(2 / 3)


# array

def test_ideal_states_point_exactly():
    s21 = 0.3 * np.exp(-1j * np.radians(22.5 * np.arange(STATES) + 40.0))
    assert np.max(np.abs(pointing_errors(s21))) < 0.01


def test_one_late_state_moves_the_beam_towards_its_lag():
    shifts = 22.5 * np.arange(STATES)
    shifts[4] += 5.0
    errors = pointing_errors(np.exp(-1j * np.radians(shifts)))
    # step 2 puts element 2 in state 4, so the beam leans further from broadside
    assert errors[2] > 0.1
    assert errors[0] == 0.0


def test_steering_directions():
    assert steering(0) == 0.0
    assert steering(4) == pytest.approx(0.5)
    assert steering(8) == pytest.approx(1.0)
    assert steering(12) == pytest.approx(-0.5)


# detector

def test_readings_follow_the_output_phase(tmp_path):
    detector = read_detector(write_blocks(tmp_path) / "detector.log")
    assert detector.conversion_i == pytest.approx(complex(4.0, 2.0))
    assert detector.offset_i == pytest.approx(0.01)
    i, q = readings(detector, np.array([0.1j]), np.array([0.05j]))
    # output in phase with the input node: reading is offset plus re(conj(c)) times 50 mV
    assert i[0] == pytest.approx(0.01 + 4.0 * 0.05)
    assert q[0] == pytest.approx(-0.02 + 1.0 * 0.05)


# missing and garbled inputs

def test_missing_block_run_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "quad_crossed_b").unlink()
    with pytest.raises(ValueError, match="quad_crossed_b"):
        read_blocks(tmp_path)


def test_garbled_block_run_fails(tmp_path):
    write_blocks(tmp_path)
    text = (tmp_path / "varactor_inverted").read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    (tmp_path / "varactor_inverted").write_text("\n".join(text))
    with pytest.raises(ValueError):
        read_blocks(tmp_path)


def test_swapped_varactor_states_fail(tmp_path):
    write_blocks(tmp_path)
    depleted = (tmp_path / "varactor_depleted").read_text()
    (tmp_path / "varactor_depleted").write_text((tmp_path / "varactor_inverted").read_text())
    (tmp_path / "varactor_inverted").write_text(depleted)
    with pytest.raises(ValueError, match="larger"):
        read_blocks(tmp_path)


def test_detector_log_without_noise_fails(tmp_path):
    lines = DETECTOR_LOG.splitlines()
    (tmp_path / "detector.log").write_text("\n".join(line for line in lines if not line.startswith("noise_q")))
    with pytest.raises(ValueError, match="noise_q_v"):
        read_detector(tmp_path / "detector.log")


def test_detector_log_with_failed_measure_fails(tmp_path):
    (tmp_path / "detector.log").write_text(DETECTOR_LOG.replace("i90 = 0.06", "i90 = failed"))
    with pytest.raises(ValueError, match="i90"):
        read_detector(tmp_path / "detector.log")


def test_blocks_read_back(tmp_path):
    blocks = read_blocks(write_blocks(tmp_path))
    assert blocks.capacitance["inverted"][10] == pytest.approx(35e-15)
    assert blocks.quality["depleted"][10] == pytest.approx(24)
    assert blocks.quad["crossed"][10, 1, 0] == pytest.approx(0.02 + 0.005j)
    assert blocks.common_mode_return[10] == pytest.approx(1e-4 + 2e-5j)


def test_common_mode_return_sits_where_the_netlist_puts_it():
    text = (ROOT / "netlists" / "shifter.spice").read_text()
    node = re.findall(r"^xcm n(\d)p n\1n vss cm_return$", text, re.M)
    assert node == [str(COMMON_MODE_RETURN_AFTER)]


# the model's line values against the netlists

def test_section_line_is_the_netlist_line():
    text = (ROOT / "netlists" / "section.spice").read_text()
    values = dict(re.findall(r"(section_[lc])=(\S+)", text))
    assert (value(values["section_l"]), value(values["section_c"])) == pytest.approx(SECTION_LINE)
    assert len(re.findall(r"^xc\d+ .* ladder_cell ", text, re.M)) == SECTION_CELLS


def test_matching_lines_are_the_netlist_lines():
    text = (ROOT / "netlists" / "shifter.spice").read_text()
    lines = re.findall(r" line l=(\S+) c=(\S+)", text)
    assert len(lines) == 2
    for inductance, capacitance in lines:
        assert (value(inductance), value(capacitance)) == pytest.approx(MATCHING_LINE)


def test_spiral_quality_follows_the_square_root_of_resistivity():
    assert spiral_quality(27) == pytest.approx(15.0)
    assert spiral_quality(125) == pytest.approx(15 / np.sqrt(1.3724), rel=1e-6)
    assert 12.7 < spiral_quality(125) < 12.9
    assert spiral_quality(-40) > 15

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf

from foyvane.measure import insertion_loss_db, iq_distance, line_state, read_wrdata, relative_phase, rms_phase_error

Z0 = 100.0
SECTIONS = 7
STATES = 16
STEP_DEG = 22.5

# line values as in the netlists
INDUCTOR_Q = 15.0
Q_FREQUENCY = 60e9
# topmetal2 sheet coefficient of the process specification, about 27 c
TOPMETAL2_TC = 0.0038
LINE_CELLS = 4
SECTION_CELLS = 3
SECTION_LINE = (216e-12, 12.7e-15)
MATCHING_LINE = (110e-12, 4e-15)
COMMON_MODE_RETURN_AFTER = 4

# -10 dBm into 100 ohm, as differential peak volts at a matched node
TONE_PEAK_V = 0.141

BAND = (59e9, 62e9)
WIDE = (55e9, 65e9)
CENTRE = 60e9


# abcd matrices, one per frequency

def series(z):
    z = np.asarray(z, complex)
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def shunt(y):
    y = np.asarray(y, complex)
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = result @ matrix
    return result


def spiral(f, inductance, quality=INDUCTOR_Q):
    """Series impedance of the spiral model: its loss resistance is fixed by Q at 60 GHz."""
    return 2 * np.pi * Q_FREQUENCY * inductance / quality + 2j * np.pi * f * inductance


def spiral_quality(temperature):
    """Q of a spiral that is 15 at 27 C and whose series resistance follows the square root of
    its metal's resistivity, as it does where the skin depth is under the metal's thickness."""
    return INDUCTOR_Q / np.sqrt(1 + TOPMETAL2_TC * (temperature - 27))


def line(f, inductance, capacitance, quality=INDUCTOR_Q, cells=LINE_CELLS):
    """Differential ABCD of the ladder line, given per side.

    In the odd mode each side's series impedance adds up and each side's capacitance
    to ground halves, so a cell is C/(4 cells) shunt, 2 Z(L/cells) series, C/(4 cells) shunt.
    """
    z = 2 * spiral(f, inductance / cells, quality)
    y = 2j * np.pi * f * capacitance / (4 * cells)
    cell = chain(shunt(y), series(z), shunt(y))
    return chain(*[cell] * cells)


def varactor(f, capacitance, quality):
    """Differential admittance of a varactor of capacitance C and quality factor Q."""
    omega_c = 2 * np.pi * f * capacitance
    return omega_c / quality + 1j * omega_c


def ladder_cell(f, capacitance, quality, inductance, wire, line_quality=INDUCTOR_Q):
    """One T cell of a section, given per side: half its line, the unit and its node's wire, half its line."""
    half = series(2 * spiral(f, inductance / 2, line_quality))
    return chain(half, shunt(varactor(f, capacitance, quality) + 2j * np.pi * f * wire / 2), half)


def section(f, capacitance, quality, line_values=SECTION_LINE, line_quality=INDUCTOR_Q, cells=SECTION_CELLS):
    """A section of identical ladder cells, its line and wire shared out among them."""
    inductance, wire = line_values
    cell = ladder_cell(f, capacitance, quality, inductance / cells, wire / cells, line_quality)
    return chain(*[cell] * cells)


def bloch_phase(abcd):
    """Bloch phase in degrees of a reciprocal cell repeated without end."""
    half_trace = (abcd[..., 0, 0] + abcd[..., 1, 1]) / 2
    return np.degrees(np.abs(np.arccosh(half_trace + 0j).imag))


def network(f, abcd, name=""):
    return rf.Network(frequency=rf.Frequency.from_f(f, unit="hz"), s=rf.network.a2s(abcd, Z0), z0=Z0, name=name)


def y_network(f, y, name=""):
    return rf.Network(frequency=rf.Frequency.from_f(f, unit="hz"), s=rf.network.y2s(y, Z0), z0=Z0, name=name)


# block runs

@dataclass
class Blocks:
    frequency: np.ndarray
    capacitance: dict
    quality: dict
    quad: dict
    port: np.ndarray
    common_mode_return: np.ndarray


def _two_port(folder, first, second):
    """Differential 2-port Y from two runs, each driving one side with the other held at 0 V."""
    frequency, y11, y21 = read_wrdata(folder / first, ["y11", "y21"])
    check, y12, y22 = read_wrdata(folder / second, ["y12", "y22"])
    if not np.array_equal(frequency, check):
        raise ValueError(f"{first} and {second} differ in frequency")
    return frequency, np.stack([np.stack([y11, y12], -1), np.stack([y21, y22], -1)], -2)


def read_blocks(folder):
    """Varactor C and Q, quad, port and common-mode return Y from the block runs written in folder."""
    folder = Path(folder)
    grids = {}
    capacitance, quality = {}, {}
    for control in ("depleted", "inverted"):
        frequency, y = read_wrdata(folder / f"varactor_{control}", ["y"])
        grids[f"varactor_{control}"] = frequency
        capacitance[control] = y.imag / (2 * np.pi * frequency)
        quality[control] = y.imag / y.real
        if np.any(capacitance[control] <= 0) or np.any(quality[control] <= 0):
            raise ValueError(f"varactor {control}: C or Q not positive")

    quad = {}
    for path in ("straight", "crossed"):
        grids[f"quad_{path}"], quad[path] = _two_port(folder, f"quad_{path}_a", f"quad_{path}_b")
    grids["port"], port = _two_port(folder, "port_pad", "port_line")
    grids["common_mode_return"], common_mode_return = read_wrdata(folder / "cm_return", ["y"])

    frequency = grids["varactor_depleted"]
    for name, grid in grids.items():
        if not np.array_equal(grid, frequency):
            raise ValueError(f"block run {name} is on another frequency grid")
    for mark in (*BAND, *WIDE, CENTRE):
        if np.min(np.abs(frequency - mark)) > 1e6:
            raise ValueError(f"block runs hold no point at {mark / 1e9:g} GHz")
    if not np.all(capacitance["inverted"] > capacitance["depleted"]):
        raise ValueError("the inverted varactor is not the larger")
    return Blocks(frequency, capacitance, quality, quad, port, common_mode_return)


# cascade

def shifter(blocks, state, line_quality=INDUCTOR_Q):
    """The port, seven sections with the common-mode return, matching line, quad, matching line and port,
    in line state `state`: state mod 8 sections inverted, and the quad crossed from 8."""
    f = blocks.frequency
    parts = [y_network(f, blocks.port, "port")]
    for k in range(SECTIONS):
        control = "inverted" if k < state % 8 else "depleted"
        parts.append(network(f, section(f, blocks.capacitance[control], blocks.quality[control],
                                        line_quality=line_quality), f"section {k + 1}"))
        if k + 1 == COMMON_MODE_RETURN_AFTER:
            parts.append(network(f, shunt(blocks.common_mode_return), "common-mode return"))
    parts.append(network(f, line(f, *MATCHING_LINE, quality=line_quality), "line in"))
    parts.append(y_network(f, blocks.quad["crossed" if state >= 8 else "straight"], "quad"))
    parts.append(network(f, line(f, *MATCHING_LINE, quality=line_quality), "line out"))
    parts.append(y_network(f, blocks.port, "port").flipped())
    return rf.network.cascade_list(parts)


def line_nodes(blocks, state, incident=TONE_PEAK_V):
    """Differential phasors at the line side of both ports for an incident wave, both pads in Z0.

    A node followed by a chain (A, B; C, D) into Z0 sits at A + B / Z0 times the load voltage.
    """
    whole = shifter(blocks, state)
    port_in = rf.network.s2a(y_network(blocks.frequency, blocks.port).s, Z0)
    port_out = rf.network.s2a(y_network(blocks.frequency, blocks.port).flipped().s, Z0)
    load = incident * whole.s[:, 1, 0]
    behind_input = np.linalg.inv(port_in) @ rf.network.s2a(whole.s, Z0)
    at_input = (behind_input[:, 0, 0] + behind_input[:, 0, 1] / Z0) * load
    at_output = (port_out[:, 0, 0] + port_out[:, 0, 1] / Z0) * load
    return at_input, at_output


def band_mask(frequency, band):
    return (frequency > band[0] - 1e6) & (frequency < band[1] + 1e6)


def rms_errors(s21):
    """RMS phase error of the 16 states at each frequency, states along the first axis."""
    s21 = np.asarray(s21, complex)
    if s21.ndim != 2 or s21.shape[0] != STATES:
        raise ValueError(f"s21 must be {STATES} states by frequencies, not {s21.shape}")
    phase = np.degrees(np.angle(s21))
    return np.array([rms_phase_error(relative_phase(phase[:, k])) for k in range(s21.shape[1])])


def noise_figure_db(s21, s22):
    """Noise figure of a passive 2-port at 290 K from a Z0 source, the inverse of its available gain."""
    return -10 * np.log10(np.abs(s21) ** 2 / (1 - np.abs(s22) ** 2))


# array

def steering(step, spacing=0.5):
    """Ideal direction sin(theta) of the step index (0 to 15) of a progressive phase."""
    progressive = np.mod(step * STEP_DEG + 180.0, 360.0) - 180.0
    if progressive == -180.0:
        progressive = 180.0
    return np.radians(progressive) / (2 * np.pi * spacing)


def pointing_errors(s21, elements=4, spacing=0.5, points=20001):
    """Beam direction error in degrees for each step of a uniform linear array.

    Element n runs in state n * step mod 16, and its wave from direction u = sin(theta)
    arrives advanced by 2 pi spacing n u, so the array factor peaks where that advance
    cancels the shifter's lag. The peak is sought within half a null width of the ideal.
    """
    s21 = np.asarray(s21, complex)
    if s21.shape != (STATES,):
        raise ValueError(f"{s21.size} states given, {STATES} expected")
    if np.any(s21 == 0):
        raise ValueError("a state has no transmission")
    n = np.arange(elements)
    errors = np.zeros(STATES)
    for step in range(STATES):
        ideal = steering(step, spacing)
        half_width = 1 / (elements * spacing)
        u = np.linspace(max(-1.0, ideal - half_width), min(1.0, ideal + half_width), points)
        weights = s21[(n * step) % STATES]
        factor = np.abs(np.exp(2j * np.pi * spacing * np.outer(u, n)) @ weights)
        peak = u[int(np.argmax(factor))]
        errors[step] = np.degrees(np.arcsin(np.clip(peak, -1, 1)) - np.arcsin(ideal))
    return errors


# detector

@dataclass
class Detector:
    conversion_i: complex
    conversion_q: complex
    offset_i: float
    offset_q: float
    noise_i: float
    noise_q: float


LOG_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DETECTOR_VALUES = ["noise_i_v", "noise_q_v", "i0", "i90", "i180", "i270", "q0", "q90", "q180", "q270"]
DETECTOR_TONE_V = 0.025


def read_detector(log):
    """Conversion, offset and pin noise of the detectors from the log of their block run.

    The run turns a 25 mV output tone through 0, 180, 90 and 270 degrees against the
    reference, so each dwell pair gives one component of the response and its mean the offset.
    """
    log = Path(log)
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {log}: {error}") from error
    values = {}
    for line_text in text.splitlines():
        match = LOG_VALUE.match(line_text)
        if match and match.group(1) in DETECTOR_VALUES:
            if match.group(1) in values:
                raise ValueError(f"{log} gives {match.group(1)} twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"{log}: {match.group(1)} is {match.group(2)}") from error
    missing = [name for name in DETECTOR_VALUES if name not in values]
    if missing:
        raise ValueError(f"{log} lacks {', '.join(missing)}")
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"{log} holds NaN or infinity")
    if values["noise_i_v"] <= 0 or values["noise_q_v"] <= 0:
        raise ValueError(f"{log}: detector noise is not positive")

    def response(name):
        return complex(values[f"{name}0"] - values[f"{name}180"], values[f"{name}90"] - values[f"{name}270"]) / (
            2 * DETECTOR_TONE_V)

    def offset(name):
        return (values[f"{name}0"] + values[f"{name}180"] + values[f"{name}90"] + values[f"{name}270"]) / 4

    return Detector(response("i"), response("q"), offset("i"), offset("q"), values["noise_i_v"], values["noise_q_v"])


def readings(detector, input_node, output_node):
    """I and Q readings in volts from the line phasors at both taps.

    The detector is taken as linear in the output tone and blind to the reference
    amplitude, which limits the quad, so only the input node's phase enters.
    """
    input_node = np.asarray(input_node, complex)
    phasor = np.asarray(output_node, complex) * np.exp(-1j * np.angle(input_node))
    i = detector.offset_i + np.real(np.conj(detector.conversion_i) * phasor)
    q = detector.offset_q + np.real(np.conj(detector.conversion_q) * phasor)
    return i, q


# figures

def evaluate(blocks, detector=None, line_quality=INDUCTOR_Q):
    f = blocks.frequency
    band, wide = band_mask(f, BAND), band_mask(f, WIDE)
    centre = int(np.argmin(np.abs(f - CENTRE)))
    networks = [shifter(blocks, line_state(code), line_quality) for code in range(STATES)]
    s11 = np.array([n.s[:, 0, 0] for n in networks])
    s21 = np.array([n.s[:, 1, 0] for n in networks])
    s22 = np.array([n.s[:, 1, 1] for n in networks])

    rms = rms_errors(s21)
    loss = insertion_loss_db(s21[:, centre])
    result = {
        "frequency": f,
        "s21": s21,
        "rms": rms,
        "shift": relative_phase(np.degrees(np.angle(s21[:, centre]))),
        "loss": loss,
        "noise_figure": noise_figure_db(s21[:, centre], s22[:, centre]),
        "rms_error_deg": float(rms[band].max()),
        "rms_error_wide_deg": float(rms[wide].max()),
        "mean_loss_db": float(loss.mean()),
        "loss_spread_db": float(loss.max() - loss.min()),
        "return_loss_db": float(-20 * np.log10(np.maximum(np.abs(s11[:, band]), np.abs(s22[:, band])).max())),
        "pointing": pointing_errors(s21[:, centre]),
    }
    result["pointing_error_deg"] = float(np.abs(result["pointing"]).max())
    if detector is not None:
        nodes = np.array([[node[centre] for node in line_nodes(blocks, line_state(code))] for code in range(STATES)])
        i, q = readings(detector, nodes[:, 0], nodes[:, 1])
        result["det_i"], result["det_q"] = i, q
        result["iq_distance_mv"] = 1e3 * iq_distance(i, q)[0]
        result["detector_noise_uv"] = 1e6 * max(detector.noise_i, detector.noise_q)
    return result

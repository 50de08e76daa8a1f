import math
from pathlib import Path

import numpy as np

STATES = 16
# line state of code 0: four of the seven sections on, the middle of the line's delay range
REFERENCE_STATE = 4
MIN_SAMPLES_PER_PERIOD = 8
SMALL_SIGNAL_POINTS = 3


def _checked(values, name, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _fold(degrees):
    """Fold angles into (-180, 180]."""
    return 180.0 - np.mod(180.0 - degrees, 360.0)


def _trace(t, v):
    """A waveform as two checked arrays of one shape, time not decreasing."""
    t = _checked(t, "t")
    v = _checked(v, "v")
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"t and v differ in shape: {t.shape} and {v.shape}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t decreases")
    return t, v


def tone(t, v, freq, start, stop):
    """Phasor of v at freq (peak volts, radians against cos(2 pi f t)) over [start, stop]."""
    t, v = _trace(t, v)

    # whole periods only
    periods = math.floor((stop - start) * freq + 1e-9)
    if periods < 2:
        raise ValueError(f"window of {(stop - start) * freq:.3g} periods, at least 2 needed")
    period = 1.0 / freq
    end = start + periods * period
    slack = 1e-6 * period
    if start < t[0] - slack or end > t[-1] + slack:
        raise ValueError(f"window {start:.6g} to {end:.6g} s lies outside the samples")
    inside = (t >= start - slack) & (t <= end + slack)
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"{np.count_nonzero(inside)} samples for {periods} periods")
    t = t[inside]
    v = v[inside]

    # Each sample is weighted by the time it stands for, because ngspice crowds its
    # steps around fast edges and an unweighted fit would lean towards them.
    gaps = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += gaps / 2
    weight[1:] += gaps / 2
    root = np.sqrt(weight)

    # lock-in fit
    angle = 2 * np.pi * np.mod(freq * t, 1.0)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    return complex(a, -b)


def mean_level(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], trapezoidal between the samples."""
    t, v = _trace(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the samples")

    # the window's ends interpolated, so uneven steps weigh as the time they stand for
    inside = (t > start) & (t < stop)
    times = np.r_[start, t[inside], stop]
    values = np.r_[np.interp(start, t, v), v[inside], np.interp(stop, t, v)]
    if times.size < 3:
        raise ValueError(f"no samples inside {start:.6g} to {stop:.6g} s")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * (stop - start)))


def transmission(t, emf, vout, freq, start, stop):
    """S21 at freq from a transient, for a source and a load both at the reference impedance.

    The reference is the source's open-circuit voltage, never the input node, whose
    phase moves with S11. Into a matched load b2 = vout and a1 = emf / 2.
    """
    source = tone(t, emf, freq, start, stop)
    if abs(source) == 0:
        raise ValueError("the source tone is zero over the window")
    return 2 * tone(t, vout, freq, start, stop) / source


def relative_phase(phases_deg):
    """Phase shift of each state against state 0, in degrees, unwrapped across the states."""
    phases = _checked(phases_deg, "phases_deg")
    if phases.shape != (STATES,):
        raise ValueError(f"{phases.size} phases given, {STATES} expected")

    # a state adds lag, so its shift is the phase it has lost against state 0
    shift = np.mod(phases[0] - phases, 360.0)

    steps = _fold(np.diff(shift))
    return np.concatenate(([0.0], np.cumsum(steps)))


def rms_phase_error(shift_deg, step=22.5):
    shift = _checked(shift_deg, "shift_deg")
    ideal = step * np.arange(shift.size)
    error = np.mod(shift - ideal + 180.0, 360.0) - 180.0
    return float(np.sqrt(np.mean(error**2)))


def step_errors(shift_deg, step=22.5):
    """Error of each step k to k + 1, the last one closing from state N-1 back to 0."""
    shift = _checked(shift_deg, "shift_deg")
    if shift.ndim != 1 or shift.size < 2:
        raise ValueError("at least two states needed")
    steps = np.mod(np.roll(shift, -1) - shift, 360.0)
    return _fold(steps - step)


def worst_step_error(shift_deg, step=22.5):
    """Largest absolute step error in degrees, and the state k that starts that step."""
    errors = step_errors(shift_deg, step)
    k = int(np.argmax(np.abs(errors)))
    return float(abs(errors[k])), k


def iq_distance(i, q):
    """Least distance between adjacent states' (I, Q) readings, and that pair of states."""
    i = _checked(i, "i")
    q = _checked(q, "q")
    if i.ndim != 1 or i.shape != q.shape:
        raise ValueError(f"i and q differ in shape: {i.shape} and {q.shape}")
    if i.size < 2:
        raise ValueError("at least two states needed")
    distance = np.hypot(np.roll(i, -1) - i, np.roll(q, -1) - q)
    k = int(np.argmin(distance))
    return float(distance[k]), (k, (k + 1) % i.size)


def insertion_loss_db(s21):
    s21 = _checked(s21, "s21", complex)
    return -20.0 * np.log10(np.abs(s21))


def differential_s(vin_p, vin_n, vout_p, vout_n, vs=1.0):
    """S11dd and S21dd for 100 ohm, vectorised over frequency.

    The two-port is driven by an open-circuit differential AC source vs through
    50 ohm per side and is loaded by 50 ohm per side.
    """
    vin = _checked(vin_p, "vin_p", complex) - _checked(vin_n, "vin_n", complex)
    vout = _checked(vout_p, "vout_p", complex) - _checked(vout_n, "vout_n", complex)

    # the source matches the reference, so a1 = vs/2, vin = a1 + b1 and vout = b2 into the matched load
    s11 = 2 * vin / vs - 1
    s21 = 2 * vout / vs
    return s11, s21


def p1db(pin_dbm, pout_dbm):
    """Input power where the gain has fallen 1 dB below the mean of the lowest three inputs."""
    pin = _checked(pin_dbm, "pin_dbm")
    pout = _checked(pout_dbm, "pout_dbm")
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise ValueError(f"pin and pout differ in shape: {pin.shape} and {pout.shape}")
    if pin.size <= SMALL_SIGNAL_POINTS:
        raise ValueError(f"{pin.size} points, more than {SMALL_SIGNAL_POINTS} needed")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input power does not increase")

    gain = pout - pin
    target = np.mean(gain[:SMALL_SIGNAL_POINTS]) - 1.0
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise ValueError("gain never falls 1 dB within the sweep")
    k = below[0]
    if k < SMALL_SIGNAL_POINTS:
        raise ValueError("gain moves by 1 dB within the small-signal points")

    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1]))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into (scale, vector, ...) arrays, one vector for each name in columns.

    The deck must set wr_vecnames. The header is the only way to tell a complex
    vector (written as re and im under its name twice) from two real ones, and it
    lets the vector order be checked against columns. Decks should also set
    wr_singlescale. Without it every vector carries its own copy of the scale,
    which is read as well and must match the first.
    """
    names = [columns] if isinstance(columns, str) else list(columns)
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path} has no vector names, set wr_vecnames in the deck")
    if len(lines) < 2:
        raise ValueError(f"{path} has no data")

    # header layout
    scale_name = header[0]
    scale_columns = []
    vectors = []
    index = 1
    while index < len(header):
        name = header[index]
        if name == scale_name:
            scale_columns.append(index)
            index += 1
        elif index + 1 < len(header) and header[index + 1] == name:
            vectors.append((name, index, True))
            index += 2
        else:
            vectors.append((name, index, False))
            index += 1
    found = [name for name, _, _ in vectors]
    if found != names:
        raise ValueError(f"{path} holds {found}, {names} expected")

    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != len(header):
        raise ValueError(f"{path} has {data.shape[1]} columns, its header {len(header)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinity")

    scale = data[:, 0]
    for index in scale_columns:
        if not np.array_equal(data[:, index], scale):
            raise ValueError(f"{path}: scale in column {index + 1} differs from column 1")
    arrays = [
        data[:, index] + 1j * data[:, index + 1] if is_complex else data[:, index]
        for _, index, is_complex in vectors
    ]
    return (scale, *arrays)


def read_two_port(forward, reverse, columns=("vin", "vout")):
    """Frequency and differential S-matrix [frequency, 2, 2] from two wrdata files.

    The forward run drives port 1 and the reverse run port 2, each as differential_s
    expects, and both hold the port 1 and port 2 voltages under the names in columns.
    """
    frequency, near, far = read_wrdata(forward, columns)
    reverse_frequency, far_back, near_back = read_wrdata(reverse, columns)
    if not np.array_equal(frequency, reverse_frequency):
        raise ValueError(f"{forward} and {reverse} lie on different frequency grids")
    s11, s21 = differential_s(near, 0, far, 0)
    s22, s12 = differential_s(near_back, 0, far_back, 0)
    return frequency, np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def bloch(s11, s12, s21, s22, z0=100.0):
    """Bloch phase (degrees), attenuation (dB) and impedance (ohm) of a cell repeated without end."""
    s11, s12, s21, s22 = (_checked(value, name, complex) for value, name in
                          ((s11, "s11"), (s12, "s12"), (s21, "s21"), (s22, "s22")))

    # abcd from s
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)

    gamma = np.arccosh((a + d) / 2 + 0j)
    impedance = np.sqrt(b / c)
    return np.degrees(np.abs(gamma.imag)), 20 * np.log10(np.e) * np.abs(gamma.real), np.abs(impedance)


def line_state(code):
    """Line state that a code drives: k mod 8 sections on, and the swap crossed for k of 8 or more."""
    return (np.asarray(code) + REFERENCE_STATE) % STATES


def code_of(line):
    """Code that drives a line state."""
    return (np.asarray(line) - REFERENCE_STATE) % STATES


def control_state(levels, rail, rest=0.05):
    """Line state shown by the nine controls (seven thermometer lines, swap, swap_b) at each sample.

    A sample gives -1 while any control is more than rest times the rail from
    a rail, or while the pattern is no code.
    """
    levels = _checked(levels, "levels")
    if levels.ndim != 2 or levels.shape[1] != 9:
        raise ValueError(f"levels must be samples by 9 controls, not {levels.shape}")
    high = levels > rail / 2
    resting = np.all(np.minimum(np.abs(levels), np.abs(levels - rail)) < rest * rail, axis=1)
    count = high[:, :7].sum(axis=1)
    thermometer = np.all(high[:, :7] == (np.arange(7) < count[:, None]), axis=1)
    paired = high[:, 7] != high[:, 8]
    return np.where(resting & thermometer & paired, count + 8 * high[:, 7], -1)


def settled_window(t, held, state, length, settle=0.0, guard=0.0, earliest=0.0):
    """Window of the given length at the end of the longest stretch in which held equals state."""
    t = _checked(t, "t")
    held = np.asarray(held)
    if t.shape != held.shape:
        raise ValueError(f"t and held differ in shape: {t.shape} and {held.shape}")
    edges = np.diff(np.r_[0, (held == state).astype(int), 0])
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    if starts.size == 0:
        raise ValueError(f"state {state} is never held")
    longest = int(np.argmax(t[stops] - t[starts]))
    first = max(t[starts[longest]] + settle, earliest)
    stop = t[stops[longest]] - guard
    if stop - first < length:
        raise ValueError(f"state {state} is settled for {(stop - first) * 1e12:.0f} ps, {length * 1e12:.0f} ps needed")
    return stop - length, stop


def limit_crossing(pin_dbm, stress, limit):
    """Input power (dBm) at which stress first reaches limit, linear in amplitude between levels."""
    pin = _checked(pin_dbm, "pin_dbm")
    stress = _checked(stress, "stress")
    if pin.ndim != 1 or pin.shape != stress.shape:
        raise ValueError(f"pin and stress differ in shape: {pin.shape} and {stress.shape}")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input power does not increase")
    over = np.flatnonzero(stress > limit)
    if over.size == 0:
        raise ValueError(f"stress stays under {limit} up to {pin[-1]:.1f} dBm")
    k = over[0]
    if k == 0:
        raise ValueError(f"stress exceeds {limit} at the lowest level, {pin[0]:.1f} dBm")
    low, high = 10 ** (pin[k - 1] / 20), 10 ** (pin[k] / 20)
    amplitude = low + (limit - stress[k - 1]) / (stress[k] - stress[k - 1]) * (high - low)
    return float(20 * np.log10(amplitude))

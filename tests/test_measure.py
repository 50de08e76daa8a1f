import numpy as np
import pytest

from foyvane.measure import (
    STATES,
    code_of,
    control_state,
    line_state,
    limit_crossing,
    mean_level,
    settled_window,
    bloch,
    differential_s,
    insertion_loss_db,
    iq_distance,
    p1db,
    read_two_port,
    read_wrdata,
    relative_phase,
    rms_phase_error,
    step_errors,
    tone,
    transmission,
    worst_step_error,
)

FREQ = 60e9
PERIOD = 1 / FREQ


def crowded_time(periods, per_period):
    # steps bunch up at the same point of every period, as ngspice does around edges
    u = np.arange(0, periods, 1 / per_period)
    return PERIOD * (u + 0.8 * np.sin(2 * np.pi * u) / (2 * np.pi))


# tone

def test_tone_on_crowded_steps():
    t = crowded_time(40, 50)
    angle = 2 * np.pi * FREQ * t
    v = 0.3 * np.cos(angle + 1.0) + 0.2 * np.cos(3 * angle + 0.3) + 0.1
    assert abs(tone(t, v, FREQ, 2 * PERIOD, 30.5 * PERIOD) - 0.3 * np.exp(1j)) < 1e-3


def test_tone_sine_lags_cosine():
    t = np.sort(np.random.default_rng(7).uniform(0, 10 * PERIOD, 600))
    v = 0.5 * np.sin(2 * np.pi * FREQ * t) - 0.2
    assert tone(t, v, FREQ, t[0], t[-1]) == pytest.approx(-0.5j, abs=1e-9)


def test_tone_trims_to_whole_periods():
    t = np.linspace(0, 4 * PERIOD, 801)
    angle = 2 * np.pi * FREQ * t
    v = np.cos(angle) + 0.5 * np.cos(1.5 * angle)
    assert tone(t, v, FREQ, 0.5 * PERIOD, 3.0 * PERIOD) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize(
    "t, v, start, stop",
    [
        (np.linspace(0, 4 * PERIOD, 401), np.zeros(401), 0, 1.5 * PERIOD),
        (np.linspace(0, 4 * PERIOD, 21), np.zeros(21), 0, 4 * PERIOD),
        (np.linspace(0, 4 * PERIOD, 401), np.zeros(400), 0, 4 * PERIOD),
        (np.linspace(0, 4 * PERIOD, 401), np.r_[np.zeros(200), np.nan, np.zeros(200)], 0, 4 * PERIOD),
        (np.linspace(0, 4 * PERIOD, 401), np.zeros(401), 2 * PERIOD, 5 * PERIOD),
    ],
    ids=["short window", "few samples", "lengths differ", "nan", "past the samples"],
)
def test_tone_rejects(t, v, start, stop):
    with pytest.raises(ValueError):
        tone(t, v, FREQ, start, stop)


# mean level

def test_mean_level_on_crowded_steps():
    t = crowded_time(40, 30)
    v = 0.25 + 0.1 * np.cos(4 * np.pi * FREQ * t)
    assert mean_level(t, v, 3 * PERIOD, 33 * PERIOD) == pytest.approx(0.25, abs=1e-3)


def test_mean_level_of_a_step_inside_the_window():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.6e-9, -0.1, 0.3)
    assert mean_level(t, v, 0.4e-9, 0.8e-9) == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize(
    "t, v, start, stop",
    [
        (np.linspace(0, 1e-9, 11), np.zeros(11), 0.5e-9, 1.5e-9),
        (np.linspace(0, 1e-9, 11), np.zeros(11), 0.6e-9, 0.4e-9),
        (np.linspace(0, 1e-9, 11), np.zeros(10), 0.1e-9, 0.4e-9),
        (np.linspace(0, 1e-9, 11), np.r_[np.zeros(10), np.nan], 0.1e-9, 0.4e-9),
        (np.linspace(0, 1e-9, 11), np.zeros(11), 0.41e-9, 0.49e-9),
    ],
    ids=["past the samples", "reversed", "lengths differ", "nan", "no sample inside"],
)
def test_mean_level_rejects(t, v, start, stop):
    with pytest.raises(ValueError):
        mean_level(t, v, start, stop)


# transmission

def port_waves(s11, s21, periods=12, per_period=40):
    # matched source and load: a1 = emf / 2, the input node holds a1 + b1, the output b2
    t = np.arange(periods * per_period) * PERIOD / per_period
    carrier = np.exp(2j * np.pi * FREQ * t)
    emf = 0.2 * np.cos(2 * np.pi * FREQ * t)
    port = np.real(0.1 * (1 + s11) * carrier)
    output = np.real(0.1 * s21 * carrier)
    return t, emf, port, output


def test_transmission_ignores_a_mismatched_port():
    s21 = 0.35 * np.exp(-1j * np.radians(70.0))
    for s11 in (0.0, 0.3 * np.exp(1j * np.radians(60.0))):
        t, emf, port, output = port_waves(s11, s21)
        assert transmission(t, emf, output, FREQ, 2 * PERIOD, 10 * PERIOD) == pytest.approx(s21, abs=1e-9)

    # the port node's phase moves with s11, by 14 degrees here
    t, emf, port, output = port_waves(0.3 * np.exp(1j * np.radians(60.0)), s21)
    at_port = tone(t, output, FREQ, 2 * PERIOD, 10 * PERIOD) / tone(t, port, FREQ, 2 * PERIOD, 10 * PERIOD)
    assert abs(np.angle(at_port / s21, deg=True)) > 10.0


def test_transmission_swapped_ports():
    s21 = 0.5 * np.exp(-1j * np.radians(30.0))
    t, emf, port, output = port_waves(0.0, s21)
    assert transmission(t, output, emf, FREQ, 2 * PERIOD, 10 * PERIOD) == pytest.approx(4 / s21, abs=1e-9)


@pytest.mark.parametrize("emf", [np.zeros(480), np.r_[np.zeros(479), np.nan]], ids=["no source", "nan"])
def test_transmission_rejects(emf):
    t, _, _, output = port_waves(0.0, 0.5)
    with pytest.raises(ValueError):
        transmission(t, emf, output, FREQ, 2 * PERIOD, 10 * PERIOD)


# state phases

def test_relative_phase_lag_is_positive_across_360():
    shift = 22.5 * np.arange(16)
    shift[1] = 21.0
    shift[15] = 361.0
    phases = np.angle(np.exp(1j * np.radians(40.0 - shift)), deg=True)
    assert relative_phase(phases) == pytest.approx(shift, abs=1e-9)


def test_relative_phase_keeps_a_small_lead():
    shift = 22.5 * np.arange(16)
    shift[1] = -1.5
    phases = np.angle(np.exp(1j * np.radians(-100.0 - shift)), deg=True)
    assert relative_phase(phases) == pytest.approx(shift, abs=1e-9)


@pytest.mark.parametrize("phases", [np.zeros(15), np.r_[np.zeros(15), np.nan]], ids=["15 states", "nan"])
def test_relative_phase_rejects(phases):
    with pytest.raises(ValueError):
        relative_phase(phases)


def test_rms_phase_error_one_bad_state():
    shift = 22.5 * np.arange(16)
    shift[9] += 16.0
    shift[15] -= 360.0
    assert rms_phase_error(shift) == pytest.approx(4.0, abs=1e-12)


def test_rms_phase_error_folds_large_errors():
    shift = 22.5 * np.arange(16)
    shift[3] += 200.0
    assert rms_phase_error(shift) == pytest.approx(40.0, abs=1e-12)


def test_rms_phase_error_six_bits():
    shift = 5.625 * np.arange(64)
    shift[40] -= 8.0
    assert rms_phase_error(shift, step=5.625) == pytest.approx(1.0, abs=1e-12)


def test_rms_phase_error_rejects_nan():
    with pytest.raises(ValueError):
        rms_phase_error(np.r_[np.zeros(15), np.nan])


def shift_from_step_errors(errors, step=22.5):
    return np.concatenate(([0.0], np.cumsum(step + np.asarray(errors[:-1]))))


def test_step_errors_include_closing_step():
    errors = np.zeros(16)
    errors[[0, 7, 15]] = [12.0, 13.0, -25.0]
    shift = shift_from_step_errors(errors)
    assert step_errors(shift) == pytest.approx(errors, abs=1e-9)
    wrapped = np.mod(shift, 360.0)
    assert wrapped[15] < 10.0
    assert step_errors(wrapped) == pytest.approx(errors, abs=1e-9)


def test_worst_step_error_first():
    errors = np.zeros(16)
    errors[[0, 7, 15]] = [6.0, -2.0, -4.0]
    assert worst_step_error(shift_from_step_errors(errors)) == (pytest.approx(6.0), 0)


def test_worst_step_error_last():
    errors = np.zeros(16)
    errors[[0, 7, 15]] = [2.0, 3.0, -5.0]
    assert worst_step_error(shift_from_step_errors(errors)) == (pytest.approx(5.0), 15)


@pytest.mark.parametrize("shift", [[0.0], [0.0, np.nan, 45.0]], ids=["one state", "nan"])
def test_step_errors_reject(shift):
    with pytest.raises(ValueError):
        step_errors(shift)


# detector readings

def readings(steps_deg, radius=0.1):
    angles = np.radians(np.concatenate(([0.0], np.cumsum(steps_deg[:-1]))))
    return 1.2 + radius * np.cos(angles), 0.8 + radius * np.sin(angles)


def test_iq_distance_least_first():
    steps = np.full(16, 335.0 / 14)
    steps[[0, 7]] = [10.0, 15.0]
    distance, pair = iq_distance(*readings(steps))
    assert distance == pytest.approx(0.2 * np.sin(np.radians(5.0)), rel=1e-9)
    assert pair == (0, 1)


def test_iq_distance_least_last():
    steps = np.full(16, 335.0 / 14)
    steps[[3, 15]] = [15.0, 10.0]
    distance, pair = iq_distance(*readings(steps))
    assert distance == pytest.approx(0.2 * np.sin(np.radians(5.0)), rel=1e-9)
    assert pair == (15, 0)


@pytest.mark.parametrize(
    "i, q", [(np.zeros(16), np.zeros(15)), (np.zeros(16), np.r_[np.zeros(15), np.nan])], ids=["lengths differ", "nan"]
)
def test_iq_distance_rejects(i, q):
    with pytest.raises(ValueError):
        iq_distance(i, q)


# s-parameters

def test_insertion_loss_db():
    assert insertion_loss_db(0.5 * np.exp(1j)) == pytest.approx(6.0206, abs=1e-4)
    assert insertion_loss_db([1.0, 0.1j]) == pytest.approx([0.0, 20.0])


def test_differential_s_series_impedance():
    freq = np.array([55e9, 60e9, 65e9])
    z = 2 * (5.0 + 2j * np.pi * freq * 150e-12)
    current = 1.0 / (2 * 50 + z + 2 * 50)
    vin_p = 0.5 - 50 * current
    vout_p = 50 * current
    s11, s21 = differential_s(vin_p, -vin_p, vout_p, -vout_p)
    assert s11 == pytest.approx(z / (z + 200))
    assert s21 == pytest.approx(200 / (z + 200))


def test_differential_s_mismatched_input():
    s11, s21 = differential_s(1 / 3, -1 / 3, -0.2, 0.2)
    assert s11 == pytest.approx(1 / 3)
    assert s21 == pytest.approx(-0.8)


def test_differential_s_rejects_nan():
    with pytest.raises(ValueError):
        differential_s([0.1, np.nan], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])


# compression

def test_p1db_soft_limiter():
    pin = np.arange(-30.0, 10.01, 0.25)
    pout = pin - 9.0 - 10 * np.log10(1 + 10 ** ((pin - 8.0) / 10))
    assert p1db(pin, pout) == pytest.approx(8.0 + 10 * np.log10(10**0.1 - 1), abs=0.01)


def test_p1db_interpolates_between_samples():
    pin = np.arange(-10.0, 6.0)
    gain = np.where(pin > 0, -0.4 * pin, 0.0) - 9.0
    assert p1db(pin, pin + gain) == pytest.approx(2.5, abs=1e-12)


def test_p1db_from_small_signal_not_peak_gain():
    pin = np.arange(-10.0, 8.0)
    gain = -9.0 + np.clip(0.25 * (pin + 5), 0.0, 0.5) - np.clip(0.5 * (pin - 1), 0.0, None)
    assert p1db(pin, pin + gain) == pytest.approx(4.0, abs=1e-12)


@pytest.mark.parametrize(
    "pin, pout",
    [
        (np.arange(-10.0, 6.0), np.arange(-10.0, 6.0) - 9.0),
        (np.arange(5.0, -11.0, -1.0), np.arange(5.0, -11.0, -1.0) - 9.0 - np.linspace(3, 0, 16)),
        (np.arange(-10.0, 6.0), np.arange(-10.0, 5.0)),
        (np.arange(-10.0, 6.0), np.r_[np.arange(-10.0, 5.0), np.nan]),
    ],
    ids=["no compression", "decreasing input", "lengths differ", "nan"],
)
def test_p1db_rejects(pin, pout):
    with pytest.raises(ValueError):
        p1db(pin, pout)


# ngspice wrdata files, as ngspice 45 writes them

TRANSIENT = """\
 time            v(a)-v(b)       i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 3.00000000e-14  1.88439026e-04 -1.88439026e-07 
 6.00000000e-14  3.76821531e-04 -3.76821531e-07 
"""

AC_SINGLE_SCALE = """\
 frequency       v(a)-v(b)       v(a)-v(b)       i(v1)           i(v1)           very_long_vector_name_here very_long_vector_name_here mag(v(b))      
 1.00000000e+09  2.83043200e-01  4.50477243e-01 -2.83043200e-04 -4.50477243e-04  1.43391360e+00 -9.00954487e-01  8.46733016e-01 
 2.00000000e+09  6.12273363e-01  4.87231661e-01 -6.12273363e-04 -4.87231661e-04  7.75453273e-01 -9.74463323e-01  6.22676992e-01 
"""

AC_PAIRS = """\
 frequency       v(a)            v(a)            frequency       v(b)            v(b)           
 1.00000000e+09  1.00000000e+00  0.00000000e+00  1.00000000e+09  7.16956800e-01 -4.50477243e-01 
 2.00000000e+09  1.00000000e+00  0.00000000e+00  2.00000000e+09  3.87726637e-01 -4.87231661e-01 
"""


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_read_wrdata_transient(tmp_path):
    time, difference, current = read_wrdata(write(tmp_path, TRANSIENT), ["v(a)-v(b)", "i(v1)"])
    assert time == pytest.approx([0.0, 3e-14, 6e-14])
    assert difference[2] == pytest.approx(3.76821531e-04)
    assert current.dtype == float and current[1] == pytest.approx(-1.88439026e-07)


def test_read_wrdata_complex_ac(tmp_path):
    columns = ["v(a)-v(b)", "i(v1)", "very_long_vector_name_here", "mag(v(b))"]
    freq, difference, current, long_name, magnitude = read_wrdata(write(tmp_path, AC_SINGLE_SCALE), columns)
    assert freq == pytest.approx([1e9, 2e9])
    assert current[0] == pytest.approx(-2.83043200e-04 - 4.50477243e-04j)
    assert long_name[1] == pytest.approx(7.75453273e-01 - 9.74463323e-01j)
    assert magnitude.dtype == float and magnitude[0] == pytest.approx(8.46733016e-01)


def test_read_wrdata_scale_per_vector(tmp_path):
    freq, a, b = read_wrdata(write(tmp_path, AC_PAIRS), ["v(a)", "v(b)"])
    assert freq == pytest.approx([1e9, 2e9])
    assert a == pytest.approx([1.0, 1.0])
    assert b[1] == pytest.approx(3.87726637e-01 - 4.87231661e-01j)


@pytest.mark.parametrize(
    "text, columns",
    [
        ("", ["v(a)-v(b)", "i(v1)"]),
        (TRANSIENT.splitlines()[0] + "\n", ["v(a)-v(b)", "i(v1)"]),
        (TRANSIENT.replace("1.88439026e-04", "1.8843x026e-04"), ["v(a)-v(b)", "i(v1)"]),
        (TRANSIENT.replace("-1.88439026e-07", ""), ["v(a)-v(b)", "i(v1)"]),
        (TRANSIENT.replace("0.00000000e+00  0.00000000e+00  0.00000000e+00", "0.0 nan 0.0"), ["v(a)-v(b)", "i(v1)"]),
        (TRANSIENT, ["i(v1)", "v(a)-v(b)"]),
        (TRANSIENT, ["v(a)-v(b)"]),
        ("".join(TRANSIENT.splitlines(keepends=True)[1:]), ["v(a)-v(b)", "i(v1)"]),
        (AC_PAIRS.replace(" 2.00000000e+09  3.877", " 2.10000000e+09  3.877"), ["v(a)", "v(b)"]),
    ],
    ids=[
        "empty",
        "header only",
        "not a number",
        "short row",
        "nan",
        "swapped vectors",
        "vector missing",
        "no header",
        "scales differ",
    ],
)
def test_read_wrdata_rejects(tmp_path, text, columns):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), columns)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def line_s(theta_deg, zline, z0=100.0, loss_np=0.0):
    gamma = loss_np + 1j * np.radians(theta_deg)
    a = d = np.cosh(gamma)
    b = zline * np.sinh(gamma)
    c = np.sinh(gamma) / zline
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return s11, s21, s21, s22


def test_bloch_of_a_line():
    phase, attenuation, impedance = bloch(*line_s(80.0, 115.0, loss_np=0.1))
    assert phase == pytest.approx(80.0, abs=1e-9)
    assert attenuation == pytest.approx(0.8686, abs=1e-3)
    assert impedance == pytest.approx(115.0, abs=1e-6)


def test_bloch_of_a_matched_line_keeps_its_impedance():
    phase, attenuation, impedance = bloch(*line_s(45.0, 100.0))
    assert phase == pytest.approx(45.0, abs=1e-9)
    assert attenuation == pytest.approx(0.0, abs=1e-9)
    assert impedance == pytest.approx(100.0, abs=1e-9)


def test_bloch_rejects_nan():
    s11, s12, s21, s22 = line_s(80.0, 115.0)
    with pytest.raises(ValueError):
        bloch(np.nan, s12, s21, s22)


def controls(state, rail=1.2):
    count, swap = state % 8, state >= 8
    lines = [rail if k < count else 0.0 for k in range(7)]
    return lines + [rail if swap else 0.0, 0.0 if swap else rail]


def test_control_state_reads_codes():
    levels = np.array([controls(state) for state in (0, 5, 8, 15)])
    assert list(control_state(levels, 1.2)) == [0, 5, 8, 15]


def test_control_state_rejects_moving_and_broken_patterns():
    moving = controls(3)
    moving[2] = 0.5
    broken = controls(3)
    broken[5] = 1.2
    unpaired = controls(3)
    unpaired[8] = 0.0
    assert list(control_state(np.array([moving, broken, unpaired]), 1.2)) == [-1, -1, -1]


def test_control_state_rejects_wrong_width():
    with pytest.raises(ValueError):
        control_state(np.zeros((4, 8)), 1.2)


def test_settled_window_takes_the_end_of_the_longest_stretch():
    t = np.arange(0, 100) * 1e-12
    held = np.full(100, -1)
    held[10:30] = 4
    held[50:95] = 4
    start, stop = settled_window(t, held, 4, 20e-12, guard=2e-12)
    assert stop == pytest.approx(92e-12)
    assert start == pytest.approx(72e-12)


def test_settled_window_takes_the_longest_stretch_first_too():
    t = np.arange(0, 100) * 1e-12
    held = np.full(100, -1)
    held[5:60] = 4
    held[70:80] = 4
    start, stop = settled_window(t, held, 4, 20e-12)
    assert stop == pytest.approx(59e-12)


def test_settled_window_fails_when_too_short_or_absent():
    t = np.arange(0, 100) * 1e-12
    held = np.full(100, -1)
    held[10:20] = 4
    with pytest.raises(ValueError):
        settled_window(t, held, 4, 20e-12)
    with pytest.raises(ValueError):
        settled_window(t, held, 5, 1e-12)


def test_limit_crossing_interpolates_in_amplitude():
    pin = np.array([-10.0, -4.0, 2.0])
    stress = np.array([1.0, 1.2, 1.8])
    # 1.5 V lies halfway between the last two levels in amplitude
    halfway = 20 * np.log10((10 ** (-4 / 20) + 10 ** (2 / 20)) / 2)
    assert limit_crossing(pin, stress, 1.5) == pytest.approx(halfway)


def test_limit_crossing_takes_the_first_crossing():
    pin = np.array([-10.0, -6.0, -2.0, 2.0])
    stress = np.array([1.0, 1.6, 1.4, 1.7])
    assert limit_crossing(pin, stress, 1.5) < -6.0


def test_limit_crossing_fails_outside_the_sweep():
    pin = np.array([-10.0, -6.0, -2.0])
    with pytest.raises(ValueError):
        limit_crossing(pin, np.array([1.0, 1.1, 1.2]), 1.5)
    with pytest.raises(ValueError):
        limit_crossing(pin, np.array([1.6, 1.7, 1.8]), 1.5)
    with pytest.raises(ValueError):
        limit_crossing(pin[::-1], np.array([1.0, 1.6, 1.8]), 1.5)


def two_port_file(path, frequency, vin, vout):
    rows = "".join(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}\n"
                   for f, a, b in zip(frequency, vin, vout))
    path.write_text(" frequency vin vin vout vout\n" + rows)
    return path


def test_read_two_port_unequal_ports(tmp_path):
    frequency = np.array([59e9, 60e9])
    turn = np.exp(-1j * np.array([0.3, 0.4]))
    forward = two_port_file(tmp_path / "forward", frequency, np.full(2, 0.5 + 0j), 0.4 * turn)
    reverse = two_port_file(tmp_path / "reverse", frequency, 0.3 * turn, np.full(2, 0.6 + 0j))
    grid, s = read_two_port(forward, reverse)
    assert grid == pytest.approx(frequency)
    assert s.shape == (2, 2, 2)
    assert s[:, 0, 0] == pytest.approx([0.0, 0.0])
    assert s[:, 1, 0] == pytest.approx(0.8 * turn)
    assert s[:, 0, 1] == pytest.approx(0.6 * turn)
    assert s[:, 1, 1] == pytest.approx([0.2, 0.2])


def test_read_two_port_rejects_other_grids(tmp_path):
    level = np.full(2, 0.5 + 0j)
    forward = two_port_file(tmp_path / "forward", np.array([59e9, 60e9]), level, level)
    reverse = two_port_file(tmp_path / "reverse", np.array([59e9, 61e9]), level, level)
    with pytest.raises(ValueError, match="frequency grids"):
        read_two_port(forward, reverse)



def test_code_zero_drives_the_middle_of_the_line():
    codes = np.arange(STATES)
    line = line_state(codes)
    assert line[0] == 4 and line[12] == 0 and line[3] == 7 and line[4] == 8
    assert sorted(line) == list(codes)
    assert np.array_equal(code_of(line), codes)
    # codes k and k + 8 differ by the swap alone
    assert np.array_equal(line[:8] % 8, line[8:] % 8)
    assert np.array_equal(line[:8] >= 8, ~(line[8:] >= 8))

import cmath
import math

import numpy as np
import pytest

from angis.measure import (
    GainResult,
    MeasurementError,
    acquisition_time,
    amplitude_error_pct,
    double_injection,
    gain_error_db,
    loop_gain_at,
    measured_gain,
    period_average,
    phase_error_deg,
    phase_margin,
    recovered_amplitude,
    recovered_phase,
    spice_number,
)

GAIN = 100.0
AMPLITUDE = 1e-3


def outputs(amplitude, theta_deg, gain=GAIN):
    """Ideal Vx and Vy of the demodulator for an input of the given amplitude and phase."""
    level = 4 / math.pi * amplitude * gain
    theta = math.radians(theta_deg)
    return level * math.cos(theta), level * math.sin(theta)


# recovery

def test_in_phase_full_scale():
    vx, vy = outputs(AMPLITUDE, 0)
    assert vx == pytest.approx(127.324e-3, abs=1e-6)
    assert recovered_amplitude(vx, vy, GAIN) == pytest.approx(AMPLITUDE, rel=1e-12)
    assert recovered_phase(vx, vy) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("theta", [0, 45, 90, 135, -60, 180])
def test_recovery_at_phases(theta):
    vx, vy = outputs(AMPLITUDE, theta)
    assert recovered_amplitude(vx, vy, GAIN) == pytest.approx(AMPLITUDE, rel=1e-12)
    assert phase_error_deg(vx, vy, theta) == pytest.approx(0, abs=1e-9)
    assert amplitude_error_pct(vx, vy, GAIN, AMPLITUDE) == pytest.approx(0, abs=1e-9)


def test_phase_sign_and_quadrant():
    assert recovered_phase(0.0, 0.1) == pytest.approx(90)
    assert recovered_phase(0.0, -0.1) == pytest.approx(-90)
    assert recovered_phase(-0.1, 0.1) == pytest.approx(135)
    assert recovered_phase(0.1, 0.1 * math.tan(math.radians(30))) == pytest.approx(30)


@pytest.mark.parametrize("scale, expected", [(1.02, 2.0), (0.97, 3.0), (2.0, 100.0), (0.5, 50.0)])
def test_amplitude_error_size(scale, expected):
    vx, vy = outputs(AMPLITUDE * scale, 45)
    assert amplitude_error_pct(vx, vy, GAIN, AMPLITUDE) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "recovered, true, expected",
    [(47, 45, 2), (43, 45, 2), (179, -179, 2), (-179, 179, 2), (-170, 170, 20), (30, 90, 60), (0, 180, 180)],
)
def test_phase_error_wraps(recovered, true, expected):
    vx, vy = outputs(AMPLITUDE, recovered)
    assert phase_error_deg(vx, vy, true) == pytest.approx(expected, abs=1e-9)


def test_swapped_outputs_show_as_phase_error():
    vx, vy = outputs(AMPLITUDE, 30)
    assert phase_error_deg(vy, vx, 30) == pytest.approx(30)
    assert phase_error_deg(vx, -vy, 30) == pytest.approx(60)


@pytest.mark.parametrize(
    "vx, vy, gain",
    [(None, 0.1, GAIN), (0.1, math.nan, GAIN), ("0.1", 0.1, GAIN), (0.1, 0.1, 0.0), (0.1, 0.1, -GAIN), (True, 0.1, GAIN)],
)
def test_recovery_rejects_bad_input(vx, vy, gain):
    with pytest.raises(MeasurementError):
        amplitude_error_pct(vx, vy, gain, AMPLITUDE)


def test_phase_error_rejects_bad_theta():
    with pytest.raises(MeasurementError):
        phase_error_deg(0.1, 0.1, math.inf)


# gain

def test_measured_gain_from_both_phases():
    h_a = 198 * cmath.exp(0.3j)
    h_b = 202 * cmath.exp(-2.1j)
    assert measured_gain(h_a, h_b) == pytest.approx(100.0, rel=1e-12)
    assert measured_gain(h_b, h_a) == pytest.approx(100.0, rel=1e-12)
    assert measured_gain(400, 0) == pytest.approx(100.0)


@pytest.mark.parametrize("h_a, h_b", [(None, 200), (200, complex(math.nan, 0)), ("200", 200), (200, [200])])
def test_measured_gain_rejects_bad_input(h_a, h_b):
    with pytest.raises(MeasurementError):
        measured_gain(h_a, h_b)


def gain_row(setting, channel, common_mode_end, ratio):
    return GainResult(setting, channel, common_mode_end, 100 * ratio, 100.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_error_picks_the_worst(reverse):
    rows = [
        gain_row(40, "I", "low", 1.0),
        gain_row(40, "Q", "high", 0.98),
        gain_row(20, "I", "high", 1.02),
        gain_row(20, "Q", "low", 1.001),
    ]
    worst_db, worst = gain_error_db(rows[::-1] if reverse else rows)

    assert worst_db == pytest.approx(-20 * math.log10(0.98), rel=1e-12)
    assert (worst.setting, worst.channel, worst.common_mode_end) == (40, "Q", "high")


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_error_above_nominal(reverse):
    rows = [gain_row(10, "I", "low", 1.012), gain_row(30, "Q", "low", 1 / 1.01)]
    worst_db, worst = gain_error_db(rows[::-1] if reverse else rows)

    assert worst_db == pytest.approx(20 * math.log10(1.012), rel=1e-12)
    assert worst.setting == 10


def test_gain_error_takes_plain_tuples():
    worst_db, worst = gain_error_db([(40, "I", "low", 101.0, 100.0)])
    assert worst_db == pytest.approx(20 * math.log10(1.01))
    assert worst.measured == 101.0


@pytest.mark.parametrize(
    "rows",
    [
        [],
        [(40, "I", "low", 101.0)],
        [(40, "I", "low", 0.0, 100.0)],
        [(40, "I", "low", -101.0, 100.0)],
        [(40, "I", "low", math.nan, 100.0)],
        [(40, "I", "low", 101.0, None)],
        [gain_row(40, "I", "low", 1.0), None],
    ],
)
def test_gain_error_rejects_bad_rows(rows):
    with pytest.raises(MeasurementError):
        gain_error_db(rows)


# period average

F0 = 1e6


def test_average_of_a_sine_over_whole_periods():
    time = np.linspace(0, 10.7e-6, 10701)
    value = 0.1 + 0.05 * np.sin(2 * np.pi * F0 * time + 0.3)
    assert period_average(time, value, F0, 2e-6) == pytest.approx(0.1, abs=1e-9)


def test_average_of_a_ramp_uses_whole_periods_only():
    time = np.linspace(0, 5.5e-6, 12)
    average = period_average(time, time, F0, 1.3e-6)
    assert average == pytest.approx(1.3e-6 + 2e-6, rel=1e-12)


def test_average_of_a_square_wave_with_uneven_samples():
    edges = np.arange(0, 6e-6, 0.5e-6)
    time = np.sort(np.concatenate((edges, edges + 1e-12, np.linspace(0, 6e-6, 37)[1:-1] + 3e-9)))
    value = np.where(np.floor(time * 2 * F0 + 1e-6) % 2 == 1, 1.0, 0.0)
    # duty 50 %, then a window starting a quarter period in
    assert period_average(time, value, F0, 1e-6) == pytest.approx(0.5, abs=1e-5)
    assert period_average(time, value, F0, 1.25e-6) == pytest.approx(0.5, abs=1e-5)


def test_average_accepts_a_last_point_just_short():
    time = np.linspace(0, 5e-6 * (1 - 1e-12), 501)
    value = 1.0 + time * 1e5
    assert period_average(time, value, F0, 0.0) == pytest.approx(1.25, rel=1e-9)


@pytest.mark.parametrize(
    "time, value, start",
    [
        (np.linspace(0, 0.9e-6, 10), np.zeros(10), 0.0),
        (np.linspace(0, 3e-6, 10), np.zeros(10), -1e-6),
        (np.linspace(0, 3e-6, 10), np.zeros(9), 0.0),
        (np.linspace(3e-6, 0, 10), np.zeros(10), 0.0),
        (np.linspace(0, 3e-6, 10), np.full(10, math.nan), 0.0),
        (None, np.zeros(10), 0.0),
        (np.linspace(0, 3e-6, 10), ["x"] * 10, 0.0),
        (np.linspace(0, 3e-6, 10), np.zeros(10), None),
        ([0.0], [0.0], 0.0),
    ],
)
def test_average_rejects_bad_records(time, value, start):
    with pytest.raises(MeasurementError):
        period_average(time, value, F0, start)


# loops

def frequencies(points=601):
    return np.logspace(1, 9, points)


def test_integrator_crosses_at_its_unity_gain_frequency():
    f = frequencies(61)
    crossover, margin = phase_margin(f, 10e6 / (1j * f))
    assert crossover == pytest.approx(10e6, rel=1e-9)
    assert margin == pytest.approx(90, abs=1e-9)


def test_two_pole_loop():
    gain, pole_1, pole_2 = 1000.0, 1e3, 1e6
    f = frequencies(2001)
    loop_gain = gain / ((1 + 1j * f / pole_1) * (1 + 1j * f / pole_2))

    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (pole_1 * pole_2) ** 2, 1 / pole_1**2 + 1 / pole_2**2, 1 - gain**2
    expected_f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_margin = 180 - math.degrees(math.atan(expected_f / pole_1) + math.atan(expected_f / pole_2))

    crossover, margin = phase_margin(f, loop_gain)
    assert crossover == pytest.approx(expected_f, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert 40 < margin < 60


def test_phase_past_minus_180_gives_a_negative_margin():
    f = frequencies(2001)
    loop_gain = 100 / (1 + 1j * f / 1e6) ** 3
    x = math.sqrt(100 ** (2 / 3) - 1)

    crossover, margin = phase_margin(f, loop_gain)
    assert crossover == pytest.approx(1e6 * x, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)
    assert margin < 0


@pytest.mark.parametrize("phases, expected", [((-100, -150), 30), ((-150, -100), 30)])
def test_the_worst_of_two_crossings(phases, expected):
    f = np.array([1e3, 1e4, 1e5, 1e6])
    magnitude = np.array([4, 0.25, 4, 0.25])
    phase = np.radians([phases[0], phases[0], phases[1], phases[1]])
    crossover, margin = phase_margin(f, magnitude * np.exp(1j * phase))

    assert margin == pytest.approx(expected)
    assert crossover == pytest.approx(math.sqrt(1e5 * 1e6) if phases[1] == -150 else math.sqrt(1e3 * 1e4))


@pytest.mark.parametrize(
    "magnitude",
    [np.linspace(5, 2, 50), np.linspace(0.9, 0.1, 50), np.linspace(0.5, 2, 50)],
)
def test_no_crossing_fails(magnitude):
    with pytest.raises(MeasurementError, match="never falls through 1"):
        phase_margin(np.logspace(3, 8, 50), magnitude * np.exp(-1j * 0.5))


def test_loop_gain_at_a_frequency():
    f = frequencies(61)
    loop_gain = 10e6 / (1j * f)
    assert loop_gain_at(f, loop_gain, 1e6) == pytest.approx(10, rel=1e-9)
    assert loop_gain_at(f, loop_gain, 3.3e6) == pytest.approx(10 / 3.3, rel=1e-9)


@pytest.mark.parametrize("at", [1.0, 2e9, 0.0, math.nan, None])
def test_loop_gain_outside_the_sweep_fails(at):
    f = frequencies(61)
    with pytest.raises(MeasurementError):
        loop_gain_at(f, 10e6 / (1j * f), at)


@pytest.mark.parametrize(
    "f, loop_gain",
    [
        (np.logspace(3, 8, 10), None),
        (np.logspace(3, 8, 10), np.full(10, complex(math.nan, 0))),
        (np.logspace(3, 8, 10), np.ones(9)),
        (np.logspace(8, 3, 10), np.linspace(2, 0.5, 10)),
        (np.linspace(0, 1e6, 10), np.linspace(2, 0.5, 10)),
        (np.logspace(3, 8, 10), ["1"] * 10),
        (np.logspace(3, 8, 10), np.concatenate((np.linspace(2, 0.5, 9), [0]))),
    ],
)
def test_loop_rejects_bad_responses(f, loop_gain):
    with pytest.raises(MeasurementError):
        phase_margin(f, loop_gain)


# acquisition

def disturbed(tau, step=10e-3, ripple=1e-3, switched=5e-6, stop=40e-6, f0=1e6):
    """A settling, rippling output with and without an exponential disturbance at `switched`."""
    time = np.linspace(0, stop, 40001)
    reference = ripple * np.sin(2 * np.pi * 2 * f0 * time) + 0.1 * (1 - np.exp(-time / 20e-6))
    value = reference - np.where(time >= switched, step * np.exp(-(time - switched) / tau), 0.0)
    return time, value, time, reference


@pytest.mark.parametrize("ratio", [0.05, 1.0, 20.0, 0.3 + 2j])
def test_double_injection_recovers_the_loop_gain(ratio):
    # a two-pole loop broken where the sides' impedance ratio Z_y / Z_x is ratio
    frequency = np.logspace(3, 9, 61)
    loop = 300 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 5e7))
    voltage = loop + (loop + 1) * ratio
    current = loop + (loop + 1) / ratio
    assert np.allclose(double_injection(voltage, current), loop, rtol=1e-9)


def test_double_injection_differs_from_either_ratio_alone():
    # at a ratio of 1 each single injection reads 2T + 1, twice the loop gain
    loop = np.array([10.0 + 0j, 1.0 - 1j])
    voltage = current = 2 * loop + 1
    assert np.allclose(double_injection(voltage, current), loop)
    assert not np.allclose(voltage, loop)


@pytest.mark.parametrize("voltage, current", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, np.nan], [1.0, 2.0]),
    ([-1.0], [-1.0]),
])
def test_double_injection_rejects_bad_ratios(voltage, current):
    with pytest.raises(MeasurementError):
        double_injection(voltage, current)


def test_acquisition_of_an_exponential():
    elapsed, shift = acquisition_time(*disturbed(1e-6), 5e-6, 1e-4, 1e6)
    # a one-period running mean of exp(-t / tau) is sinh(T / 2 tau) / (T / 2 tau) times larger
    assert elapsed == pytest.approx(1e-6 * math.log(100 * math.sinh(0.5) / 0.5), abs=5e-9)
    assert shift == pytest.approx(0.0, abs=1e-12)


def test_acquisition_doubles_with_the_time_constant():
    short, _ = acquisition_time(*disturbed(1e-6), 5e-6, 1e-4, 1e6)
    long, _ = acquisition_time(*disturbed(2e-6), 5e-6, 1e-4, 1e6)
    assert long == pytest.approx(2 * short, rel=1e-2)


def test_ripple_and_drift_common_to_both_runs_are_not_an_excursion():
    assert acquisition_time(*disturbed(1e-6, step=0.0, ripple=5e-3), 5e-6, 1e-4, 1e6) == (0.0, 0.0)


def test_a_larger_ripple_in_the_loaded_run_is_averaged_out():
    time, value, reference_time, reference = disturbed(1e-6)
    value = value + np.where(time >= 5e-6, 2e-3 * np.sin(2 * np.pi * 2e6 * time), 0.0)
    elapsed, _ = acquisition_time(time, value, reference_time, reference, 5e-6, 1e-4, 1e6)
    assert elapsed == pytest.approx(1e-6 * math.log(100), abs=0.6e-6)


@pytest.mark.parametrize("lasting", [4e-4, -4e-4])
def test_a_lasting_shift_is_reported_and_settled_against(lasting):
    time, value, reference_time, reference = disturbed(1e-6)
    value = value + np.where(time >= 5e-6, lasting, 0.0)
    elapsed, shift = acquisition_time(time, value, reference_time, reference, 5e-6, 1e-4, 1e6)
    assert shift == pytest.approx(lasting, rel=1e-6)
    assert elapsed == pytest.approx(1e-6 * math.log(100 * math.sinh(0.5) / 0.5), abs=5e-9)


def test_acquisition_with_the_switch_outside_the_records_fails():
    with pytest.raises(MeasurementError):
        acquisition_time(*disturbed(1e-6), 41e-6, 1e-4, 1e6)


def test_acquisition_that_never_settles_fails():
    with pytest.raises(MeasurementError):
        acquisition_time(*disturbed(100e-6), 5e-6, 1e-4, 1e6)


@pytest.mark.parametrize("time, value", [([0, 1e-6], [0.1]), ([0, 2e-6, 1e-6], [0, 0, 0]), ("abc", [1, 2, 3])])
def test_acquisition_rejects_bad_records(time, value):
    with pytest.raises(MeasurementError):
        acquisition_time(time, value, [0, 1e-5], [0, 0], 0.5e-6, 1e-4, 1e6)


# numbers

@pytest.mark.parametrize("text, expected", [("1m", 1e-3), ("2.5u", 2.5e-6), ("1meg", 1e6), ("1M", 1e-3),
                                            ("-3e-3", -3e-3), ("10", 10.0), (" .5n", 0.5e-9)])
def test_spice_numbers(text, expected):
    assert spice_number(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "m", "1x", "1 m", "nan", "1e999", None])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(MeasurementError):
        spice_number(text)


def test_a_phase_that_leads_at_crossover_reads_as_a_negative_margin():
    frequency = np.logspace(3, 9, 601)
    phase = np.radians(260 * (np.log10(frequency) - 3) / 6)
    loop_gain = 1e6 / frequency * np.exp(1j * phase)
    crossover, margin = phase_margin(frequency, loop_gain)
    assert crossover == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(-50, abs=0.5)

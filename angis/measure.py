"""Figures read from simulation results.

    amplitude = (pi / 4) * sqrt(Vx^2 + Vy^2) / G
    phase     = atan2(Vy, Vx)
    gain      = (|H_A| + |H_B|) / 4
    margin    = 180 deg + angle T(fc),   |T(fc)| = 1
"""

import math
import numbers
import re
from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    """Input from which a figure cannot be read."""


# recovery

def recovered_amplitude(vx, vy, gain):
    return math.pi / 4 * math.hypot(_real(vx, "Vx"), _real(vy, "Vy")) / _positive(gain, "gain")


def recovered_phase(vx, vy):
    """Phase in degrees."""
    return math.degrees(math.atan2(_real(vy, "Vy"), _real(vx, "Vx")))


def amplitude_error_pct(vx, vy, gain, amplitude):
    """Size of the amplitude error in percent of the true amplitude."""
    true = _positive(amplitude, "amplitude")
    return abs(recovered_amplitude(vx, vy, gain) - true) / true * 100


def phase_error_deg(vx, vy, theta):
    """Size of the phase error in degrees, taken after wrapping into -180..180."""
    error = recovered_phase(vx, vy) - _real(theta, "theta")
    return abs((error + 180) % 360 - 180)


# gain

class GainResult(NamedTuple):
    setting: object
    channel: str
    common_mode_end: str
    measured: float
    nominal: float


def measured_gain(h_a, h_b):
    """Gain from the two .ac transfers, rectifier held in one phase and then the other."""
    return (abs(_complex(h_a, "H_A")) + abs(_complex(h_b, "H_B"))) / 4


def gain_error_db(results):
    """Largest |20 log10(measured / nominal)| over the results, and the result that gives it."""
    worst_db, worst = -1.0, None
    for row in results:
        try:
            row = GainResult(*row)
        except TypeError:
            raise MeasurementError(
                f"gain result {row!r} is not (setting, channel, common_mode_end, measured, nominal)"
            ) from None
        ratio = _positive(row.measured, "measured gain") / _positive(row.nominal, "nominal gain")
        error_db = abs(20 * math.log10(ratio))
        if error_db > worst_db:
            worst_db, worst = error_db, row

    if worst is None:
        raise MeasurementError("no gain results")
    return worst_db, worst


# averages

def period_average(time, value, f0, start):
    """Mean of a waveform over the whole periods of f0 that fit between start and the last sample."""
    time = _samples(time, "time")
    value = _samples(value, "value")
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError(f"{len(time)} times against {len(value)} values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    f0 = _positive(f0, "f0")
    start = _real(start, "start")

    # allow for rounding in the simulator's last time point
    periods = math.floor((time[-1] - start) * f0 + 1e-6)
    if start < time[0] or periods < 1:
        raise MeasurementError(
            f"no whole period of {f0:g} Hz from {start:g} s in a record of {time[0]:g} to {time[-1]:g} s"
        )
    stop = start + periods / f0

    # trapezoids over the samples, with the window ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    area = np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def period_means(time, value, f0, start, count):
    """The mean of each of count whole periods of f0 from start, in order."""
    time = _samples(time, "time")
    value = _samples(value, "value")
    f0 = _positive(f0, "f0")
    start = _real(start, "start")
    stop = start + count / f0
    if len(time) != len(value) or start < time[0] or stop > time[-1] * (1 + 1e-9) or count < 1:
        raise MeasurementError(f"{count} periods of {f0:g} Hz from {start:g} s do not fit the record")
    means = []
    for index in range(count):
        low, high = start + index / f0, start + (index + 1) / f0
        inside = (time > low) & (time < high)
        points = np.concatenate(([low], time[inside], [high]))
        levels = np.interp(points, time, value)
        means.append(float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 * f0))
    return means


# acquisition

def acquisition_time(time, value, reference_time, reference, switched, band, f0):
    """Time after `switched` until value stays within band of where it ends, and that end's shift.

    A reference run without the load carries the same slow settling, so only the load's
    disturbance is left in the difference of the two. The load also changes the ripple, so the
    difference is averaged over one period of f0 at each point before it is held against the band.
    A load that stays connected may move the output for good, so the difference is held against
    its own mean over the last tenth of the record, which must itself lie within the band.
    """
    time, value = _record(time, value)
    reference_time, reference = _record(reference_time, reference)
    band = _positive(band, "band")
    period = 1 / _positive(f0, "f0")
    switched = _real(switched, "switched")
    if not time[0] <= switched < time[-1] - 2 * period or reference_time[0] > switched or reference_time[-1] < time[-1]:
        raise MeasurementError(f"the switch at {switched:g} s is not inside both records")

    # one-period running mean on an even grid that starts at the switch
    step = period / 200
    grid = np.arange(switched, time[-1] + step / 2, step)
    moved = np.interp(grid, time, value) - np.interp(grid, reference_time, reference)
    window = 200
    running = np.convolve(moved, np.ones(window) / window, mode="valid")
    centres = grid[window // 2: window // 2 + len(running)]

    tail = centres >= time[-1] - 0.1 * (time[-1] - switched)
    shift = float(np.mean(running[tail]))
    if np.max(np.abs(running[tail] - shift)) > band:
        raise MeasurementError("the output had not settled before the record ended")
    outside = np.flatnonzero(np.abs(running - shift) > band)
    if not len(outside):
        return 0.0, shift
    return float(centres[outside[-1] + 1] - switched), shift


def _record(time, value):
    time = _samples(time, "time")
    value = _samples(value, "value")
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError(f"{len(time)} times against {len(value)} values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    return time, value


# numbers

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as ngspice writes it: 1m, 2.5u, 1meg, 3e-3."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\s*", str(text), re.I)
    if not found:
        raise MeasurementError(f"{text!r} is not a number")
    value = float(found[1]) * SPICE_SCALE.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasurementError(f"{text!r} is not finite")
    return value


# loops

def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin in degrees where |T| falls through 1.

    Where |T| falls through 1 more than once, the crossing with the least margin is returned.
    """
    frequency, loop_gain = _response(frequency, loop_gain)
    log_f = np.log(frequency)
    log_magnitude = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    falls = np.flatnonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))
    if falls.size == 0:
        raise MeasurementError(
            f"|T| never falls through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz"
            f" (|T| from {np.abs(loop_gain).min():.3g} to {np.abs(loop_gain).max():.3g})"
        )

    # interpolate in log f: log|T| for the crossing, then the phase there
    crossings = []
    for k in falls:
        share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        crossover = math.exp(log_f[k] + share * (log_f[k + 1] - log_f[k]))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        # A phase that leads zero at crossover is the same point as one lagging by 360 degrees
        # more; no stable feedback loop here leads, so it is read as the lagging one.
        if margin > 180:
            margin -= 360
        crossings.append((float(margin), crossover))
    margin, crossover = min(crossings)
    return crossover, margin


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios at one break point.

    voltage_ratio is Tv = -v_y / v_x with a series voltage source, and current_ratio is Ti = i_y / i_x
    with a shunt current source, where i_x and i_y flow from the break into the forward (x) and
    returning (y) sides. Both are arrays over the same frequencies. Neither side of the break needs
    to be ideal: T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape or voltage_ratio.ndim != 1 or voltage_ratio.size == 0:
        raise MeasurementError(f"the injection ratios have shapes {voltage_ratio.shape} and {current_ratio.shape}")
    if not (np.all(np.isfinite(voltage_ratio)) and np.all(np.isfinite(current_ratio))):
        raise MeasurementError("an injection ratio is not finite")
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero, so the injections do not determine the loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_gain_at(frequency, loop_gain, at):
    """|T| at one frequency inside the sweep, interpolated in log-log."""
    frequency, loop_gain = _response(frequency, loop_gain)
    at = _positive(at, "frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(
            f"{at:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    log_magnitude = np.interp(math.log(at), np.log(frequency), np.log(np.abs(loop_gain)))
    return float(np.exp(log_magnitude))


# input checks

def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasurementError(f"{name} must be a finite real number, got {value!r}")
    return float(value)


def _positive(value, name):
    value = _real(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, got {value!r}")
    return value


def _complex(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex) or not np.isfinite(value):
        raise MeasurementError(f"{name} must be a finite complex number, got {value!r}")
    return complex(value)


def _samples(values, name, kinds="iuf"):
    array = np.asarray(values)
    if array.dtype.kind not in kinds or array.ndim != 1 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} must be a flat list of finite numbers, got {values!r:.80}")
    return array.astype(complex if "c" in kinds else float)


def _response(frequency, loop_gain):
    frequency = _samples(frequency, "frequency")
    loop_gain = _samples(loop_gain, "loop gain", "iufc")
    if len(frequency) != len(loop_gain) or len(frequency) < 2:
        raise MeasurementError(f"{len(frequency)} frequencies against {len(loop_gain)} loop gains")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(loop_gain == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    return frequency, loop_gain

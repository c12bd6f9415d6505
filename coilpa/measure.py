"""Spectrum, power, efficiency, steady-state and peak measurements of the amplifier's transients."""

import math

import numpy as np

from coilpa.wave import BadInput, uniform

POINTS_PER_PERIOD = 256
SLACK = 1e-3


class NotSteady(ValueError):
    """A run whose last windows disagree by more than the steady-state tolerance."""


def window(time, period, periods, end=None):
    """Start and end of the last periods whole periods before end, allowing a start a hair before the data."""
    if period <= 0 or periods < 1:
        raise BadInput(f"period {period:g} s and {periods} periods do not make a window")
    if end is None:
        end = time[-1]
    start = end - periods * period
    if start < time[0] - SLACK * period:
        raise BadInput(f"the run holds {(time[-1] - time[0]) / period:.2f} periods, {periods} are needed")
    return max(start, time[0]), end


def harmonics(time, values, period, periods, end=None, count=5):
    """Complex peak amplitudes of harmonics 0..count over whole periods ending at end (default: the run's end).

    The window holds an integer number of periods, so harmonic k falls exactly on bin k * periods.
    """
    start, end = window(time, period, periods, end)
    points = POINTS_PER_PERIOD * periods
    if count * 2 >= POINTS_PER_PERIOD:
        raise BadInput(f"{count} harmonics need more than {POINTS_PER_PERIOD} points a period")
    _, samples = uniform(time, values, start, end, points)
    spectrum = np.fft.rfft(samples) / points
    amplitudes = 2 * spectrum[[k * periods for k in range(count + 1)]]
    amplitudes[0] /= 2
    return amplitudes


def power_dbm(amplitude, resistance):
    """Power of a sine of peak amplitude (V) into resistance (ohm), in dBm."""
    if resistance <= 0:
        raise BadInput(f"load of {resistance:g} ohm")
    power = abs(amplitude) ** 2 / (2 * resistance)
    if power <= 0:
        raise BadInput("no output: the power is zero")
    return 10 * math.log10(power / 1e-3)


def dbc(amplitude, carrier):
    """Level of amplitude against carrier, in dB."""
    if abs(carrier) == 0 or abs(amplitude) == 0:
        raise BadInput("a zero amplitude has no level in dB")
    return 20 * math.log10(abs(amplitude) / abs(carrier))


def mean(time, values, start, stop):
    """Time average of a waveform sampled at uneven steps, by the trapezoid rule over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BadInput(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of vdd volts whose source current is current (ngspice's sign: into +)."""
    return -vdd * mean(time, current, start, stop)


def efficiency(output_power, supply):
    """Output power over total supply power, in percent."""
    if supply <= 0:
        raise BadInput(f"supply power of {supply:g} W")
    return 100 * output_power / supply


def steady_state(time, output, current, period, window=4, current_tolerance=0.01, output_tolerance_db=0.05):
    """Compares the last two windows of window periods: mean supply current and output at the carrier.

    Returns (current change as a fraction, output change in dB). Raises NotSteady beyond either tolerance.
    """
    end = time[-1]
    middle = end - window * period
    start = middle - window * period
    if start < time[0] - SLACK * period:
        raise BadInput(f"the run holds {(end - time[0]) / period:.2f} periods, {2 * window} are needed")
    start = max(start, time[0])
    current_early = mean(time, current, start, middle)
    current_late = mean(time, current, middle, end)
    if current_late == 0:
        raise BadInput("no supply current")
    output_early = harmonics(time, output, period, window, end=middle, count=1)[1]
    output_late = harmonics(time, output, period, window, end=end, count=1)[1]
    current_change = abs(current_early - current_late) / abs(current_late)
    output_change = abs(dbc(output_late, output_early))
    if current_change > current_tolerance:
        raise NotSteady(f"supply current moved {100 * current_change:.2f}% between the last two "
                        f"{window}-period windows (tolerance {100 * current_tolerance:g}%)")
    if output_change > output_tolerance_db:
        raise NotSteady(f"output moved {output_change:.3f} dB between the last two {window}-period windows "
                        f"(tolerance {output_tolerance_db:g} dB)")
    return current_change, output_change


def _sorted_points(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise BadInput("a peak needs at least three points of x and y of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BadInput("a value is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise BadInput("x values repeat")
    return x, y


def parabola_peak(x, y):
    """Abscissa of the vertex of the parabola through the highest point of y(x) and its two neighbours.

    For a single peak these are the three highest points. A peak at either end of the range fails.
    """
    x, y = _sorted_points(x, y)
    top = int(np.argmax(y))
    if top == 0 or top == len(x) - 1:
        raise BadInput(f"the highest point is at the end of the range (x = {x[top]:g})")
    three = [top - 1, top, top + 1]
    a, b, _ = np.polyfit(x[three], y[three], 2)
    if a >= 0:
        raise BadInput("the three highest points do not bend down")
    return float(-b / (2 * a))


def peak_or_end(x, y):
    """Peak of y(x) as (abscissa, False), or (end, True) when the highest point is the first or the last.

    The end stands in for a peak that lies beyond the range, so any distance taken from it is a bound.
    """
    x, y = _sorted_points(x, y)
    top = int(np.argmax(y))
    if top == 0 or top == len(x) - 1:
        return float(x[top]), True
    return parabola_peak(x, y), False

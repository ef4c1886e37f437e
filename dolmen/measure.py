import numpy as np


class MeasurementError(ValueError):
    pass


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError("empty or non-finite samples")


def resample(time, values, start, stop, points):
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    _finite(time, values)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, window, points=8192):
    """Peak amplitude of the component at frequency, which must fit the window a whole number of times."""
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"{frequency:g} Hz is not a bin of a {window:g} s window")
    if points <= 2 * round(cycles):
        raise MeasurementError("too few points for this tone")
    grid, samples = resample(time, values, start, start + window, points)
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * abs(np.mean(samples * phase))


def db20(ratio):
    ratio = float(ratio)
    if not ratio > 0 or not np.isfinite(ratio):
        raise MeasurementError(f"ratio {ratio} has no decibel value")
    return 20 * np.log10(ratio)


def hrr3_db(wanted_out, third_out, wanted_in, third_in, tia_wanted, tia_third):
    """HRR3 at one IF: the third-harmonic product is scaled by the TIA's own gain ratio."""
    third_referred = third_out * abs(tia_wanted) / abs(tia_third)
    return db20((wanted_out / wanted_in) / (third_referred / third_in))


def conversion_gain_db(output_amplitude, input_amplitude):
    return db20(output_amplitude / input_amplitude)


def average_power_mw(time, current, voltage, start, stop, points=4096):
    """Mean power drawn from a supply; current is positive out of the supply's + terminal."""
    _, samples = resample(time, current, start, stop, points)
    return 1e3 * voltage * float(np.mean(samples))


def code_from_bits(bits, vdd):
    """Bank code from the six code nodes, least significant first; an undecided level is an error."""
    if len(bits) != 6:
        raise MeasurementError("a code has six bits")
    code = 0
    for weight, level in enumerate(bits):
        if level > 0.8 * vdd:
            code |= 1 << weight
        elif level > 0.2 * vdd:
            raise MeasurementError(f"bit {weight} sits at {level:.3f} V, neither 0 nor 1")
    return code


def first_rise(time, wave, level):
    """Time of the first sample above level; a wave that never rises is an error."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    _finite(time, wave)
    if len(time) != len(wave):
        raise MeasurementError("time and wave differ in length")
    above = np.flatnonzero(wave > level)
    if len(above) == 0:
        raise MeasurementError(f"the wave never rises above {level:g}")
    return float(time[above[0]])


def least(values):
    """Index of the least value; a tie takes the lower index."""
    values = np.asarray(values, float)
    _finite(values)
    return int(np.argmin(values))


def worst(figures, sense):
    """The worst of several figures: the largest for sense 'max', the smallest for 'min'."""
    if not figures:
        raise MeasurementError("no figures to compare")
    values = np.asarray(figures, float)
    _finite(values)
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise MeasurementError(f"unknown sense {sense}")

"""Figures of the filter's benches: pole pair, passband gain, THD and settling."""

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def _clean(*columns):
    arrays = [np.asarray(column, dtype=complex if np.iscomplexobj(column) else float) for column in columns]
    length = len(arrays[0])
    if length == 0:
        raise MeasureError("no data")
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("columns of unequal length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("data hold nan or inf")
    return arrays


# Pole pair from AC data

def fit_pole_pair(freq, response, f_low=None, f_high=None, iterations=20):
    """Fit K / ((1 + s/wp)(s^2/w0^2 + s/(Q w0) + 1)) to a complex response.

    The real pole wp stands for the ADC load on the output, which lies outside the filter's loop,
    so f0 and Q are those of the complex pair alone. Returns (f0, q, fp, dc) in Hz and the response's unit.
    """
    freq, response = _clean(freq, response)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    keep = np.ones(len(freq), bool)
    if f_low is not None:
        keep &= freq >= f_low
    if f_high is not None:
        keep &= freq <= f_high
    if keep.sum() < 8:
        raise MeasureError(f"only {keep.sum()} points in the fit window")
    scale = 2 * np.pi * np.sqrt(freq[keep][0] * freq[keep][-1])
    s = 2j * np.pi * freq[keep] / scale
    h = response[keep]

    # Sanathanan-Koerner: solve b0 - h (a1 s + a2 s^2 + a3 s^3) = h, reweighted by the last denominator
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = np.column_stack([np.ones_like(s), -h * s, -h * s**2, -h * s**3]) * weight[:, None]
        target = h * weight
        matrix = np.vstack([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        b0, a1, a2, a3 = solution
        denominator = 1 + a1 * s + a2 * s**2 + a3 * s**3
        weight = 1 / np.abs(denominator)

    if a3 == 0:
        raise MeasureError("the fit found no third pole")
    poles = np.roots([a3, a2, a1, 1]) * scale
    pair = poles[np.abs(poles.imag) > 1e-9 * np.abs(poles)]
    real = poles[np.abs(poles.imag) <= 1e-9 * np.abs(poles)]
    if len(pair) != 2 or len(real) != 1:
        raise MeasureError("the response has no complex pole pair with one real pole")
    if np.any(pair.real >= 0) or real[0].real >= 0:
        raise MeasureError("the fitted poles are not all stable")
    w0 = abs(pair[0])
    q = w0 / (-2 * pair[0].real)
    return w0 / (2 * np.pi), q, -real[0].real / (2 * np.pi), b0


def filter_pole_pair(freq, response, f0_guess):
    """fit_pole_pair on a window from 0.1·f0 to 3·f0, fitted twice so that the window follows the pair."""
    f0 = f0_guess
    for _ in range(2):
        f0, q, fp, dc = fit_pole_pair(freq, response, 0.1 * f0, 3 * f0)
    return f0, q, fp, dc


def passband_gain(freq, response, f0):
    """Real part of the response at its lowest frequency, which must lie at f0/20 or below."""
    freq, response = _clean(freq, response)
    if f0 <= 0 or freq[0] > f0 / 20:
        raise MeasureError(f"the lowest frequency {freq[0]:g} Hz is not in the passband of a {f0:g} Hz filter")
    return float(np.real(response[0]))


# Harmonic distortion from a transient

def periodic_spectrum(time, signal, frequency, periods, samples_per_period=256):
    """Magnitude spectrum of the last whole `periods`, in bins of frequency/periods, on a uniform grid."""
    span = periods / frequency
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError(f"the record is shorter than {periods} periods")
    count = int(periods * samples_per_period)
    grid = start + np.arange(count) * span / count
    return np.abs(np.fft.rfft(np.interp(grid, time, signal))) / count


def thd_db(time, signal, frequency, periods, harmonics=9, samples_per_period=256):
    """THD of the last whole `periods` of a transient, from an FFT on a uniform grid."""
    time, signal = _clean(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if periods < 1 or int(periods) != periods:
        raise MeasureError("the window must be a whole number of periods")
    if harmonics + 1 >= samples_per_period // 2:
        raise MeasureError("too few samples per period for the harmonics asked for")
    spectrum = periodic_spectrum(time, signal, frequency, periods, samples_per_period)
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no signal at the fundamental")
    distortion = spectrum[[periods * k for k in range(2, harmonics + 2)]]
    return 10 * np.log10(np.sum(distortion**2) / fundamental**2)


# Settling after a step

def settling_time(time, signal, start, band=0.01):
    """Time from `start` to the last exit from the band of +-band around the final value."""
    time, signal = _clean(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the step at {start:g} s lies outside the record")
    final = signal[-1]
    width = band * abs(final)
    if width == 0:
        raise MeasureError("the final value is zero, so the band has no width")
    outside = np.flatnonzero((np.abs(signal - final) > width) & (time >= start))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # Interpolate the crossing back into the band between the last sample outside and the next
    before, after = abs(signal[last] - final), abs(signal[last + 1] - final)
    share = (before - width) / (before - after) if before != after else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def rising_edge(time, signal, threshold, after=None):
    """Time of the first rising crossing of `threshold` at or after `after`."""
    time, signal = _clean(time, signal)
    begin = time[0] if after is None else after
    above = signal >= threshold
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        if time[index + 1] < begin:
            continue
        share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        return float(time[index] + share * (time[index + 1] - time[index]))
    raise MeasureError(f"no rising edge through {threshold:g} after {begin:g} s")


def falling_edge(time, signal, threshold, after=None):
    """Time of the first falling crossing of `threshold` at or after `after`."""
    return rising_edge(time, -np.asarray(signal, dtype=float), -threshold, after)


def worst(values, largest=True):
    """The largest (or smallest) of several cases' figures; every case must have one."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no cases")
    if not all(np.isfinite(values)):
        raise MeasureError("a case has no figure")
    return max(values) if largest else min(values)


# Block transfers and noise spectra for the model

def fit_transfer(freq, response, f_low, f_high, iterations=10):
    """Fit dc/(1 + s/2πp) to a complex transfer near unity, or dc·(1 + s/2πz) where the data lead.

    Returns (dc, zeros, poles) with frequencies in Hz, as rumba.model.Transfer takes them.
    """
    freq, response = _clean(freq, response)
    keep = (freq >= f_low) & (freq <= f_high)
    if keep.sum() < 4:
        raise MeasureError(f"only {keep.sum()} points in the fit window")
    scale = 2 * np.pi * np.sqrt(freq[keep][0] * freq[keep][-1])
    s = 2j * np.pi * freq[keep] / scale
    h = response[keep]

    def solve(columns, target, weight):
        matrix = np.column_stack(columns) * weight[:, None]
        vector = target * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([vector.real, vector.imag]), rcond=None)
        return solution

    # Pole: dc - a·h·s = h, reweighted by the last denominator
    weight = np.ones(len(s))
    for _ in range(iterations):
        dc, a = solve([np.ones_like(s), -h * s], h, weight)
        weight = 1 / np.abs(1 + a * s)
    if dc == 0:
        raise MeasureError("the transfer fits to zero")
    if a > 0:
        return float(dc), [], [float(scale / a / (2 * np.pi))]

    # A lead: dc + b·s = h, a zero in the left half-plane
    dc, b = solve([np.ones_like(s), s], h, np.ones(len(s)))
    if b <= 0 or dc == 0:
        raise MeasureError("the transfer fits neither a pole nor a zero in the left half-plane")
    return float(dc), [float(scale * dc / b / (2 * np.pi))], []


def fit_noise(freq, density):
    """Fit white·sqrt(1 + corner/f) to a noise density. Returns (white, corner) in the density's unit and Hz."""
    freq, density = _clean(freq, density)
    if np.any(freq <= 0) or np.any(density <= 0):
        raise MeasureError("frequencies and densities must be positive")
    if len(freq) < 3:
        raise MeasureError("too few points for a noise fit")
    power = density**2

    # power = white² + white²·corner/f, each point weighted by its own power
    columns = np.column_stack([1 / power, 1 / (freq * power)])
    (white_power, flicker), *_ = np.linalg.lstsq(columns, np.ones(len(freq)), rcond=None)
    if flicker < 0:
        white_power = np.sum(1 / power) / np.sum(1 / power**2)
        flicker = 0.0
    if white_power <= 0:
        raise MeasureError("the noise has no white floor to fit")
    return float(np.sqrt(white_power)), float(flicker / white_power)

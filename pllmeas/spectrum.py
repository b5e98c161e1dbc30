"""Phase-noise density, band power and spur levels from the loop model's records."""

import numpy as np

from .waves import MeasureError


def detrended(samples):
    """The samples less their best straight line; a frequency offset is no noise."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise MeasureError("at least four samples are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("samples must be finite")
    index = np.arange(values.size)
    return values - np.polyval(np.polyfit(index, values, 1), index)


def density(samples, rate, segment):
    """One-sided power density (units squared per Hz) by Welch's method.

    Hann segments of `segment` samples overlap by half, after the whole record is detrended.
    """
    values = detrended(samples)
    if rate <= 0:
        raise MeasureError("sample rate must be positive")
    if segment < 8 or segment > values.size:
        raise MeasureError(f"segment of {segment} does not fit {values.size} samples")
    window = np.hanning(segment)
    starts = range(0, values.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        part = values[start:start + segment]
        part = (part - part.mean()) * window
        power += np.abs(np.fft.rfft(part)) ** 2
    power /= len(starts) * rate * np.sum(window ** 2)
    power[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate), power


def band_power(freqs, power, low, high):
    """Power between low and high, each bin weighted by the part of its width inside the band."""
    freqs = np.asarray(freqs, dtype=float)
    power = np.asarray(power, dtype=float)
    if freqs.size < 2 or freqs.size != power.size:
        raise MeasureError("frequencies and densities must match and hold two bins or more")
    if not 0 <= low < high:
        raise MeasureError("band limits must satisfy 0 <= low < high")
    step = freqs[1] - freqs[0]
    if high > freqs[-1] + step / 2:
        raise MeasureError(f"band reaches {high:.3g} Hz, past the last bin")
    lower = np.maximum(freqs - step / 2, low)
    upper = np.minimum(freqs + step / 2, high)
    return float(np.sum(power * np.clip(upper - lower, 0, None)))


def inband_variance(time_error, rate, low, high, segment):
    """Variance of a time error (s^2) between low and high."""
    return band_power(*density(time_error, rate, segment), low, high)


def cancellation_db(variance_off, variances_on):
    """Worst reduction in dB of the variance with cancellation on against off."""
    on = np.asarray(variances_on, dtype=float)
    if on.size == 0 or not np.all(on > 0) or not variance_off > 0:
        raise MeasureError("variances must be positive and at least one run with cancellation on is needed")
    return float(np.min(10 * np.log10(variance_off / on)))


def tone_amplitude(samples, rate, frequency):
    """Peak amplitude of a tone at `frequency` by a Hann-weighted projection."""
    values = detrended(samples)
    if not 0 < frequency < rate / 2:
        raise MeasureError(f"{frequency:.4g} Hz is not between 0 and half the sample rate")
    window = np.hanning(values.size)
    index = np.arange(values.size)
    projection = np.sum(window * values * np.exp(-2j * np.pi * frequency / rate * index))
    return float(2 * np.abs(projection) / np.sum(window))


def fractional_spur_dbc(time_error, rate, carrier, offset, highest):
    """Largest sideband, in dBc, at the harmonics of `offset` up to `highest`.

    The time error of the oscillator (s) becomes phase at the carrier, and a phase tone of
    peak a radians gives sidebands of a/2 each.
    """
    if offset <= 0 or highest < offset:
        raise MeasureError("the offset must be positive and below the highest frequency")
    phase = 2 * np.pi * carrier * np.asarray(time_error, dtype=float)
    duration = phase.size / rate
    if duration * offset < 4:
        raise MeasureError(f"a record of {duration * 1e6:.1f} us holds fewer than four periods of the offset")
    harmonics = np.arange(1, int(highest / offset) + 1) * offset
    levels = [tone_amplitude(phase, rate, frequency) / 2 for frequency in harmonics]
    return float(20 * np.log10(max(levels)))


def reference_spur_dbc(sums, reference, duration):
    """Largest reference sideband, in dBc, from Fourier sums of the frequency deviation.

    sums[k-1] is the integral over `duration` of the deviation (Hz) times exp(-j 2 pi k fref t),
    in cycles, over whole reference periods. Its deviation peak is 2 |sum| / duration, the
    modulation index is that over k fref, and each sideband is half the index.
    """
    values = np.asarray(sums, dtype=complex)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite reference sums")
    if duration <= 0 or reference <= 0:
        raise MeasureError("duration and reference must be positive")
    periods = duration * reference
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"the sums span {periods:.4f} reference periods, not a whole number")
    harmonic = np.arange(1, values.size + 1)
    index = 2 * np.abs(values) / duration / (harmonic * reference)
    return float(20 * np.log10(np.max(index) / 2))

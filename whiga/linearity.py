"""Endpoint fit, INL and SNDR of converter codes."""

import numpy as np

from whiga import MeasurementError


def endpoint_fit(inputs, codes):
    """Line through the pairs at the lowest and the highest input.

    Returns (slope, intercept, errors), errors being code minus line in LSB
    for every pair, so that the two end pairs read zero.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise MeasurementError(f"endpoint fit needs at least 3 pairs, got {inputs.size}")
    low, high = int(np.argmin(inputs)), int(np.argmax(inputs))
    if inputs[high] == inputs[low]:
        raise MeasurementError("endpoint fit: every input is the same")
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    intercept = codes[low] - slope * inputs[low]
    return slope, intercept, codes - (slope * inputs + intercept)


def largest_code_error(inputs, codes):
    """Largest absolute deviation in LSB from the endpoint line.

    The codes must rise with the input, because a falling line means a
    swapped input polarity and would fit just as well.
    """
    slope, _, errors = endpoint_fit(inputs, codes)
    if slope <= 0:
        raise MeasurementError(f"codes fall as the input rises (slope {slope:.4g} per volt)")
    return float(np.max(np.abs(errors)))


def ramp_linearity(codes, bits=10, min_hits=4):
    """DNL and INL in LSB of every inner code from a linear ramp's histogram.

    The ramp must overdrive both ends: the lowest and the highest code hit
    are clipped bins and are left out. A code's DNL is its count over the
    mean count of the inner codes, less one, so a missing code reads -1.
    INL is taken at each inner code's lower transition, with the endpoint
    line through the first and last transition removed.

    Returns (inner codes, DNL, INL), one value of each a code.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or np.any(codes < 0) or np.any(codes >= 2 ** bits):
        raise MeasurementError("INL: codes missing or out of range")
    if np.any(codes != np.round(codes)):
        raise MeasurementError("INL: codes must be whole numbers")
    counts = np.bincount(codes.astype(int), minlength=2 ** bits).astype(float)
    hit = np.nonzero(counts)[0]
    first, last = hit[0], hit[-1]
    inner = counts[first + 1:last]
    if inner.size < 2 or inner.mean() < min_hits:
        raise MeasurementError(f"INL: ramp too coarse, fewer than {min_hits} hits a code")
    dnl = inner / inner.mean() - 1.0
    transitions = np.concatenate(([0.0], np.cumsum(dnl)))
    line = np.linspace(transitions[0], transitions[-1], transitions.size)
    inl = (transitions - line)[:-1]
    return np.arange(first + 1, last), dnl, inl


def inl_lsb(codes, bits=10, min_hits=4):
    """Largest endpoint INL in LSB of a linear ramp (ramp_linearity)."""
    _, _, inl = ramp_linearity(codes, bits, min_hits)
    return float(np.max(np.abs(inl)))


def dnl_lsb(codes, bits=10, min_hits=4):
    """Largest DNL magnitude in LSB of a linear ramp (ramp_linearity)."""
    _, dnl, _ = ramp_linearity(codes, bits, min_hits)
    return float(np.max(np.abs(dnl)))


def sndr_db(samples):
    """SNDR of a coherently sampled sine, no window.

    DC is removed; the fundamental is the largest bin and everything else up
    to Nyquist counts as noise and distortion.
    """
    return sine_figures(samples)["sndr_db"]


def sine_figures(samples, bits=10):
    """SNDR, SFDR and ENOB of a coherently sampled sine, no window.

    DC is removed; the fundamental is the largest bin, and every other bin up
    to Nyquist counts as noise and distortion. SFDR is the fundamental over
    the largest other bin. ENOB is (SNDR - 1.76) / 6.02 at the record's own
    amplitude, without a correction to full scale. The spectrum is in dBFS,
    0 dBFS being a sine of 2^(bits-1) codes amplitude.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16:
        raise MeasurementError("SNDR: fewer than 16 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("SNDR: samples not finite")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:] *= 2.0
    if samples.size % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0
    fundamental = int(np.argmax(power))
    if fundamental == 0 or power[fundamental] == 0:
        raise MeasurementError("SNDR: no signal")
    others = power.copy()
    others[fundamental] = 0.0
    rest = others.sum()
    spur = others.max()
    sndr = float("inf") if rest <= 0 else float(10.0 * np.log10(power[fundamental] / rest))
    sfdr = float("inf") if spur <= 0 else float(10.0 * np.log10(power[fundamental] / spur))
    # a full-scale sine of amplitude A puts A^2 N^2 / 2 in its bin
    full_scale = (2.0 ** (bits - 1)) ** 2 * samples.size ** 2 / 2.0
    with np.errstate(divide="ignore"):
        spectrum = 10.0 * np.log10(power / full_scale)
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "enob_bits": (sndr - 1.76) / 6.02,
        "fundamental_bin": fundamental,
        "signal_dbfs": float(spectrum[fundamental]),
        "spectrum_dbfs": spectrum,
    }


def ideal_codes(inputs, bits=10, full_scale=1.2):
    """Codes of an ideal rounding quantiser with the converter's range (1 to 1023)."""
    lsb = full_scale / 2 ** bits
    middle = 2 ** (bits - 1)
    codes = np.floor(np.asarray(inputs, dtype=float) / lsb + middle + 0.5)
    return np.clip(codes, 1, 2 ** bits - 1).astype(int)

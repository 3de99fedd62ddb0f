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


def inl_lsb(codes, bits=10):
    """Endpoint INL in LSB from the code histogram of a linear ramp.

    The ramp must overdrive both ends: the lowest and the highest code hit
    are clipped bins and are left out. INL is taken at the code transitions
    and a line through the first and last transition is removed.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or np.any(codes < 0) or np.any(codes >= 2 ** bits):
        raise MeasurementError("INL: codes missing or out of range")
    counts = np.bincount(codes.astype(int), minlength=2 ** bits).astype(float)
    hit = np.nonzero(counts)[0]
    first, last = hit[0], hit[-1]
    inner = counts[first + 1:last]
    if inner.size < 2 or inner.mean() < 4:
        raise MeasurementError("INL: ramp too coarse, fewer than 4 hits a code")
    dnl = inner / inner.mean() - 1.0
    transitions = np.concatenate(([0.0], np.cumsum(dnl)))
    line = np.linspace(transitions[0], transitions[-1], transitions.size)
    return float(np.max(np.abs(transitions - line)))


def sndr_db(samples):
    """SNDR of a coherently sampled sine, no window.

    DC is removed; the fundamental is the largest bin and everything else up
    to Nyquist counts as noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16:
        raise MeasurementError("SNDR: fewer than 16 samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:] *= 2.0
    if samples.size % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0
    fundamental = int(np.argmax(power))
    if fundamental == 0 or power[fundamental] == 0:
        raise MeasurementError("SNDR: no signal")
    rest = power.sum() - power[fundamental]
    if rest <= 0:
        return float("inf")
    return float(10.0 * np.log10(power[fundamental] / rest))


def ideal_codes(inputs, bits=10, full_scale=1.2):
    """Codes of an ideal rounding quantiser with the converter's range (1 to 1023)."""
    lsb = full_scale / 2 ** bits
    middle = 2 ** (bits - 1)
    codes = np.floor(np.asarray(inputs, dtype=float) / lsb + middle + 0.5)
    return np.clip(codes, 1, 2 ** bits - 1).astype(int)

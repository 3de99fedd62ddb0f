import math

import numpy as np
import pytest

from whiga import MeasurementError
from whiga.linearity import endpoint_fit, ideal_codes, inl_lsb, largest_code_error, sndr_db

import synthetic

LSB = synthetic.LSB_V


def line_pairs(deviations):
    inputs = np.linspace(-0.57, 0.57, 16)
    codes = 512 + inputs / LSB + np.asarray(deviations, dtype=float)
    return inputs, codes


def test_endpoint_line_through_first_and_last():
    inputs, codes = line_pairs(np.zeros(16))
    slope, intercept, errors = endpoint_fit(inputs, codes)
    assert slope == pytest.approx(1 / LSB)
    assert intercept == pytest.approx(512)
    assert np.max(np.abs(errors)) == pytest.approx(0, abs=1e-9)


def test_one_code_off_reads_its_size():
    deviations = np.zeros(16)
    deviations[6] = 1.5
    assert largest_code_error(*line_pairs(deviations)) == pytest.approx(1.5)


def test_negative_deviation_counts_as_much():
    deviations = np.zeros(16)
    deviations[9] = -2.5
    assert largest_code_error(*line_pairs(deviations)) == pytest.approx(2.5)


@pytest.mark.parametrize("first, second", [(1.0, -3.0), (-3.0, 1.0), (3.0, -1.0), (-1.0, 3.0)])
def test_worst_of_two_in_either_order(first, second):
    deviations = np.zeros(16)
    deviations[4], deviations[11] = first, second
    assert largest_code_error(*line_pairs(deviations)) == pytest.approx(3.0)


def test_endpoints_set_the_line():
    # an error on an end pair tilts the line, and the others then read it
    deviations = np.zeros(16)
    deviations[15] = 3.0
    inputs, codes = line_pairs(deviations)
    assert largest_code_error(inputs, codes) == pytest.approx(3.0 * 14 / 15)


def test_unsorted_inputs_use_the_extremes():
    deviations = np.zeros(16)
    deviations[7] = 2.0
    inputs, codes = line_pairs(deviations)
    order = np.random.default_rng(3).permutation(16)
    assert largest_code_error(inputs[order], codes[order]) == pytest.approx(2.0)


def test_falling_codes_mean_swapped_polarity():
    inputs, codes = line_pairs(np.zeros(16))
    with pytest.raises(MeasurementError, match="fall"):
        largest_code_error(-inputs, codes)


def test_too_few_pairs_fail():
    with pytest.raises(MeasurementError):
        endpoint_fit([0.1, 0.2], [600, 700])


def ramp_codes(transitions, per_code=64):
    """Codes of a fine ramp through an ideal quantizer with given transitions in LSB."""
    levels = np.arange(-2 * per_code, (1024 + 2) * per_code) / per_code + 0.5 / per_code
    return np.clip(np.searchsorted(transitions, levels), 0, 1023)


def test_inl_of_an_ideal_quantizer_is_zero():
    transitions = np.arange(1, 1024, dtype=float)
    assert inl_lsb(ramp_codes(transitions)) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_shifted_transition():
    transitions = np.arange(1, 1024, dtype=float)
    transitions[400] += 0.5
    assert inl_lsb(ramp_codes(transitions)) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("shift", [0.75, -0.75])
def test_inl_sign_of_the_shift_does_not_matter(shift):
    transitions = np.arange(1, 1024, dtype=float)
    transitions[300] += shift
    assert inl_lsb(ramp_codes(transitions)) == pytest.approx(0.75, abs=0.01)


def test_inl_of_a_bow():
    # quadratic bow of 2 LSB at mid-scale, taken from the end points
    ideal = np.arange(1, 1024, dtype=float)
    bow = 2.0 * (1 - ((ideal - 512) / 511) ** 2)
    assert inl_lsb(ramp_codes(ideal + bow)) == pytest.approx(2.0, abs=0.02)


def test_inl_refuses_a_coarse_ramp():
    with pytest.raises(MeasurementError, match="coarse"):
        inl_lsb(np.arange(1024))


def test_sndr_known_noise():
    # 0.5 V amplitude, 1 mV rms noise: 10 log10(0.125 / 1e-6) = 50.97 dB
    samples = synthetic.sine_with_noise(4096, 127, 0.5, 1e-3)
    assert sndr_db(samples) == pytest.approx(10 * math.log10(0.125 / 1e-6), abs=1e-6)


def test_sndr_half_the_noise_gains_six_db():
    loud = sndr_db(synthetic.sine_with_noise(4096, 127, 0.5, 2e-3))
    quiet = sndr_db(synthetic.sine_with_noise(4096, 127, 0.5, 1e-3))
    assert quiet - loud == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_sndr_ignores_dc():
    samples = synthetic.sine_with_noise(4096, 127, 0.5, 1e-3)
    assert sndr_db(samples + 0.9) == pytest.approx(sndr_db(samples), abs=1e-9)


def test_sndr_of_an_ideal_10_bit_quantizer():
    n = np.arange(8192)
    sine = 0.6 * np.sin(2 * math.pi * 1001 * n / 8192) * (1 - 1e-6)
    codes = np.round(sine / LSB)
    assert sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_sndr_without_signal_fails():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(64))


@pytest.mark.parametrize("first, second", [(0.3, -0.8), (-0.8, 0.3), (0.8, -0.3), (-0.3, 0.8)])
def test_inl_worst_of_two_in_either_order(first, second):
    transitions = np.arange(1, 1024, dtype=float)
    transitions[200] += first
    transitions[600] += second
    assert inl_lsb(ramp_codes(transitions)) == pytest.approx(0.8, abs=0.01)


def test_ideal_codes_round_to_the_nearest_code():
    lsb = 1.2 / 1024
    inputs = [0.0, 0.49 * lsb, 0.51 * lsb, -486.4 * lsb, -486.6 * lsb, 0.7, -0.7]
    assert ideal_codes(inputs).tolist() == [512, 512, 513, 26, 25, 1023, 1]

"""Untrimmed offset and gain error of the converter from the convert bench's DC codes."""

import os
import sys

import numpy as np

import whiga.post
from whiga import MeasurementError
from whiga.convert import COLUMNS, CONVERSIONS, conversions
from whiga.linearity import endpoint_fit, ideal_codes
from whiga.wrdata import read_wrdata

BITS = 10
FULL_SCALE_V = 1.2


def offset_and_gain(inputs, codes, bits=BITS, full_scale=FULL_SCALE_V):
    """Offset and gain error of the endpoint line against the ideal transfer.

    The ideal transfer gives code 2**(bits-1) at zero input and one code per
    LSB of full_scale / 2**bits. offset_lsb is the endpoint line's code at
    zero input less mid-scale. gain_error_lsb is the line's rise over full
    scale less 2**bits codes, and gain_error_pct the same in % of full scale.
    Codes above the ideal ones give a positive offset, and a transfer steeper
    than the ideal one a positive gain error.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasurementError("offset and gain: an input or code is not finite")
    slope, intercept, _ = endpoint_fit(inputs, codes)
    if slope <= 0:
        raise MeasurementError(f"codes fall as the input rises (slope {slope:.4g} per volt)")

    ideal_slope = 2 ** bits / full_scale
    return {
        "offset_lsb": float(intercept - 2 ** (bits - 1)),
        "gain_error_lsb": float((slope - ideal_slope) * full_scale),
        "gain_error_pct": float((slope / ideal_slope - 1.0) * 100.0),
    }


def analyse(path):
    """Offset, gain error and the count of codes unlike an ideal quantiser's,
    from the 16 steady conversions of one convert run."""
    _, inputs, codes = conversions(read_wrdata(path, COLUMNS))
    if len(codes) != CONVERSIONS:
        raise MeasurementError(f"{path}: {len(codes)} conversions, expected {CONVERSIONS}")

    # the wake conversion and its repeat are left out
    steady = slice(1, CONVERSIONS - 1)
    figures = offset_and_gain(inputs[steady], codes[steady])
    figures["codes_off_ideal"] = int(np.count_nonzero(codes[steady] != ideal_codes(inputs[steady])))
    return figures


def main(argv=None):
    return whiga.post.run("whiga.transfer", lambda folder: (analyse(os.path.join(folder, "convert.txt")), []), argv)

if __name__ == "__main__":
    sys.exit(main())

"""Codes, wake error and power from the convert bench (convert.txt)."""

import argparse
import os
import sys

import numpy as np

from whiga import MeasurementError
from whiga.edges import pulses, value_at
from whiga.linearity import largest_code_error
from whiga.wrdata import read_wrdata

CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
SOURCES = ["vdda", "vrefp", "vrefn", "vcm"]
# energy_SOURCE is the running integral of the power delivered by that bench
# source, taken by the bench before it resamples the run onto a fixed grid
ENERGY = [f"energy_{source}" for source in SOURCES]
COLUMNS = ["vind", "s1_phi1e", "valid"] + CODE_BITS + ENERGY + ["vdda"]
CONVERSIONS = 18
# the wake conversion, three steady ones for the fit, the wake input again
FEWEST_CONVERSIONS = 5


# stage 1 tracks the input across slots 9 and 0 in one phi1 of two or three
# slots, and samples residues in single slots, so only a phi1e pulse longer
# than this marks an input sample
INPUT_TRACK_S = 600e-9


def conversions(data):
    """Return (valid_times, inputs, codes), one entry per rising edge of valid.

    A bit is high above half of vdda at the row where valid rises. The input
    is vind where s1_phi1e last fell, before that edge, at the end of a pulse
    longer than INPUT_TRACK_S; the shorter pulses sample residues.
    """
    time = data["time"]
    half = data["vdda"] / 2.0
    valid_high = data["valid"] > half
    rows = np.nonzero(valid_high[1:] & ~valid_high[:-1])[0] + 1
    starts, ends = pulses(time, data["s1_phi1e"] - half, 0.0)
    sample_times = ends[ends - starts > INPUT_TRACK_S]

    valid_times, inputs, codes = [], [], []
    for row in rows:
        earlier = sample_times[sample_times < time[row]]
        if earlier.size == 0:
            raise MeasurementError(f"valid at {time[row]:.4g} s with no input sample before it")
        code = 0
        for name in CODE_BITS:
            code = 2 * code + int(data[name][row] > half[row])
        valid_times.append(time[row])
        inputs.append(value_at(time, data["vind"], earlier[-1]))
        codes.append(code)
    return np.array(valid_times), np.array(inputs), np.array(codes)


def power_mw(data, start, stop, column):
    """Average power from start to stop, in mW, from one energy column."""
    time = data["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start:.4g} to {stop:.4g} s is outside the run")
    energy = np.interp([start, stop], time, data[column])
    return float((energy[1] - energy[0]) / (stop - start) * 1e3)


def source_powers_mw(data, start, stop):
    """Average power delivered by each source, and their total.

    A reference that sinks current delivers negative power, but the buffer
    that holds it must still absorb that power, so the total adds magnitudes.
    """
    shares = {source: power_mw(data, start, stop, f"energy_{source}") for source in SOURCES}
    return shares, sum(abs(value) for value in shares.values())


def analyse(path, count=CONVERSIONS):
    if count < FEWEST_CONVERSIONS:
        raise MeasurementError(f"{count} conversions asked for, at least {FEWEST_CONVERSIONS} needed")
    data = read_wrdata(path, COLUMNS)
    times, inputs, codes = conversions(data)
    if len(codes) != count:
        raise MeasurementError(f"{path}: {len(codes)} conversions, expected {count}")

    # the wake conversion, the steady ones, the wake input again
    steady = slice(1, count - 1)
    shares, total = source_powers_mw(data, times[0], times[count - 2])
    figures = {
        "code_error_lsb": largest_code_error(inputs[steady], codes[steady]),
        "wake_error_lsb": float(abs(int(codes[0]) - int(codes[-1]))),
        "power_mw": total,
    }
    figures.update({f"power_{source}_mw": value for source, value in shares.items()})
    return figures, times, inputs, codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="whiga.convert")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not args.folder:
        print("whiga.convert: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, times, inputs, codes = analyse(os.path.join(args.folder, "convert.txt"), args.conversions)
    except MeasurementError as error:
        print(f"whiga.convert: {error}", file=sys.stderr)
        return 1
    for number, (when, vind, code) in enumerate(zip(times, inputs, codes), start=1):
        print(f"conversion {number:2d} at {when * 1e6:8.3f} us: vind {vind:+.5f} V, code {code}",
              file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Ramp and sine records of the real-number model, and their figures.

    python3 -m whiga.model PARAMS FOLDER [--plots DIR] [--binary PATH]
"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from whiga import MeasurementError
from whiga.linearity import ramp_linearity, sine_figures

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "tb_whiga_model"
BITS = 10
RECORDS = ("ramp", "sine")
RAMP_HITS = 16
SINE_SAMPLES = 4096
TIMEOUT_S = 600
POLL_S = 0.05


def read_record(path, expected):
    """Index, sampling time, input and code of each conversion in a record.

    Every line must hold the four fields in order, the indices must run from
    0 and the sampling instants must be evenly spaced, because the figures
    assume a uniform record.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record missing")
    times, inputs, codes = [], [], []
    with path.open() as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            try:
                if len(fields) != 4:
                    raise ValueError
                index, moment, vin, code = int(fields[0]), float(fields[1]), float(fields[2]), int(fields[3])
            except ValueError:
                raise MeasurementError(f"{path} line {number}: expected 'index time vin code'") from None
            if index != number - 1:
                raise MeasurementError(f"{path} line {number}: index {index}, expected {number - 1}")
            if not 0 <= code < 2 ** BITS or not np.isfinite(moment) or not np.isfinite(vin):
                raise MeasurementError(f"{path} line {number}: value out of range")
            times.append(moment)
            inputs.append(vin)
            codes.append(code)
    if len(codes) != expected:
        raise MeasurementError(f"{path}: {len(codes)} conversions, expected {expected}")
    times = np.array(times)
    steps = np.diff(times)
    if steps.size and (steps.min() <= 0 or steps.max() - steps.min() > 1e-12):
        raise MeasurementError(f"{path}: sampling instants are not evenly spaced")
    return times, np.array(inputs), np.array(codes)


def run_records(binary, params, folder):
    """Runs the harness on both records side by side.

    Returns, for each record, the path of its output, its conversion count,
    its Teff in dB and its run time in seconds.
    """
    binary = Path(binary).resolve()
    if not binary.is_file():
        raise MeasurementError(f"{binary}: model binary missing (make build)")
    params = Path(params).resolve()
    if not params.is_file():
        raise MeasurementError(f"{params}: parameter file missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    runs = {}
    for record in RECORDS:
        out = (folder / f"{record}.txt").resolve()
        out.unlink(missing_ok=True)
        log = (folder / f"{record}.log").open("w")
        command = [str(binary), f"+params={params}", f"+record={record}", f"+out={out}"]
        runs[record] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder),
                        log, out, time.monotonic())

    # every run ends before any is judged, so that none is left behind
    ends = {}
    for _ in range(int(TIMEOUT_S / POLL_S)):
        for record, (process, _, _, started) in runs.items():
            if record not in ends and process.poll() is not None:
                ends[record] = (process.returncode, time.monotonic() - started)
        if len(ends) == len(runs):
            break
        time.sleep(POLL_S)
    for record, (process, log, _, _) in runs.items():
        if record not in ends:
            process.kill()
            process.wait()
            ends[record] = (None, TIMEOUT_S)
        log.close()

    results = {}
    for record in RECORDS:
        status, elapsed = ends[record]
        text = (folder / f"{record}.log").read_text()
        if status is None:
            raise MeasurementError(f"{record}: no end after {TIMEOUT_S} s")
        if status != 0:
            raise MeasurementError(f"{record}: model exited with {status}\n{text}")
        figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
        try:
            count = int(figures["conversions"])
            teff = float(figures["teff_db"])
        except (KeyError, ValueError):
            raise MeasurementError(f"{record}: conversions or teff_db not printed\n{text}") from None
        results[record] = (runs[record][2], count, teff, elapsed)
    return results


def analyse(results):
    ramp_out, ramp_count, ramp_teff, _ = results["ramp"]
    sine_out, sine_count, sine_teff, _ = results["sine"]
    if ramp_teff != sine_teff:
        raise MeasurementError(f"Teff differs between the records: {ramp_teff} and {sine_teff} dB")
    if sine_count != SINE_SAMPLES:
        raise MeasurementError(f"sine record of {sine_count} conversions, expected {SINE_SAMPLES}")

    _, _, ramp_codes = read_record(ramp_out, ramp_count)
    low, high = ramp_codes.min(), ramp_codes.max()
    if low != 1 or high != 2 ** BITS - 1:
        raise MeasurementError(f"ramp reaches codes {low} to {high}, not both ends")
    codes, dnl, inl = ramp_linearity(ramp_codes, BITS, min_hits=RAMP_HITS)

    times, _, sine_codes = read_record(sine_out, sine_count)
    sine = sine_figures(sine_codes, BITS)
    sine["rate_hz"] = 1.0 / (times[1] - times[0])
    return {"codes": codes, "dnl": dnl, "inl": inl, "sine": sine, "teff_db": ramp_teff}


def _save(fig, path):
    """PNG as a 64-colour palette image, which keeps a committed plot small."""
    import io

    from PIL import Image
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=150)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot(figures, folder, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 5.0))
    top.plot(figures["codes"], figures["dnl"], lw=0.7, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    bottom.plot(figures["codes"], figures["inl"], lw=0.7, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 2 ** BITS)
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    top.set_title(f"{title}\nDNL and endpoint INL from a ramp's histogram, end codes excluded",
                  fontsize=10)
    fig.tight_layout()
    _save(fig, folder / "model_inl_dnl.png")
    plt.close(fig)

    sine = figures["sine"]
    spectrum = sine["spectrum_dbfs"]
    frequency = np.arange(spectrum.size) * sine["rate_hz"] / (2 * (spectrum.size - 1)) / 1e3
    fig, axis = plt.subplots(figsize=(7.5, 4.0))
    axis.plot(frequency[1:], spectrum[1:], lw=0.6, color="tab:blue")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_xlim(0, frequency[-1])
    axis.set_ylim(-140, 5)
    axis.grid(True, lw=0.3)
    axis.set_title(f"{title}\nsine of {2 * (spectrum.size - 1)} samples at "
                   f"{sine['rate_hz'] / 1e3:.0f} kS/s, no window", fontsize=10)
    axis.text(0.02, 0.95,
              f"input {frequency[sine['fundamental_bin']]:.2f} kHz, {sine['signal_dbfs']:.2f} dBFS\n"
              f"SNDR {sine['sndr_db']:.2f} dB\n"
              f"SFDR {sine['sfdr_db']:.2f} dB\nENOB {sine['enob_bits']:.2f} bits",
              transform=axis.transAxes, va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    fig.tight_layout()
    _save(fig, folder / "model_spectrum.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whiga.model",
                                     description="runs the model on a ramp and a sine and prints its figures")
    parser.add_argument("params", help="parameter file, one 'name value' a line")
    parser.add_argument("folder", help="run folder for the records and logs")
    parser.add_argument("--plots", help="folder for model_inl_dnl.png and model_spectrum.png")
    parser.add_argument("--binary", default=str(BINARY), help="harness built by make build")
    parser.add_argument("--title", help="first line of the plots' titles")
    arguments = parser.parse_args(argv)

    try:
        results = run_records(arguments.binary, arguments.params, arguments.folder)
        figures = analyse(results)
        if arguments.plots:
            plot(figures, arguments.plots, arguments.title or f"Model, {Path(arguments.params).name}")
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for record, (_, count, _, elapsed) in results.items():
        print(f"{record} record: {count} conversions in {elapsed:.1f} s")
    sine = figures["sine"]
    print(f"sndr_db = {sine['sndr_db']:.3f}")
    print(f"sfdr_db = {sine['sfdr_db']:.3f}")
    print(f"enob_bits = {sine['enob_bits']:.3f}")
    print(f"inl_lsb = {np.max(np.abs(figures['inl'])):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(figures['dnl'])):.4f}")
    print(f"teff_db = {figures['teff_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

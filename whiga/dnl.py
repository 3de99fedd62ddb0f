"""Fine DC probe of the transistor converter at the stages' decision points,
against the model's transitions at the same inputs."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from whiga import MeasurementError

LSB = 1.2 / 1024
VCM = 0.9
STEPS = 4
# stage 1 decides at +-Vref/4, stage 2 at +-Vref/8 on the input, code 512 at 0
CENTRES = {"m150": -0.15, "m75": -0.075, "zero": 0.0, "p75": 0.075, "p150": 0.15}

# convert.sp holds a frame's input from 1 us before the frame that tracks it
FIRST_STEP_US = 4.96
FRAME_US = 4.0
TAIL_US = 5.24

PWL_BLOCK = re.compile(r"^(v(?:inp|inn)_src v(?:inp|inn)_src 0 pwl\()\n(?:\+.*\n)+", re.M)
TRAN = re.compile(r"^tran 2\.5n \S+$", re.M)
TITLE = re.compile(r"^whiga convert:.*$", re.M)


def probe_inputs(centre, steps=STEPS):
    """Inputs a quarter LSB apart, one LSB either side of centre."""
    return [centre + k * LSB / steps for k in range(-steps, steps + 1)]


def _pwl(levels):
    """PWL points (one line each) for one input level a frame."""
    lines = [f"+ 0u {levels[0]:.6f}"]
    for index, level in enumerate(levels):
        start = FIRST_STEP_US + FRAME_US * (index - 1)
        end = FIRST_STEP_US + FRAME_US * index - 0.01
        if index > 0:
            lines.append(f"+ {start:.2f}u {level:.6f}")
        lines.append(f"+ {end:.2f}u {level:.6f}")
    return "\n".join(lines) + " )\n"


def deck(convert_text, name, inputs):
    """The convert deck with its inputs replaced: the first input also serves
    the wake frame, then one frame for each input."""
    levels = [inputs[0]] + list(inputs)
    blocks = PWL_BLOCK.findall(convert_text)
    if len(blocks) != 2 or not TRAN.search(convert_text) or not TITLE.search(convert_text):
        raise MeasurementError("convert deck: input sources or tran line not found")
    positive = [VCM + level / 2 for level in levels]
    negative = [VCM - level / 2 for level in levels]
    replaced = iter([_pwl(positive), _pwl(negative)])
    text = PWL_BLOCK.sub(lambda match: match.group(1) + "\n" + next(replaced), convert_text)
    stop = FIRST_STEP_US + FRAME_US * (len(levels) - 2) + TAIL_US
    text = TRAN.sub(f"tran 2.5n {stop:.2f}u", text)
    return TITLE.sub(f"whiga dnl_{name}: transistor codes a quarter LSB apart around "
                     f"{CENTRES.get(name, 0.0) * 1e3:+.0f} mV", text)


def transitions(inputs, codes):
    """(input, code below, code above) midway between neighbouring inputs
    whose codes differ, in rising input order."""
    order = np.argsort(inputs)
    inputs, codes = np.asarray(inputs, float)[order], np.asarray(codes, int)[order]
    if inputs.size < 2:
        raise MeasurementError("transitions need at least two inputs")
    found = []
    for index in range(inputs.size - 1):
        if codes[index + 1] != codes[index]:
            found.append((0.5 * (inputs[index] + inputs[index + 1]), int(codes[index]), int(codes[index + 1])))
    return found


def model_code(ramp_inputs, ramp_codes, level):
    """The model's code at level, from its ramp record: the code of the
    nearest ramp sample."""
    ramp_inputs = np.asarray(ramp_inputs, float)
    if ramp_inputs.size == 0 or not ramp_inputs.min() <= level <= ramp_inputs.max():
        raise MeasurementError(f"the model's ramp does not reach {level:.6f} V")
    return int(np.asarray(ramp_codes)[np.argmin(np.abs(ramp_inputs - level))])


def read_probe(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(set(row) != {"vind", "code"} for row in rows):
        raise MeasurementError(f"{path}: expected columns vind and code")
    return [float(row["vind"]) for row in rows], [int(row["code"]) for row in rows]


def quiet(source, target):
    """A copy of a model parameter file with both noise sources off, since the
    transistor runs are noiseless."""
    lines = Path(source).read_text().splitlines()
    names = [line.split()[0] for line in lines if line.split()]
    if "opamp_noise_v" not in names or "ktc_noise" not in names:
        raise MeasurementError(f"{source}: no noise parameters")
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("opamp_noise_v", "ktc_noise"):
            line = f"{fields[0]} 0"
        out.append(line)
    Path(target).write_text("\n".join(out) + "\n")


def post(folder):
    """Codes of one dnl run (the wake frame dropped) to probe.csv."""
    from whiga.convert import COLUMNS, conversions
    from whiga.wrdata import read_wrdata
    data = read_wrdata(Path(folder) / "convert.txt", COLUMNS)
    _, inputs, codes = conversions(data)
    if len(codes) < 3:
        raise MeasurementError(f"{folder}: only {len(codes)} conversions")
    with open(Path(folder) / "probe.csv", "w") as out:
        out.write("vind,code\n")
        for level, code in zip(inputs[1:], codes[1:]):
            out.write(f"{level:.7f},{code}\n")
    return len(codes) - 1


def compare(runs, ramp_inputs, ramp_codes):
    """Rows of (centre, input, transistor code, model code)."""
    rows = []
    for name in CENTRES:
        inputs, codes = read_probe(Path(runs) / f"dnl_{name}" / "tt" / "probe.csv")
        for level, code in zip(inputs, codes):
            rows.append((name, level, code, model_code(ramp_inputs, ramp_codes, level)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="whiga.dnl")
    sub = parser.add_subparsers(dest="step", required=True)
    make = sub.add_parser("decks")
    make.add_argument("convert")
    make.add_argument("folder")
    run = sub.add_parser("post")
    run.add_argument("folder", nargs="?")
    silent = sub.add_parser("quiet")
    silent.add_argument("source")
    silent.add_argument("target")
    table = sub.add_parser("compare")
    table.add_argument("runs")
    table.add_argument("ramp")
    args = parser.parse_args(argv)
    try:
        if args.step == "decks":
            Path(args.folder).mkdir(parents=True, exist_ok=True)
            text = Path(args.convert).read_text()
            for name, centre in CENTRES.items():
                (Path(args.folder) / f"dnl_{name}.sp").write_text(deck(text, name, probe_inputs(centre)))
        elif args.step == "quiet":
            quiet(args.source, args.target)
        elif args.step == "post":
            import os
            folder = args.folder or os.environ.get("SIGNOFF_DIR")
            print(f"probe_conversions = {post(folder)}")
        else:
            ramp = np.loadtxt(args.ramp, ndmin=2)
            rows = compare(args.runs, ramp[:, 2], ramp[:, 3])
            print("| centre | input (mV) | transistors | model |")
            print("|---|---|---|---|")
            for name, level, code, model in rows:
                print(f"| {name} | {level * 1e3:+.4f} | {code} | {model} |")
            differ = sum(code != model for _, _, code, model in rows)
            print(f"\ninputs {len(rows)}, codes that differ {differ}")
    except MeasurementError as error:
        print(f"whiga.dnl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

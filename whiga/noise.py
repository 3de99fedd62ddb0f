"""Held residue noise and input-referred noise from the noise testbench."""

import math
import re
import sys
from pathlib import Path

import whiga.post
from whiga import MeasurementError

BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITANCE = 0.6e-12
SUM_TOLERANCE = 0.01

HELD = "noise_held.raw"
HELD_1T = "noise_held_1t.raw"
KTC = "noise_ktc.raw"
KTC_1T = "noise_ktc_1t.raw"

TOTAL = "onoise_total"

# residue k reaches the input divided by 2^k; stage 1's op-amp makes the odd
# residues and stage 2's the even ones
WHITE_FACTOR = sum(1 / 4 ** k for k in range(1, 9))
FLICKER_FACTOR = (1/2 + 1/8 + 1/32 + 1/128) ** 2 + (1/4 + 1/16 + 1/64 + 1/256) ** 2

SUBCIRCUIT_ELEMENT = re.compile(r"^[a-z]\.(.+)\.[^.]+$")


def read_raw(path):
    """{name: value} of an ASCII rawfile that holds one real point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error

    header = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path} line {number + 1}: not a rawfile header")
        key = key.strip()
        if key == "Variables":
            break
        header[key] = value.strip()
    else:
        raise MeasurementError(f"{path}: no variable list")

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: no variable or point count") from error
    if header.get("Flags") != "real" or points != 1 or count < 1:
        raise MeasurementError(f"{path}: expected one real point, flags {header.get('Flags')}, {points} points")

    names = []
    for offset, line in enumerate(lines[number + 1:number + 1 + count]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(offset):
            raise MeasurementError(f"{path}: variable {offset} garbled: {line.strip()}")
        name = fields[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count or len(set(names)) != count:
        raise MeasurementError(f"{path}: {len(set(names))} distinct variables, header says {count}")

    rest = lines[number + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise MeasurementError(f"{path}: no values after the variable list")
    fields = " ".join(rest[1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise MeasurementError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: value that is not finite")
    return dict(zip(names, values))


def total(values, path):
    if TOTAL not in values:
        raise MeasurementError(f"{path}: no {TOTAL}")
    if not values[TOTAL] > 0:
        raise MeasurementError(f"{path}: {TOTAL} is {values[TOTAL]}")
    return values[TOTAL]


def device_name(parent):
    """The instance that a generator belongs to: a kit device's subcircuit
    instance, or the element itself at the top level."""
    match = SUBCIRCUIT_ELEMENT.match(parent)
    return match.group(1) if match else parent


def generators(values):
    """{generator: (device, rms)} of the output noise, without the totals.

    ngspice lists each device's total beside its generators, and a total's
    name is the start of its generators' names (onoise_total_r1 and
    onoise_total_r1_thermal, onoise_total.m1 and onoise_total.m1.id).
    """
    listed = {name[len(TOTAL) + 1:]: value for name, value in values.items()
              if name.startswith(TOTAL) and name != TOTAL and name[len(TOTAL)] in "._"}
    if not listed:
        raise MeasurementError("no per-generator output noise; run .noise with pts_per_summary")
    parents = set()
    for name in listed:
        for match in re.finditer(r"[._]", name):
            parents.add(name[:match.start()])
    found = {}
    for name, rms in listed.items():
        if name in parents:
            continue
        cuts = [match.start() for match in re.finditer(r"[._]", name) if name[:match.start()] in listed]
        if not cuts:
            raise MeasurementError(f"generator {name} has no device total")
        if rms < 0:
            raise MeasurementError(f"generator {name} is negative: {rms}")
        found[name] = (device_name(name[:max(cuts)]), rms)
    return found


def held_breakdown(values):
    """Total, flicker and white held noise (V) and the power of each device.

    Flicker is every 1overf generator, white the rest. The generators' powers
    must add up to the total.
    """
    held = total(values, HELD)
    parts = generators(values)
    power = sum(rms ** 2 for _, rms in parts.values())
    if abs(power / held ** 2 - 1) > SUM_TOLERANCE:
        raise MeasurementError(
            f"the generators add up to {math.sqrt(power) * 1e6:.4g} uV, the total is {held * 1e6:.4g} uV")
    flicker = sum(rms ** 2 for name, (_, rms) in parts.items() if name.endswith("1overf"))
    devices = {}
    for name, (device, rms) in parts.items():
        white, pink = devices.get(device, (0.0, 0.0))
        if name.endswith("1overf"):
            pink += rms ** 2
        else:
            white += rms ** 2
        devices[device] = (white, pink)
    return held, math.sqrt(flicker), math.sqrt(power - flicker), devices


def ktc_expected(temp_c):
    """Differential kT/C of both sides' sampling capacitance (V rms)."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / SAMPLING_CAPACITANCE)


def input_referred(ktc, white, flicker):
    """Input-referred noise (V rms) from the first sample's kT/C and one
    stage's held residue noise, split into white and flicker.

    White noise is independent from residue to residue. Flicker is coherent
    within one conversion in the residues of one op-amp (r1, r3, r5, r7 from
    stage 1 and r2, r4, r6, r8 from stage 2), so it adds in amplitude within
    a stage and in power between the two.
    """
    return math.sqrt(ktc ** 2 + white ** 2 * WHITE_FACTOR + flicker ** 2 * FLICKER_FACTOR)


def analyse(folder):
    """The figures and the device breakdown from one run folder."""
    folder = Path(folder)
    values = read_raw(folder / HELD)
    held, flicker, white, devices = held_breakdown(values)
    if "temp_c" not in values:
        raise MeasurementError(f"{folder / HELD}: no temp_c")
    temp_c = values["temp_c"]
    if not -273.15 < temp_c < 1000:
        raise MeasurementError(f"{folder / HELD}: temperature {temp_c} C")
    held_1t = total(read_raw(folder / HELD_1T), HELD_1T)
    ktc = total(read_raw(folder / KTC), KTC)
    ktc_1t = total(read_raw(folder / KTC_1T), KTC_1T)

    figures = {
        "held_uv": held * 1e6,
        "held_flicker_uv": flicker * 1e6,
        "held_white_uv": white * 1e6,
        "held_1t_uv": held_1t * 1e6,
        "bound_change_pct": abs(held_1t / held - 1) * 100,
        "ktc_uv": ktc * 1e6,
        "ktc_error_pct": abs(ktc / ktc_expected(temp_c) - 1) * 100,
        "ktc_bound_change_pct": abs(ktc_1t / ktc - 1) * 100,
        "input_noise_uv": input_referred(ktc, white, flicker) * 1e6,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    shares = sorted(((white + pink) / held ** 2, pink / held ** 2, device)
                    for device, (white, pink) in devices.items())
    return figures, shares[::-1]


def report(folder):
    figures, shares = analyse(folder)
    lines = [f"contribution {device}: {share * 100:.2f}% of the held power, {flicker * 100:.2f}% as flicker"
             for share, flicker, device in shares[:15]]
    return figures, lines


def main(argv=None):
    return whiga.post.run("whiga.noise", report, argv)

if __name__ == "__main__":
    sys.exit(main())

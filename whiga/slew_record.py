"""Currents of the second stage in the worst residue step, read from the
devices that the simulated netlist of whiga_opamp holds, whatever their names."""

import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import whiga.slew
from whiga import MeasurementError
from whiga.model_bench import SPICE_ERROR, deck_text, figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "slew" / "slew_record.sp"
CELL = "whiga_opamp"
INSTANCE = "xamp"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# model, gate and output net of each device, by name and side
DEVICES = {
    ("MA", "P"): (NFET, "gap", "outp"),
    ("MB", "P"): (NFET, "gbp", "outp"),
    ("MC", "P"): (NFET, "gcp", "outp"),
    ("XMPO", "P"): (PFET, "ibias", "outp"),
    ("MA", "N"): (NFET, "gan", "outn"),
    ("MB", "N"): (NFET, "gbn", "outn"),
    ("MC", "N"): (NFET, "gcn", "outn"),
    ("XMPO", "N"): (PFET, "ibias", "outn"),
}

SAVE_FILE = "slew_save.inc"
CURRENTS_FILE = "slew_currents.inc"
RUN_FIGURES = ("ma_second", "ma_third", "slew_second", "slew_third")

Mosfet = namedtuple("Mosfet", "name drain gate source model")

INLINE_COMMENT = re.compile(r"\s[$;].*")
EQUALS = re.compile(r"\s*=\s*")


def statements(path):
    """(line number, text) of each statement, continuations joined and comments dropped."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from error
    found = []
    for number, line in enumerate(lines, 1):
        text = INLINE_COMMENT.sub("", line).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise MeasurementError(f"{path}, line {number}: a continuation with no statement before it")
            found[-1] = (found[-1][0], f"{found[-1][1]} {text[1:]}")
        else:
            found.append((number, text))
    return found


def mosfet(fields, path, number):
    """The call's Mosfet if it calls one of the two models, else None."""
    positional = []
    for field in fields:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) < 2 or positional[-1] not in (NFET, PFET):
        return None
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    if len(nodes) != 4:
        raise MeasurementError(f"{path}, line {number}: {name} calls {model} with {len(nodes)} terminals, not 4")
    return Mosfet(name, nodes[0], nodes[1], nodes[2], model)


def cell_mosfets(path, cell=CELL):
    """Every call of the two models inside the subcircuit cell, in lower case."""
    inside, seen, found = None, False, []
    for number, text in statements(path):
        fields = EQUALS.sub("=", text.lower()).split()
        keyword = fields[0]
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MeasurementError(f"{path}, line {number}: .subckt without a name")
            if inside is not None:
                raise MeasurementError(f"{path}, line {number}: .subckt {fields[1]} opens inside {inside}")
            inside = fields[1]
            if inside == cell:
                if seen:
                    raise MeasurementError(f"{path}, line {number}: a second .subckt {cell}")
                seen = True
        elif keyword == ".ends":
            if inside is None:
                raise MeasurementError(f"{path}, line {number}: .ends outside a subcircuit")
            inside = None
        elif inside == cell and keyword.startswith("x"):
            device = mosfet(fields, path, number)
            if device:
                found.append(device)
    if inside is not None:
        raise MeasurementError(f"{path}: .subckt {inside} has no .ends")
    if not seen:
        raise MeasurementError(f"{path}: no .subckt {cell}")
    return found


def find_devices(path, cell=CELL):
    """{(device, side): Mosfet} for the six second-stage devices and the two
    output loads, each found exactly once by its model, gate and output net."""
    mosfets = cell_mosfets(path, cell)
    found = {}
    for (device, side), (model, gate, output) in DEVICES.items():
        matches = [m for m in mosfets if m.model == model and m.gate == gate and output in (m.drain, m.source)]
        wanted = f"{device} of the {side} side ({model}, gate {gate}, drain or source {output})"
        if not matches:
            raise MeasurementError(f"{path}: no {wanted} in {cell}")
        if len(matches) > 1:
            raise MeasurementError(f"{path}: {wanted} found {len(matches)} times in {cell}: "
                                   f"{', '.join(m.name for m in matches)}")
        found[(device, side)] = matches[0]
    roles = {}
    for (device, side), mosfet in found.items():
        roles.setdefault(mosfet.name, []).append(f"{device} of the {side} side")
    for name, held in roles.items():
        if len(held) > 1:
            raise MeasurementError(f"{path}: {name} of {cell} stands for {' and '.join(held)}")
    return found


def vector(device, instance=INSTANCE):
    return f"@m.{instance}.{device.name}.m{device.model}[id]"


def probe_lines(found, instance=INSTANCE):
    """The save lines, and the let lines of ma_p, ma_n, slew_p and slew_n.

    Drain and source come in either order in an extracted netlist, so every
    current is taken as its magnitude.
    """
    save = [f"* {device} {side}: {mosfet.name}" for (device, side), mosfet in found.items()]
    save += [f"save {vector(mosfet, instance)}" for mosfet in found.values()]
    currents = []
    for side in "PN":
        ma, mb, mc, xmpo = (f"abs({vector(found[(device, side)], instance)})" for device in ("MA", "MB", "MC", "XMPO"))
        currents.append(f"let ma_{side.lower()} = {ma}")
        currents.append(f"let slew_{side.lower()} = {xmpo} - {mb} - {mc}")
    return save, currents


def write_probes(netlist, folder, instance=INSTANCE):
    found = find_devices(netlist)
    save, currents = probe_lines(found, instance)
    folder = Path(folder)
    (folder / SAVE_FILE).write_text("\n".join(save) + "\n")
    (folder / CURRENTS_FILE).write_text("\n".join(currents) + "\n")
    return found


def least_currents(printed):
    """ma_least_ua and slew_least_ua, each the lesser of the second and third
    amplifications, from the run's printed figures in amperes."""
    for name in RUN_FIGURES:
        if name not in printed or not math.isfinite(printed[name]):
            raise MeasurementError(f"the slew_record run printed no {name}")
    return {
        "ma_least_ua": 1e6 * min(printed["ma_second"], printed["ma_third"]),
        "slew_least_ua": 1e6 * min(printed["slew_second"], printed["slew_third"]),
    }


def record(folder, header, netlist):
    """Run the record deck in folder on the netlist and return the devices
    found and the least currents."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = write_probes(netlist, folder)
    (folder / "record.sp").write_text(deck_text(DECK, header, netlist))
    with open(folder / "record.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "record.log").read_text(errors="replace")
    if done.returncode != 0 or SPICE_ERROR.search(text):
        raise MeasurementError(f"the slew_record run failed, see {folder / 'record.log'}")
    printed = figures(text)
    values = least_currents(printed)
    if "cpu_s" in printed:
        values["cpu_s"] = printed["cpu_s"]
    return found, values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["probes"] and len(argv) == 3:
            for (device, side), mosfet in write_probes(argv[1], argv[2]).items():
                print(f"{device} {side}: {mosfet.name}")
            return 0
        if argv:
            print("usage: python3 -m whiga.slew_record [probes NETLIST FOLDER]", file=sys.stderr)
            return 2
        folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        if not (folder and header and netlist):
            print("whiga.slew_record: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
            return 2
        found, values = record(folder, header, netlist)
    except (MeasurementError, OSError) as error:
        print(f"whiga.slew_record: {error}", file=sys.stderr)
        return 1

    for (device, side), mosfet in found.items():
        print(f"{device} {side}: {mosfet.name}")
    sys.stdout.flush()
    if whiga.slew.main([folder]) != 0:
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

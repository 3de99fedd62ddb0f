"""WHIGA datasheet (doc/datasheet.md) from the last sign-off run of signoff/whiga.toml."""

import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from whiga import MeasurementError, transfer
from whiga.noise import FLICKER_FACTOR, WHITE_FACTOR

RUN = "build/signoff/whiga"
CONFIG = "signoff/whiga.toml"
OUTPUT = "doc/datasheet.md"
PLOTS = "doc/plots"

# written by make datasheet itself, so they always differ from the commit
# while it runs and are left out of the check for uncommitted changes
GENERATED = ["doc/datasheet.md", "doc/plots/convert_tt.png",
             "doc/plots/loop_gain_iterations.png", "doc/plots/phase_margins.png"]

# effective loop gain after 0, 1 and 2 iterations, "Iterative Gain
# Enhancement in an Algorithmic ADC", section V, Table II
PUBLISHED_DB = {"ta_db": 30.0, "t1_db": 54.0, "teff_db": 81.0}

ITERATIONS = ["ta_db", "t1_db", "teff_db"]
MARGINS = ["pm_a_deg", "pm_b_deg", "pm_c_deg", "cm_pm_deg"]
NOISE = ["input_noise_uv", "ktc_uv", "held_uv", "held_flicker_uv"]
SLEW = ["phia_settle_ns", "phia_overshoot_mv"]
SLEW_FIGURE = "slew.phia_settle_ns"
SOURCES = ["vdda", "vrefp", "vrefn", "vcm"]
PD_SHARES = ["idd_na", "vdda_na", "references_na", "inputs_na"]

# the convert testbench's reference sources, in V
REFERENCE_V = {"vrefp": 1.2, "vrefn": 0.6, "vcm": 0.9}

# the pd testbench's averaging window, in us after the blocks power down
PD_WINDOW_US = (2, 3)

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BENCH_SOURCE = {"model": "model", "logic": "RTL", "flow": "flow"}
NETLIST_SOURCE = {"schematic": "schematic", "extracted": "extracted layout"}

# corner of the mismatch samples of a row that names none
TYPICAL = "tt"

# printed by the noise testbench before it integrated the held charge
FORMER_NOISE = re.compile(r"^\s*sampled_out_uv\s*=", re.M)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    """The run or the tree cannot give the datasheet."""


# reading

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error


def read_figures(path, names):
    """Return {name: value} from "name = number" lines. Every name must be
    printed, and with one value only."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        if name not in found:
            raise DatasheetError(f"{path}: no figure {name}")
        if len(set(found[name])) > 1:
            raise DatasheetError(f"{path}: {name} is printed with different values {found[name]}")
        try:
            value = float(found[name][0])
        except ValueError as error:
            raise DatasheetError(f"{path}: {name} = {found[name][0]} is not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} = {found[name][0]} is not finite")
        figures[name] = value
    return figures


def read_config(root, config):
    """Corners, [[spec]] rows and cells of a configuration and the files it includes."""
    merged = {"corner": [], "spec": [], "cell": [], "cells": []}
    pending = [config]
    while pending:
        name = pending.pop(0)
        try:
            with open(Path(root) / name, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise DatasheetError(f"cannot read {name}: {error.strerror}") from error
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name}: {error}") from error
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        for key in ("corner", "spec", "cell"):
            merged[key] += data.get(key, [])
        merged["cells"] += data.get("library", {}).get("cells", [])

    for spec in merged["spec"]:
        missing = [key for key in ("name", "figure", "about") if key not in spec]
        if missing or ("min" in spec) == ("max" in spec):
            raise DatasheetError(f"{config}: [[spec]] {spec.get('name', '?')} needs a name, "
                                 "figure, about and exactly one of min and max")
    names = [spec["name"] for spec in merged["spec"]]
    abouts = [spec["about"] for spec in merged["spec"]]
    if len(set(names)) != len(names) or len(set(abouts)) != len(abouts):
        raise DatasheetError(f"{config}: two [[spec]] rows share a name or an about text")
    if not merged["corner"]:
        raise DatasheetError(f"{config}: no [[corner]]")
    return merged


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


def read_table(path):
    """Rows of signoff's spec/table.md, as dicts keyed by the header."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")

    def cells(line, position):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path} line {position}: not a table row")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for position, line in enumerate(lines[2:], start=3):
        fields = cells(line, position)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {position}: {len(fields)} cells, header has 8")
        row = dict(zip(TABLE_HEADER, fields))
        limit = re.fullmatch(rf"(at most|at least) ({NUMBER})", row["Limit"])
        if not limit:
            raise DatasheetError(f"{path} line {position}: limit {row['Limit']!r}")
        row["kind"], row["limit"] = limit.group(1), float(limit.group(2))
        row["worst"] = number(row["Worst"], f"{path} line {position}") if row["Worst"] else None
        if not row["Status"]:
            raise DatasheetError(f"{path} line {position}: no status")
        if row["worst"] is not None and row["Status"].startswith("not measured"):
            raise DatasheetError(f"{path} line {position}: worst {row['Worst']} "
                                 f"with status {row['Status']!r}")
        if row["worst"] is not None and not row["Where"]:
            raise DatasheetError(f"{path} line {position}: a worst value with no corner")
        rows.append(row)
    return rows


def read_values(path):
    with open_text(path) as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        values = []
        for position, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path} line {position}: {len(fields)} fields, header has 5")
            row = dict(zip(VALUES_HEADER, fields))
            row["value"] = number(row["value"], f"{path} line {position}")
            values.append(row)
    return values


def open_text(path):
    try:
        return open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key, kind in (("verdict", str), ("figures", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key}")
    return report


# the specification table

def decimals(text):
    """Decimal places that a printed number carries (1.5e-3 carries 4)."""
    mantissa, _, exponent = text.lower().partition("e")
    places = len(mantissa.split(".")[1]) if "." in mantissa else 0
    return max(0, places - int(exponent or 0))


def spec_rows(config, table, values, report):
    """Join signoff's table with the configuration's rows and the per-run values.

    Margin is in the row's unit, positive inside the limit.
    """
    by_about = {spec["about"]: spec for spec in config["spec"]}
    known = {spec["name"] for spec in config["spec"]}
    unknown = sorted({value["row"] for value in values} - known)
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")

    rows, seen = [], set()
    for line in table:
        spec = by_about.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"table.md row {line['Row']!r} is not in the configuration")
        name = spec["name"]
        seen.add(name)
        kind, limit = ("at most", spec["max"]) if "max" in spec else ("at least", spec["min"])
        if line["kind"] != kind or line["limit"] != limit:
            raise DatasheetError(f"table.md row {name}: limit {line['Limit']!r}, "
                                 f"the configuration has {kind} {limit}")
        if line["Unit"] != spec.get("unit", ""):
            raise DatasheetError(f"table.md row {name}: unit {line['Unit']!r}, "
                                 f"the configuration has {spec.get('unit', '')!r}")

        own = [value for value in values if value["row"] == name]
        if any(value["unit"] != spec.get("unit", "") for value in own):
            raise DatasheetError(f"values.csv row {name}: a unit other than {spec.get('unit', '')!r}")
        margin = ""
        if line["worst"] is None:
            if own:
                raise DatasheetError(f"row {name} is not measured in table.md but has values")
        else:
            if not own:
                raise DatasheetError(f"row {name} has a worst value in table.md but no values")
            figure = report["figures"].get(f"spec.{name}")
            if not isinstance(figure, (int, float)) or not math.isclose(
                    figure, line["worst"], rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"row {name}: table.md gives {line['Worst']}, report.json "
                                     f"{figure}; they are not from the same run")
            inside = limit - line["worst"] if kind == "at most" else line["worst"] - limit
            places = max(decimals(line["Worst"]), decimals(line["Limit"].split()[-1]))
            margin = signed(inside, places)

        bench = spec["figure"].split(".")[0]
        if bench in BENCH_SOURCE:
            source = BENCH_SOURCE[bench]
        else:
            netlists = list(dict.fromkeys(value["netlist"] for value in own))
            source = ", ".join(NETLIST_SOURCE.get(netlist, netlist) for netlist in netlists)

        rows.append({
            "name": name, "about": line["Row"], "limit": line["Limit"], "unit": line["Unit"],
            "worst": line["Worst"], "where": line["Where"], "margin": margin,
            "source": source, "status": line["Status"], "stretch": bool(spec.get("stretch")),
        })

    missing = [spec["name"] for spec in config["spec"] if spec["name"] not in seen]
    if missing:
        raise DatasheetError(f"table.md lacks the rows {', '.join(missing)}")
    return rows


def corner_of(config, figure):
    """The first corner of the row that judges figure."""
    for spec in config["spec"]:
        if spec["figure"] == figure:
            return spec.get("corners", [corner["name"] for corner in config["corner"]])[0]
    raise DatasheetError(f"no row judges {figure}")


# figures that are not rows

def convert_runs(run, corners):
    """Convert run folders: the corners in order, then the mismatch samples."""
    folder = Path(run) / "spec" / "convert"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} does not exist")
    names = [path.name for path in folder.iterdir() if path.is_dir()]
    missing = [corner for corner in corners if corner not in names]
    if missing:
        raise DatasheetError(f"{folder} has no run at {', '.join(missing)}")

    def order(name):
        found = re.fullmatch(r"(.+)_sample_(\d+)", name)
        return (found.group(1), int(found.group(2))) if found else (name, 0)

    samples = sorted((name for name in names if name not in corners), key=order)
    return corners + samples


def sampled_corners(config, figure=None):
    """{corner: samples} of the rows with mismatch samples, in the order of the corners."""
    counts = {}
    for spec in config["spec"]:
        if spec.get("samples") and figure in (None, spec["figure"]):
            for corner in spec.get("corners", [TYPICAL]):
                counts[corner] = max(counts.get(corner, 0), int(spec["samples"]))
    order = [corner["name"] for corner in config["corner"]]
    unknown = sorted(set(counts) - set(order))
    if unknown:
        raise DatasheetError(f"mismatch samples at {', '.join(unknown)}, which is not a corner")
    return {corner: counts[corner] for corner in order if corner in counts}


def noise_figures(folder):
    """The held-charge figures that the noise post script printed."""
    try:
        return read_figures(folder / "post.log", NOISE)
    except DatasheetError as error:
        try:
            former = FORMER_NOISE.search((folder / "run.log").read_text())
        except OSError:
            former = None
        if former:
            raise DatasheetError(
                f"{folder} holds a run of the former noise testbench (sampled_out_uv in run.log, "
                "no held-charge figures in post.log); run signoff again") from error
        raise


def corner_figures(run, config):
    run = Path(run) / "spec"
    corners = [corner["name"] for corner in config["corner"]]
    figures = {
        "corners": corners,
        "residue": {c: read_figures(run / "residue" / c / "post.log", ITERATIONS) for c in corners},
        "loop": {c: read_figures(run / "loop" / c / "run.log", MARGINS) for c in corners},
        "noise": {c: noise_figures(run / "noise" / c) for c in corners},
        "slew": {c: read_figures(run / "slew" / c / "post.log", SLEW) for c in corners},
    }

    samples = sampled_corners(config, SLEW_FIGURE)
    if not samples:
        raise DatasheetError(f"no row judges {SLEW_FIGURE} over mismatch samples")
    figures["slew_samples"] = {
        corner: [read_figures(run / "slew" / f"{corner}_sample_{index}" / "post.log", SLEW)
                 for index in range(1, count + 1)]
        for corner, count in samples.items()}

    figures["transfer"] = {}
    for name in convert_runs(run.parent, corners):
        try:
            figures["transfer"][name] = transfer.analyse(run / "convert" / name / "convert.txt")
        except MeasurementError as error:
            raise DatasheetError(f"convert run {name}: {error}") from error

    power_corner = corner_of(config, "convert.power_mw")
    power = read_figures(run / "convert" / power_corner / "post.log",
                         [f"power_{source}_mw" for source in SOURCES] + ["power_mw"])
    supply = next(corner["vdd"] for corner in config["corner"] if corner["name"] == power_corner)
    figures["power"] = {"corner": power_corner, "vdda_v": supply, **power}

    pd_corner = corner_of(config, "pd.idd_na")
    figures["pd"] = {"corner": pd_corner,
                     **read_figures(run / "pd" / pd_corner / "run.log", PD_SHARES)}
    return figures


# pins

def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", read_text(path))
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return found.group(1).split()


def module_ports(path, name):
    found = re.search(rf"\bmodule\s+{name}\s*\((.*?)\);", read_text(path), re.S)
    if not found:
        raise DatasheetError(f"{path}: no module {name}")
    ports = []
    for declaration in found.group(1).split(","):
        words = re.sub(r"\[[^\]]*\]", " ", declaration).split()
        if len(words) < 2 or words[0] not in ("input", "output", "inout"):
            raise DatasheetError(f"{path}: port declaration {declaration.strip()!r}")
        ports.append(words[-1])
    return ports


# provenance

def git(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run git: {error.strerror}") from error
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def provenance(root, run, report):
    """Commit and state of the work tree, date of the report, and which of the
    run's hashed source files differ from the tree."""
    stamp = os.stat(Path(run) / "report.json").st_mtime
    date = datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = git(root, "rev-parse", "--short=7", "HEAD").strip()

    changed = []
    for line in git(root, "status", "--porcelain", "--untracked-files=all").splitlines():
        path = line[3:].split(" -> ")[-1].strip('"')
        if path not in GENERATED:
            changed.append(path)

    tracked = set(git(root, "ls-files").splitlines())
    hashed = sorted(path for path in report["inputs"] if path in tracked)
    differing = []
    for path in hashed:
        try:
            digest = hashlib.sha256((Path(root) / path).read_bytes()).hexdigest()
        except OSError:
            digest = None
        if digest != report["inputs"][path]:
            differing.append(path)
    return {"date": date, "commit": commit, "changed": changed, "hashed": len(hashed),
            "differing": differing, "verdict": report["verdict"]}


# the document

BLOCKS = {
    "whiga_inmux": "Transmission gates that give stage 1 the converter input or the residue of stage 2.",
    "whiga_mdac": "CS = CF = 0.3 pF a side, bottom-plate sampling, reference selection for the residue.",
    "whiga_opamp": "Two-stage op-amp with MA, MB and MC, interstage switches, CMFB and Miller capacitors.",
    "whiga_opdrv": "Local phase and power-down drivers of the op-amp.",
    "whiga_comparator": "StrongARM comparator with equal input and reference pairs and an SR latch.",
    "whiga_ladder": "res_high_po divider from VREFP to VREFN with the comparator taps.",
    "whiga_bias": "Self-biased beta multiplier with start-up and power-down, 10 uA to each op-amp, VCMI.",
}

ADC_PINS = [
    ("VDDA", "supply", "1.62 to 1.98 V, 1.8 V typical", "Analog supply"),
    ("VSSA", "ground", "0 V", "Analog ground"),
    ("VINP, VINN", "analog in", "0.6 to 1.2 V each, common mode 0.9 V",
     "Differential input, full scale 1.2 Vpp (VINP - VINN from -0.6 to +0.6 V)"),
    ("VREFP", "analog in", "1.2 V", "Upper reference"),
    ("VREFN", "analog in", "0.6 V", "Lower reference"),
    ("VCM", "analog in", "0.9 V", "Common-mode level of the DAC zero and of the CMFB refresh"),
]

CTRL_PINS = [
    ("clk", "in", "digital, 40 MHz", "Clock, both edges used"),
    ("pd", "in", "digital, asynchronous", "Power-down, active high"),
    ("start", "in", "digital level", "Conversion request, read at each frame start"),
    ("ready", "out", "digital", "Wake-up complete, frames running"),
    ("code[9:0]", "out", "digital", "Last conversion result, 1 to 1023, binary with 512 at zero input"),
    ("valid", "out", "digital", "High for one slot (400 ns) when a new code is presented"),
]

PHASES = ["PHI1", "PHI1E", "PHI2", "PHIA", "PHIB", "PHIC", "PHIR", "DACP", "DACN", "DACZ", "STROBE"]

# nets between whiga_ctrl and whiga_adc, inside the IP
INTERNAL = [
    ("pd_a", ["PD"], "Power-down of the analog blocks"),
    ("sela", ["SELA"], "1 gives stage 1 the converter input, 0 the stage-2 residue"),
    ("phases_s1[10:0]", [f"S1_{phase}" for phase in PHASES], "Phases of stage 1"),
    ("phases_s2[10:0]", [f"S2_{phase}" for phase in PHASES], "Phases of stage 2"),
    ("cmp[3:0]", ["CMP3", "CMP2", "CMP1", "CMP0"], "Comparator outputs {s2_hi, s2_lo, s1_hi, s1_lo}"),
]


def check_pins(adc_ports, ctrl_ports):
    described_adc = [name for pins, *_ in ADC_PINS for name in pins.split(", ")]
    described_adc += [port for _, ports, _ in INTERNAL for port in ports]
    described_ctrl = [pin.split("[")[0] for pin, *_ in CTRL_PINS]
    described_ctrl += [port.split("[")[0] for port, *_ in INTERNAL]
    for found, described, name in ((adc_ports, described_adc, "whiga_adc"),
                                   (ctrl_ports, described_ctrl, "whiga_ctrl")):
        if sorted(found) != sorted(described):
            extra = sorted(set(found) - set(described))
            gone = sorted(set(described) - set(found))
            raise DatasheetError(f"{name} ports and the pin table differ: not described "
                                 f"{extra or 'none'}, described but absent {gone or 'none'}")


def signed(value, places, plus="+"):
    text = f"{value:{plus}.{places}f}"
    return text.lstrip("+-") if float(text) == 0 else text


def span(runs, key):
    values = [run[key] for run in runs]
    return f"{min(values):.1f} to {max(values):.1f}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def plot(plots, relative, name, caption, maker):
    """A link to plots/name, relative to the datasheet, or a line that says it is missing."""
    path = Path(plots) / name
    if path.is_file():
        return f"![{caption}]({relative}/{name})"
    return f"{caption}: not written yet ({maker} writes {PLOTS}/{name})."


def render_provenance(origin):
    state = ("without uncommitted changes" if not origin["changed"] else
             f"with uncommitted changes ({', '.join(origin['changed'])})")
    text = (f"The figures come from `signoff run {CONFIG}`, whose report is dated "
            f"{origin['date']} and gives the verdict {origin['verdict']}. The run was read in "
            f"the work tree at commit {origin['commit']}, {state}. ")
    count, differing = origin["hashed"], origin["differing"]
    files = f"{count} source file{'s' if count != 1 else ''}"
    if len(differing) > 1:
        text += (f"Of the {files} that the run hashed, these differ from the tree, so the run did "
                 f"not simulate them as they stand: {', '.join(differing)}.")
    elif differing:
        text += (f"Of the {files} that the run hashed, this one differs from the tree, so the run "
                 f"did not simulate it as it stands: {differing[0]}.")
    elif count:
        text += f"The {files} that the run hashed {'match' if count != 1 else 'matches'} the tree."
    else:
        text += "The run hashed no file of the tree."
    return text


def render(config, rows, figures, origin, plots, relative):
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    missing = [cell for cell in config["cells"] if cell not in BLOCKS]
    if missing:
        raise DatasheetError(f"no description of the block {', '.join(missing)}")
    corners = figures["corners"]
    out = []
    add = out.append

    add("*Generated by tools/datasheet.py (`make datasheet`) from a sign-off run. "
        "Edit the generator, not this file.*\n")
    add("# WHIGA, 10-bit 250 kS/s algorithmic ADC\n")
    add("WHIGA is a fully differential 10-bit, 250 kS/s algorithmic ADC for SKY130 with 1.8 V "
        "devices, made for the readout channel of a duty-cycled sensor chip. It is powered down "
        "between bursts and converts correctly from 2 us after power-down release. Two "
        "identical stages pass the residue back and forth. Each has a 1.5-bit sub-converter and "
        "a residue amplifier with iterative gain enhancement as in \"Iterative Gain Enhancement in "
        "an Algorithmic ADC\" (section II). The second stage of its op-amp is three matched "
        "common-source devices MA, MB and MC, held in turn on the sub-phases phiA, phiB and phiC "
        "of the amplifying phase, and each later sub-phase corrects the error that the earlier "
        "ones left. There is no trim.\n")
    add(render_provenance(origin) + "\n")

    add("## Characteristics\n")
    add(markdown_table(["Parameter", "Value"], [
        ("Resolution", "10 bits, codes 1 to 1023"),
        ("Conversion rate", "250 kS/s, 160 clock cycles (4.0 us) a conversion"),
        ("Clock", "40 MHz"),
        ("Input range", "1.2 Vpp differential around 0.9 V (1 LSB = 1.17 mV)"),
        ("References", "VREFP = 1.2 V, VREFN = 0.6 V, VCM = 0.9 V, from the system"),
        ("Supply", "VDDA = 1.62 to 1.98 V"),
        ("Temperature", "-40 to 85 C"),
        ("Latency", "3.2 us from the input sample to the rise of valid"),
        ("Process", "SKY130 1.8 V devices, cap_mim_m3_1 capacitors, res_high_po resistors"),
    ]) + "\n")

    add("## Blocks\n")
    add("whiga_adc contains the analog blocks, and the controller whiga_ctrl (SystemVerilog) makes "
        "every phase of both stages, adds the redundant digits into the code and sequences "
        "power-down and wake-up. Each stage (whiga_stage) holds one whiga_mdac, one whiga_opamp "
        "with its whiga_opdrv and two comparators.\n")
    block_rows = []
    for cell in config["cells"]:
        simulated = "extracted layout" if cell in drawn else "schematic"
        block_rows.append((cell, BLOCKS[cell], simulated))
    block_rows.append(("whiga_ctrl", "Conversion controller, both clock edges used.",
                       "RTL, in Icarus through ngspice's d_cosim"))
    add(markdown_table(["Block", "Function", "Simulated from"], block_rows) + "\n")
    add("Schematics are simulated with junction areas and estimated wire loads.\n")

    add("## Pins\n")
    add(markdown_table(["Pin", "Direction", "Level", "Function"], ADC_PINS + CTRL_PINS) + "\n")
    add("The digital pins have the CMOS levels of the controller's supply. Every testbench runs "
        "the controller at the level of VDDA and switches its inputs at half of it. The "
        "controller and the analog blocks meet inside the IP on these nets:\n")
    add(markdown_table(["whiga_ctrl", "whiga_adc", "Function"],
                       [(port, ", ".join(ports) if len(ports) < 5 else f"{ports[0]} to {ports[-1]}",
                         function) for port, ports, function in INTERNAL]) + "\n")
    add("The phase buses are {STROBE, DACZ, DACN, DACP, PHIR, PHIC, PHIB, PHIA, PHI2, PHI1E, PHI1}, "
        "with PHI1 in bit 0. In every testbench VDDA comes through 0.5 Ohm, each reference "
        "through 20 Ohm and each input through 100 Ohm.\n")

    add("## Operation\n")
    add("### Conversion\n")
    add("A frame is ten slots of 16 clock cycles in the order 9, 0, 1 to 8. Stage 1 tracks the "
        "converter input in slots 9 and 0 and samples it on 0.6 pF a side (CS and CF) when its "
        "phi1e falls, half a cycle before the end of slot 0. The stages then amplify in turn, "
        "one residue a slot. Each amplifying phase phi2 (387.5 ns) is split into phiA (187.5 ns), "
        "phiB and phiC (87.5 ns each), with a 12.5 ns phiR pulse that resets the first-stage "
        "outputs at the start of phiB and of phiC. The stage that samples in a slot decides the "
        "next digit at its end, and the code is 512 plus the sum of d(i) 2^(9-i) for i = 1 to 9, "
        "each digit being -1, 0 or +1. Comparator offsets up to Vref/4 (150 mV) are corrected by "
        "this redundancy.\n")
    add(markdown_table(["Event", "Time"], [
        ("Frame start", "rising clock edge that begins slot 9"),
        ("Input sampled (stage 1 phi1e falls)", "787.5 ns after the frame starts"),
        ("code[9:0] loaded", "on the falling clock edge of cycle 15 of slot 8"),
        ("valid rises", "12.5 ns later, 4.0 us after the frame starts"),
        ("valid falls", "one slot (400 ns) later"),
        ("code[9:0] held", "until the next conversion loads it"),
    ]) + "\n")
    add("start is a level, read through a two-flop synchroniser. A frame is a conversion "
        "when start was high two rising clock edges "
        "before the frame begins, so start held high gives back-to-back conversions at 250 kS/s. "
        "Frames that are not conversions (idle frames) run all the same and give no code. When "
        "start rises during an idle frame, the frame restarts at slot 9 on the next slot boundary "
        "if start is high at the rising edge that begins cycle 13 of the slot, and otherwise on "
        "the boundary after.\n")
    add("### Power-down and wake-up\n")
    add("pd is asynchronous. pd = 1 resets the controller without the clock (pd_a = 1, every "
        "other output 0, code included) and switches off the bias, the ladder and both op-amps. "
        "The clock may then stop. The power-down current counts the magnitudes of the currents "
        "that VDDA, VREFP, VREFN, VCM and both inputs deliver.\n")
    pd = figures["pd"]
    add(markdown_table(["Source", f"Power-down current at {pd['corner']} (nA)"], [
        ("VDDA", f"{pd['vdda_na']:.1f}"),
        ("VREFP, VREFN and VCM", f"{pd['references_na']:.1f}"),
        ("VINP and VINN", f"{pd['inputs_na']:.1f}"),
        ("All", f"{pd['idd_na']:.1f}"),
    ]) + "\n")
    add(f"The figures are averages from {PD_WINDOW_US[0]} to {PD_WINDOW_US[1]} us after the "
        "analog blocks power down from operation. Charge held in the blocks still decays "
        "through leakage in that window, so the settled current is lower.\n")
    add("After pd falls it passes a two-flop synchroniser, and pd_a falls on the second rising "
        "clock edge. The bias reference restarts, and for 76 cycles both stages refresh their "
        "common-mode feedback every two cycles (phi1, then phi2 with DACZ, with PHIA held high). "
        "ready rises on the 78th rising clock edge after pd falls, 1925 to 1950 ns after it, and "
        "the first frame starts there. A start that comes earlier waits for ready, so the "
        "earliest conversion starts on ready. After ready the frames run continuously, "
        "conversion or not, so both stages keep refreshing their common-mode feedback.\n")

    add("## Results\n")
    sampled = list(sampled_corners(config))
    add("The rows of the specification are judged at these corners"
        + (f", and some of them also over fixed-seed mismatch samples at {' and '.join(sampled)}"
           if sampled else "") + ":\n")
    add(markdown_table(["Corner", "Process", "VDDA (V)", "Temperature (C)", "Resistors and capacitors"],
                       [(corner["name"], corner.get("process", ""), f"{corner['vdd']:g}",
                         f"{corner['temp']:g}", corner.get("res", "typical"))
                        for corner in config["corner"]]) + "\n")
    add("The table gives every row with its worst value over the corners and samples that the "
        "row covers. The margin is in the row's unit and positive inside the limit. Source tells "
        "whether the figure comes from the model, the schematic, the extracted layout, the "
        "controller's RTL or the OpenROAD flow, and signoff records a transistor-level figure as "
        "schematic while any block of its run is simulated from its schematic. Stretch rows gate "
        "nothing.\n")
    spec_table = []
    for row in rows:
        about = row["about"] + (" (stretch)" if row["stretch"] else "")
        spec_table.append((about, row["limit"], row["unit"], row["worst"], row["where"],
                           row["margin"], row["source"], row["status"]))
    add(markdown_table(["Row", "Limit", "Unit", "Worst", "At", "Margin", "Source", "Status"],
              spec_table) + "\n")
    add("The power-down figure is read while charge held in the blocks still decays, so it is "
        "above the settled current (Power-down and wake-up, above).\n")

    power = figures["power"]
    add(f"### Power at {power['corner']}\n")
    add("Average power and current that each source delivers over the 16 steady conversions. "
        "VREFN sinks the ladder's current, and the power row counts it by magnitude.\n")
    voltages = {"vdda": power["vdda_v"], **REFERENCE_V}
    add(markdown_table(["Source", "Power (mW)", "Current (uA)"], [
        (source.upper(), f"{power[f'power_{source}_mw']:.4g}",
         signed(power[f"power_{source}_mw"] / voltages[source] * 1e3, 1, plus="-")) for source in SOURCES]
        + [("All, by magnitude", f"{power['power_mw']:.4g}", "")]) + "\n")

    add("### Loop gain after each iteration\n")
    add("The residue testbench takes the loop gain of the residue amplifier from the summing-node "
        "charge of a +0.4 V and a -0.4 V residue, at the end of phiA (no iteration), the end of "
        "phiB (one) and in phiC at the next stage's sampling edge (two). The published figures "
        "were inferred from measured SFDR (\"Iterative Gain Enhancement in an Algorithmic ADC\", "
        "section V, Table II).\n")
    loop_rows = [("published design", *(f"{PUBLISHED_DB[key]:.0f}" for key in ITERATIONS))]
    loop_rows += [(corner, *(f"{figures['residue'][corner][key]:.1f}" for key in ITERATIONS))
                  for corner in corners]
    add(markdown_table(["Corner", "After phiA, TA (dB)", "One iteration, T1 (dB)",
               "Two iterations, Teff (dB)"], loop_rows) + "\n")
    add(plot(plots, relative, "loop_gain_iterations.png",
             "Loop gain after 0, 1 and 2 iterations at each corner", "make datasheet") + "\n")

    add("### Phase margins\n")
    add("The loop testbench holds the switches in each sub-phase's configuration inside the phi2 "
        "capacitor network, loaded by the next stage, at the operating point of a transient to "
        "that sub-phase's end. The common-mode margin is the least of the three sub-phases.\n")
    add(markdown_table(["Corner", "phiA (deg)", "phiB (deg)", "phiC (deg)", "Common mode (deg)"],
              [(corner, *(f"{figures['loop'][corner][key]:.1f}" for key in MARGINS))
               for corner in corners]) + "\n")
    add(plot(plots, relative, "phase_margins.png",
             "Phase margin of each sub-phase and of the common-mode loop at each corner",
             "make datasheet") + "\n")

    add("### Settling of the worst step\n")
    add("The slew testbench amplifies a 0.5 V residue as +v, -v and +v after the wake, so the "
        "second and third amplifications each start while the next stage still holds the "
        "opposite residue. At ss_cold the input pair is overdriven in this step, MA of the side "
        "whose output rises cuts off, and that output slews on the current of its PMOS output "
        "load less those of MB and MC. The settling time runs from the start of phiA (187.5 ns) "
        "until vO stays within 1 mV of its value at the end of phiA. The overshoot is the "
        "largest excursion of vO past that value in the direction of the step. Both are the "
        "worse of the two amplifications, and the mismatch samples are given as a range.\n")
    slew_rows = [(corner, f"{figures['slew'][corner]['phia_settle_ns']:.1f}",
                  f"{figures['slew'][corner]['phia_overshoot_mv']:.1f}") for corner in corners]
    for corner, samples in figures["slew_samples"].items():
        slew_rows.append((f"{corner}, {len(samples)} mismatch samples",
                          *(span(samples, key) for key in SLEW)))
    add(markdown_table(["Run", "phiA settled to 1 mV (ns)", "Overshoot (mV)"], slew_rows) + "\n")

    add("### Noise estimate\n")
    add("These figures are an estimate from .noise, because ngspice has no periodic noise "
        "analysis. The noise testbench holds the stage at the end of phiC, and the next stage's "
        "op-amp, in its own phi1, loads the next summing nodes. The next stage samples on its "
        "bottom plates, so what it keeps when its phi1e opens is the charge on CS and CF. The "
        "bench integrates that charge over CS + CF, which is the summing node less the mean of "
        "the two bottom plates (p less n), from 1 kHz. This held residue noise includes the kT/C "
        "of the next stage's sample. A sampling network of the same topology in the same run, "
        "driven from a noiseless source, gives the first sample's kT/C, sqrt(2kT/0.6 pF) at the "
        "corner's temperature. The rows of the results table for this known answer and for the "
        "upper bound of the integration check the bench itself.\n")
    add("Every residue adds the held noise once more, and residue k reaches the input divided "
        "by 2^k. White noise is independent from residue to residue, so its power is scaled "
        f"by 1/4 + 1/16 + ... + 1/4^8 ({WHITE_FACTOR:.3f}) over the eight residues. Flicker "
        "noise of one op-amp is coherent within one 4 us conversion, and stage 1's op-amp makes "
        "r1, r3, r5 and r7 while stage 2's makes r2, r4, r6 and r8. Flicker therefore adds in "
        "amplitude within a stage and in power between the two, and its power is scaled by "
        "(1/2 + 1/8 + 1/32 + 1/128)^2 + (1/4 + 1/16 + 1/64 + 1/256)^2 "
        f"({FLICKER_FACTOR:.3f}). The input-referred figure is the root sum of squares of the "
        "first sample's kT/C and both referred parts.\n")
    add(markdown_table(["Corner", "Input-referred (uV rms)", "First sample's kT/C (uV rms)",
                        "Held residue noise (uV rms)", "Flicker part of it (uV rms)"],
                       [(corner, *(f"{figures['noise'][corner][key]:.1f}" for key in NOISE))
                        for corner in corners]) + "\n")

    add("### Offset and gain error\n")
    add("Untrimmed offset and gain error come from the line through the codes of the lowest and "
        "highest of the 16 DC inputs of each convert run, near the two ends of the range, against the "
        "ideal transfer with code 512 at zero input and 1024 codes over 1.2 V. A positive offset "
        "means codes above the ideal ones, and a positive gain error a transfer steeper than the "
        "ideal one. Note that each end code carries up to 0.5 LSB of quantisation because the "
        "inputs are DC, so the offset is known to about 0.5 LSB and the gain error to about "
        "1 LSB. The last column counts the 16 codes that differ from those of an ideal rounding "
        "quantiser of the same inputs. The mismatch samples are fixed-seed runs at tt.\n")
    transfer_rows = []
    for name, values in figures["transfer"].items():
        transfer_rows.append((name.replace("_sample_", " sample "), signed(values["offset_lsb"], 2),
                              signed(values["gain_error_lsb"], 2), signed(values["gain_error_pct"], 3),
                              values["codes_off_ideal"]))
    add(markdown_table(["Run", "Offset (LSB)", "Gain error (LSB)", "Gain error (% FS)",
               "Codes unlike an ideal quantiser's"], transfer_rows) + "\n")

    add("### Plots\n")
    add(plot(plots, relative, "convert_tt.png",
             "Codes of the 16 DC inputs and the wake conversion at tt, with the error after the "
             "endpoint fit and the code less an ideal quantiser's", "make datasheet") + "\n")
    add(plot(plots, relative, "model_inl_dnl.png", "INL and DNL from the model", "make model") + "\n")
    add(plot(plots, relative, "model_spectrum.png", "Spectrum of a sine from the model",
             "make model") + "\n")
    add(plot(plots, relative, "whiga_opamp_layout.png", "Layout of the op-amp core",
             "make layout") + "\n")

    add("## Changes from the published design\n")
    add("The design carries the technique of \"Iterative Gain Enhancement in an Algorithmic ADC\" "
        "to SKY130. The split of phi2 into phiA (half), phiB and phiC (a quarter each), the phiR "
        "reset and the dummy switches are kept as published (section II). These parts changed:\n")
    add(markdown_table(["Part", "Published design", "WHIGA", "Reason"], CHANGES) + "\n")
    return "\n".join(out)


CHANGES = [
    ("Process and supply",
     "0.25 um CMOS with three metals, 2.5 V supply, op-amp output range about +-2.2 V "
     "(sections III-C, IV)",
     "SKY130 1.8 V devices, VDDA 1.62 to 1.98 V",
     "The sensor chip is built in SKY130. At 1.62 V and the slow, cold corner a plain two-stage "
     "op-amp gives too little loop gain, which is why the technique is carried over."),
    ("Resolution and rate",
     "14.9 bits at 3.57 MS/s, a 25 MHz stage clock and 7 stage cycles a conversion (section IV)",
     "10 bits at 250 kS/s, a 40 MHz clock and 160 cycles a conversion, nine residues",
     "The readout channel needs 10 bits at 250 kS/s. The slower rate leaves each sub-phase "
     "time to settle at the slow corner."),
    ("Reference and full scale",
     "2.5 V reference scaled 14% above the output range, input range +-2.35 V, about 6% of the "
     "codes never reached (section III-C)",
     "Vref = VREFP - VREFN = 0.6 V, full scale +-Vref, every code from 1 to 1023 reachable",
     "At 10 bits the 0.6 dB of SNR that reference scaling buys is not needed, and every code "
     "stays reachable."),
    ("Capacitors",
     "0.5 pF each, four 125 fF MIM units in common centroid, shared and scaled between the two "
     "stages so that all four sample the input (sections III-B, IV)",
     "CS = CF = 0.3 pF cap_mim_m3_1 a side in each stage, no sharing",
     "Sharing and scaling lower the op-amp load for a given kT/C. At 10 bits the kT/C of 0.6 pF "
     "a side is already a tenth of an LSB (noise estimate above), so each stage keeps its own "
     "capacitors."),
    ("Op-amp",
     "Two stages, second stage three parallel common-source devices MA, MB, MC, VB3 from a "
     "replica of the first stage, triode MR with CM for compensation (section II-C)",
     "PMOS input pair with NMOS loads of 0.8/1.4 um at gm/ID 5, PMOS output loads of 145/1 um "
     "(10 x IBIAS, 100 uA a side at tt), LVT NMOS MA, MB, MC of 7.4/0.5 um with MB and MC "
     "standing at 25 uA each, VB3 from a 10 uA replica branch into two units of MA, one in "
     "each drawn half, MIM hold capacitors of 58 fF on the gates of MA and 200 fF on those of "
     "MB, 0.69 pF Miller capacitors with a 6.0 kOhm res_high_po nulling resistor, vX reset in "
     "phiR and in the gaps between sub-phases, outputs shorted in phi1",
     "With the summing nodes at VCMI = 0.2 V the PMOS pair keeps its tail in saturation at "
     "1.62 V and -40 C (Design review, case R3). LVT devices keep vX low enough for NMOS "
     "interstage switches there. VB3 and the first-stage common mode follow MA's current "
     "density (case R1). The triode MR spread 4.3 to 1 over the corners (case F2). Without the "
     "reset in the gaps the Miller capacitors let vX run off while no second-stage device is on "
     "it (case E3), and MB's larger capacitor keeps the charge of its switch from setting the "
     "error after phiC (case E4). When MA cuts off in the worst step, a rising output slews on "
     "what MB and MC leave of its output load's current (settling of the worst step above). "
     "The first-stage loads keep the gate area of the former 1.12/1 um loads at gm/ID 7, so the "
     "ncm pole of the common-mode loop stays where it was, and have half their flicker."),
    ("Common-mode loop",
     "Not shown (section II-C)",
     "Switched-capacitor CMFB sensing the outputs, refreshed to VCM in phi1 and connected in "
     "phi2, driving the first-stage NMOS load gates through an inverting PMOS stage. MA stays on "
     "vX through phi1, so the loop never opens",
     "Without it a 1% tail-to-load imbalance moves the first-stage common mode by 50 to 200 mV "
     "(Design review, case R1). Driving the load gates straight from the sense node closes a "
     "positive loop (case C4)."),
    ("Comparator",
     "1.5-bit sub-converter with digital redundancy, circuit not described (section III)",
     "Two StrongARM comparators a stage with input and reference pairs of equal width and an "
     "SR latch, thresholds +-Vref/4 from the ladder taps",
     "With equal pairs the threshold equals the difference of the taps by symmetry. A quarter-width "
     "reference pair moved its threshold to 0.20 to 0.29 V at ss_cold, against the 0.30 V edge "
     "of the redundancy (Design review, case R10)."),
    ("Reference ladder",
     "Not described",
     "Eight res_high_po units across VREFP and VREFN (10 uA), taps at VCM +- Vref/8 decoupled by "
     "1 pF, switched off in power-down at both ends",
     "The equal-pair comparators take their thresholds as voltages. Switching the ladder off "
     "keeps the references' power-down current small."),
    ("Bias and power-down",
     "Not described, and MA, MB and MC stay biased in every iteration mode (section IV)",
     "Self-biased beta multiplier with res_high_po, start-up latch and power-down, two 10 uA "
     "sinks and VCMI = 0.2 V. Power-down switches off the bias, the ladder and both op-amps, and "
     "the drivers use HVT or long PMOS",
     "The sensor chip is duty-cycled, so the converter must draw almost nothing between bursts "
     "and convert within 2 us of waking."),
    ("Wake sequence",
     "Not described",
     "76 cycles after the synchroniser, with both stages' CMFB refreshed every two cycles, "
     "ready 1925 to 1950 ns after power-down release",
     "Each refresh removes only half of a common-mode error, so the CMFB is refreshed every two "
     "cycles rather than once a slot. ready comes just before 2 us, so a start that waits for it "
     "converts at the time the specification covers (Design review, case C3)."),
    ("Idle frames",
     "Not described",
     "Frames run continuously after ready, whether or not start asks for a conversion",
     "At ff_hot leakage moves the held CMFB charge by about 100 mV a millisecond, so the stages "
     "must keep refreshing while they wait for start (Design review, case C1)."),
    ("Iterations",
     "Two iterations, or fewer for the LSBs in a faster mode (section III-D)",
     "Two iterations on every residue",
     "250 kS/s leaves time for three sub-phases on every residue. A mode with fewer iterations "
     "on the LSBs is later work."),
]


def generate(root=".", run=RUN, output=OUTPUT, config=CONFIG, plots=PLOTS):
    """Read everything, then write the datasheet in one step."""
    root = Path(root)
    run, output, plots = root / run, root / output, root / plots
    if not (run / "report.json").is_file():
        raise DatasheetError(f"no sign-off run in {run} (no report.json); "
                             f"run `signoff run {CONFIG}` first")

    settings = read_config(root, config)
    report = read_report(run / "report.json")
    rows = spec_rows(settings, read_table(run / "spec" / "table.md"),
                     read_values(run / "spec" / "values.csv"), report)
    figures = corner_figures(run, settings)
    check_pins(subckt_ports(root / "spice" / "whiga_adc.spice", "whiga_adc"),
               module_ports(root / "rtl" / "whiga_ctrl.sv", "whiga_ctrl"))
    origin = provenance(root, run, report)
    relative = os.path.relpath(plots, output.parent)
    text = render(settings, rows, figures, origin, plots, relative)

    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=output.parent, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2:
        print("usage: tools/datasheet.py [RUN [OUTPUT]]", file=sys.stderr)
        return 2
    run, output = (list(argv) + [RUN, OUTPUT][len(argv):])[:2]
    try:
        generate(run=run, output=output)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

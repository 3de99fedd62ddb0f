"""Violations and per-corner slack of whiga_ctrl from the reports of its OpenROAD flow."""

import json
import math
import re
import sys
from pathlib import Path

import whiga.post
from whiga import MeasurementError

RUN = Path("sky130hd") / "whiga_ctrl" / "base"
CORNERS = ("slow", "fast")

# OpenSTA gives this when no path is constrained
UNCONSTRAINED_NS = 1e29

# the final metrics round every slack to six significant digits
ROUNDING_NS = 1e-4

BBOX = re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\) - \(\s*[-\d.]+,\s*[-\d.]+\) on Layer \S+$")


def report_paths(folder):
    folder = Path(folder)
    return {
        "final": folder / "logs" / RUN / "6_report.json",
        "route": folder / "logs" / RUN / "5_2_route.json",
        "drc": folder / "reports" / RUN / "5_route_drc.rpt",
    }


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error


def read_metrics(path):
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, path):
    if name not in metrics:
        raise MeasurementError(f"{path}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is {value!r}, not a number")
    return float(value)


def count_drc(path):
    """Number of entries in a detailed-route DRC report; an empty report is clean."""
    count = 0
    open_entry = None
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry is not None:
                raise MeasurementError(f"{path} line {open_entry}: violation without a bbox")
            open_entry = number
            count += 1
        elif line[0].isspace() and open_entry is not None:
            text = line.strip()
            if text.startswith("bbox"):
                if not BBOX.match(text):
                    raise MeasurementError(f"{path} line {number}: bbox not understood: {text}")
                open_entry = None
        else:
            raise MeasurementError(f"{path} line {number}: not a violation entry: {line.strip()}")
    if open_entry is not None:
        raise MeasurementError(f"{path} line {open_entry}: violation without a bbox")
    return count


def corner_slacks(metrics, path):
    slacks = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            value = metric(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
            if abs(value) >= UNCONSTRAINED_NS:
                raise MeasurementError(f"{path}: no constrained {check} path at the {corner} corner")
            slacks[check, corner] = value

        # the stock worst slack is the lesser of the two corners
        overall = metric(metrics, f"finish__timing__{check}__ws", path)
        least = min(slacks[check, corner] for corner in CORNERS)
        if abs(overall - least) > ROUNDING_NS:
            raise MeasurementError(
                f"{path}: worst {check} slack {overall} ns, but the corners give {least} ns")
    return slacks


def analyse(folder):
    paths = report_paths(folder)
    violations = count_drc(paths["drc"])
    route_errors = metric(read_metrics(paths["route"]), "detailedroute__route__drc_errors",
                          paths["route"])
    if route_errors != violations:
        raise MeasurementError(
            f"{paths['drc']} lists {violations} violations, {paths['route']} counts {route_errors:g}")
    slacks = corner_slacks(read_metrics(paths["final"]), paths["final"])
    return {
        "drc_violations": violations,
        "setup_slack_slow_ns": slacks["setup", "slow"],
        "hold_slack_slow_ns": slacks["hold", "slow"],
        "setup_slack_fast_ns": slacks["setup", "fast"],
        "hold_slack_fast_ns": slacks["hold", "fast"],
    }


def main(argv=None):
    return whiga.post.run("whiga.flow", lambda folder: (analyse(folder), []), argv)

if __name__ == "__main__":
    sys.exit(main())

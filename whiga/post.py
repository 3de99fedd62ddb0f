"""Shared entry of the post scripts: the run folder, the figures and the exit code."""

import os
import sys

from whiga import MeasurementError


def run(name, measure, argv=None):
    """Call measure(folder) -> (figures, lines) and print the lines, then each
    figure as "name = value". Exit code 2 without a folder, 1 when the
    measurement fails, with nothing printed on stdout."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, lines = measure(folder)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0

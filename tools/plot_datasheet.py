"""Plots of the datasheet from the last sign-off run: loop gain after each
iteration, phase margins, and the transfer at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import plot_convert
from datasheet import (CONFIG, ITERATIONS, MARGINS, PLOTS, PUBLISHED_DB, RUN, DatasheetError,
                       provenance, read_config, read_figures, read_report)
from whiga import MeasurementError


def lower_limit(config, figure):
    for spec in config["spec"]:
        if spec["figure"] == figure and "min" in spec:
            return spec["min"]
    raise DatasheetError(f"no row sets a lower limit on {figure}")


def plot_iterations(corners, gains, teff_limit, output):
    figure, axes = plt.subplots(figsize=(5.2, 3.6))
    steps = np.arange(len(ITERATIONS))
    for corner in corners:
        axes.plot(steps, [gains[corner][key] for key in ITERATIONS], "o-", markersize=4,
                  label=corner)
    axes.plot(steps, [PUBLISHED_DB[key] for key in ITERATIONS], "s--", color="black",
              markersize=4, label="published design")
    axes.axhline(teff_limit, color="red", linewidth=0.8)
    axes.annotate(f"Teff limit {teff_limit:g} dB", (steps[-1], teff_limit), fontsize=7,
                  color="red", ha="right", va="bottom")
    axes.set_xticks(steps, ["after phiA (TA)", "one iteration (T1)", "two iterations (Teff)"])
    axes.set_ylabel("loop gain (dB)")
    axes.set_title("Loop gain of the residue amplifier after each iteration", fontsize=9)
    axes.grid(axis="y", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_margins(corners, margins, limits, output):
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    labels = ["phiA", "phiB", "phiC", "common mode"]
    width = 0.8 / len(MARGINS)
    positions = np.arange(len(corners))
    for index, (key, label) in enumerate(zip(MARGINS, labels)):
        axes.bar(positions + (index - (len(MARGINS) - 1) / 2) * width,
                 [margins[corner][key] for corner in corners], width, label=label)
    for (value, text), style in zip(limits, ("-", "--")):
        axes.axhline(value, color="red", linestyle=style, linewidth=0.8, label=text)
    highest = max(margins[corner][key] for corner in corners for key in MARGINS)
    axes.set_ylim(0, highest * 1.35)
    axes.set_xticks(positions, corners)
    axes.set_ylabel("phase margin (deg)")
    axes.set_title("Phase margin of each sub-phase and of the common-mode loop", fontsize=9)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(run=RUN, plots=PLOTS, root="."):
    root, run, plots = Path(root), Path(root) / run, Path(root) / plots
    if not (run / "report.json").is_file():
        raise DatasheetError(f"no sign-off run in {run} (no report.json)")
    config = read_config(root, CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    gains = {c: read_figures(run / "spec" / "residue" / c / "post.log", ITERATIONS) for c in corners}
    margins = {c: read_figures(run / "spec" / "loop" / c / "run.log", MARGINS) for c in corners}
    origin = provenance(root, run, read_report(run / "report.json"))

    plots.mkdir(parents=True, exist_ok=True)
    plot_iterations(corners, gains, lower_limit(config, "residue.teff_db"),
                    plots / "loop_gain_iterations.png")
    subphase = lower_limit(config, "loop.pm_a_deg")
    common = lower_limit(config, "loop.cm_pm_deg")
    plot_margins(corners, margins, [(subphase, f"sub-phase limit {subphase:g} deg"),
                                    (common, f"common-mode limit {common:g} deg")],
                 plots / "phase_margins.png")
    try:
        plot_convert.main(run / "spec" / "convert" / "tt", plots / "convert_tt.png",
                          f"convert at tt, sign-off run of {origin['date']}, "
                          f"tree at {origin['commit']}")
    except MeasurementError as error:
        raise DatasheetError(f"convert run at tt: {error}") from error


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except DatasheetError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)

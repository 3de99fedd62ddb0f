"""phiA settling of the worst residue step (slew.txt of the slew testbench):
a 0.5 V residue amplified as +v, -v, +v after the wake."""

import os
import sys

import numpy as np

import whiga.post
from whiga import MeasurementError
from whiga.edges import value_at
from whiga.residue import amplification_samples, phia_settling
from whiga.wrdata import read_wrdata

COLUMNS = ["phia", "phib", "phic", "phir", "phi1e_next", "vo", "gap", "gan", "vb3"]

STEP_V = 0.5
SIGNS = (1.0, -1.0, 1.0)

# positions of the amplifications that follow the opposite residue
MEASURED = (1, 2)


def _check_signs(data, samples):
    """Each amplification must reach its residue, within 10%, at the end of phiA."""
    time, vo = data["time"], data["vo"]
    levels = [value_at(time, vo, end) for _, end, _, _ in samples]
    if any(level * sign < 0.9 * STEP_V or level * sign > 1.1 * STEP_V
           for level, sign in zip(levels, SIGNS)):
        raise MeasurementError(
            f"vO reaches {', '.join(f'{level:+.3f}' for level in levels)} V at the ends of phiA, "
            f"expected {', '.join(f'{sign * STEP_V:+.1f}' for sign in SIGNS)} V")


def gate_low(data, start, end):
    """Least of min(gap, gan) - vb3 from start to end, in volts."""
    time = data["time"]
    margin = np.minimum(data["gap"], data["gan"]) - data["vb3"]
    inside = margin[(time > start) & (time < end)]
    ends = [value_at(time, margin, start), value_at(time, margin, end)]
    return float(min(np.min(inside, initial=np.inf), *ends))


def amplifications(data):
    """Return (position, settle_ns, overshoot_mv, gate_low_mv) of each
    amplification that follows the opposite residue."""
    samples = amplification_samples(data, len(SIGNS))
    _check_signs(data, samples)
    rows = []
    for position in MEASURED:
        settle, overshoot = phia_settling(data, len(SIGNS), (position,))
        start, end = samples[position][:2]
        rows.append((position, settle, overshoot, gate_low(data, start, end) * 1e3))
    return rows


def figures(data):
    rows = amplifications(data)
    return {
        "phia_settle_ns": max(row[1] for row in rows),
        "phia_overshoot_mv": max(row[2] for row in rows),
        "ma_gate_low_mv": min(row[3] for row in rows),
    }, rows


def analyse(folder):
    return figures(read_wrdata(os.path.join(folder, "slew.txt"), COLUMNS))


def report(folder):
    results, rows = analyse(folder)
    lines = [f"amplification {position + 1} ({SIGNS[position] * STEP_V:+.1f} V): settles in {settle:.4g} ns, "
             f"overshoot {overshoot:.4g} mV, MA gate {gate:.4g} mV against VB3"
             for position, settle, overshoot, gate in rows]
    return results, lines


def main(argv=None):
    return whiga.post.run("whiga.slew", report, argv)

if __name__ == "__main__":
    sys.exit(main())

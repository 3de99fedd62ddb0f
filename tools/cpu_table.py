"""CPU seconds of every simulation run under signoff output folders, a row per bench."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s = (\d+(?:\.\d+)?)\s*$", re.M)


def _group(folder, log):
    """The bench's name, with the configuration and any fault folder in
    front of it, or None for a log outside a run folder."""
    parts = log.relative_to(folder).parts
    if "spec" not in parts:
        return None
    where = parts.index("spec")
    if where + 1 >= len(parts) - 1:
        return None
    return "/".join(parts[:where] + (parts[where + 1],))


def _seconds(log):
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def runs(folder):
    """Yield (group, seconds or None) for every run under folder.

    A run is an ngspice deck's run.log, or a command bench's command.log.
    A command bench that runs decks of its own has their run.log files below
    its folder, which count in its place.
    """
    folder = Path(folder)
    for log in sorted(folder.rglob("run.log")):
        group = _group(folder, log)
        if group:
            yield group, _seconds(log)
    for log in sorted(folder.rglob("command.log")):
        group = _group(folder, log)
        if not group or any(log.parent.rglob("run.log")):
            continue
        yield group, _seconds(log)


def table(folders):
    totals = defaultdict(lambda: [0, 0.0, 0])
    for folder in folders:
        for group, seconds in runs(folder):
            row = totals[group]
            row[0] += 1
            if seconds is None:
                row[2] += 1
            else:
                row[1] += seconds
    lines = [f"{'bench':<48} {'runs':>5} {'CPU-s':>8} {'no figure':>9}"]
    for group in sorted(totals):
        count, seconds, missing = totals[group]
        lines.append(f"{group:<48} {count:>5} {seconds:>8.0f} {missing:>9}")
    count = sum(row[0] for row in totals.values())
    seconds = sum(row[1] for row in totals.values())
    missing = sum(row[2] for row in totals.values())
    lines.append(f"{'all':<48} {count:>5} {seconds:>8.0f} {missing:>9}")
    lines.append(f"{count} runs, {seconds / 60:.1f} CPU-minutes; "
                 f"{missing} runs printed no CPU figure")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1:] or ["build/signoff"]))

"""CPU seconds of every ngspice run under signoff output folders, a row per bench."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s = (\d+(?:\.\d+)?)\s*$", re.M)


def runs(folder):
    """Yield (group, seconds or None) for every run.log under folder.

    The group is the bench's name, with the configuration and any fault
    folder in front of it when they are not the run's own.
    """
    folder = Path(folder)
    for log in sorted(folder.rglob("run.log")):
        parts = log.relative_to(folder).parts
        if "spec" not in parts:
            continue
        where = parts.index("spec")
        if where + 1 >= len(parts) - 1:
            continue
        group = "/".join(parts[:where] + (parts[where + 1],))
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        yield group, float(found[-1]) if found else None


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

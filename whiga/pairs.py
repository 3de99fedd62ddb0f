"""Extracted capacitance of the op-amp core's P and N nets, side by side."""

import re
import sys
from collections import defaultdict

from whiga import MeasurementError

PAIRS = (("gap", "gan"), ("gbp", "gbn"), ("gcp", "gcn"), ("xp", "xn"), ("OUTP", "OUTN"), ("zp", "zn"))

# couplings that the design review compared, printed only
COUPLINGS = ((("gap", "csp"), ("gan", "csn")), (("gbp", "vctl"), ("gbn", "vctl")),
             (("OUTP", "IBIAS"), ("OUTN", "IBIAS")), (("OUTP", "VCM"), ("OUTN", "VCM")))

TOLERANCE = 0.05

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?[a-z]*", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    """A SPICE number: 1.5e-15, 1.5f and 1.5fF are the same capacitance."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_capacitors(path):
    """Every capacitor of a flat netlist as (net, net, farads)."""
    try:
        with open(path) as file:
            lines = file.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    capacitors = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            if fields and fields[0].startswith("+"):
                raise MeasurementError(f"{path}, line {number}: continuation lines are not read")
            continue
        if len(fields) != 4:
            raise MeasurementError(f"{path}, line {number}: a capacitor needs two nets and a value: {line.strip()}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: cannot read the value '{fields[3]}'") from None
        capacitors.append((fields[1], fields[2], farads))
    if not capacitors:
        raise MeasurementError(f"{path}: no capacitors")
    return capacitors


def totals(capacitors):
    """Each net's capacitance to ground and to every other net."""
    total = defaultdict(float)
    for first, second, farads in capacitors:
        total[first] += farads
        if second != first:
            total[second] += farads
    return total


def couplings(capacitors):
    between = defaultdict(float)
    for first, second, farads in capacitors:
        between[frozenset((first, second))] += farads
    return between


def difference(first, second):
    """How far the larger of two values lies above the smaller, as a fraction of the smaller."""
    if min(first, second) <= 0:
        return float("inf")
    return abs(first - second) / min(first, second)


def analyse(path):
    capacitors = read_capacitors(path)
    total = totals(capacitors)
    rows = []
    for p_net, n_net in PAIRS:
        missing = [net for net in (p_net, n_net) if net not in total]
        if missing:
            raise MeasurementError(f"{path}: no capacitor on {', '.join(missing)}")
        rows.append((p_net, n_net, total[p_net], total[n_net], difference(total[p_net], total[n_net])))
    between = couplings(capacitors)
    coupled = [(p, n, between[frozenset(p)], between[frozenset(n)]) for p, n in COUPLINGS]
    return rows, coupled


def report(rows, coupled):
    lines = ["pair         P (fF)    N (fF)   difference"]
    for p_net, n_net, p_value, n_value, apart in rows:
        verdict = "" if apart <= TOLERANCE else "  over 5%"
        lines.append(f"{p_net + '/' + n_net:<10} {p_value * 1e15:9.3f} {n_value * 1e15:9.3f} {apart * 100:9.2f}%{verdict}")
    lines.append("coupling               P (fF)    N (fF)")
    for p_pair, n_pair, p_value, n_value in coupled:
        name = f"{'-'.join(p_pair)} / {'-'.join(n_pair)}"
        lines.append(f"{name:<22} {p_value * 1e15:7.3f} {n_value * 1e15:9.3f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m whiga.pairs EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        rows, coupled = analyse(argv[0])
    except MeasurementError as error:
        print(f"whiga.pairs: {error}", file=sys.stderr)
        return 1
    print(report(rows, coupled))
    over = [f"{p}/{n}" for p, n, _, _, apart in rows if apart > TOLERANCE]
    if over:
        print(f"whiga.pairs: {', '.join(over)} differ by more than 5%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

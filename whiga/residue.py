"""Effective loop gain of the residue amplifier: six cases of three residue
steps (residue.txt of the residue testbench), or the 0.4 V pair of the
residue_check and model testbenches (residue.txt and residue_tight.txt)."""

import math
import os
import sys

import numpy as np

from whiga import MeasurementError
from whiga.edges import pulses, value_at
from whiga.wrdata import read_wrdata

COLUMNS = ["phia", "phib", "phic", "phir", "phi1e_next", "vo", "ve"]

PHIA_NS = 187.5
PHIB_NS = 87.5
PHIC_NS = 87.5
PHIR_NS = 12.5
TOLERANCE_NS = 3.0

# samples are taken this long before the 50% point of the edge that ends
# them, ahead of the 200 ps control edge
GUARD_NS = 0.3

# least fall of |dvE| from one sample to the next
STEP_DB = 15.0

# band around the end-of-phiA value in which vO counts as settled
SETTLE_V = 1e-3

# residue steps of the six-case run, and how much earlier the drift's
# second Teff is taken
STEPS = 3
DRIFT_NS = 5.0


def _threshold(values, name):
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.5:
        raise MeasurementError(f"{name} never switches (swing {high - low:.3g} V)")
    return 0.5 * (low + high)


def _check(width, nominal, name):
    if abs(width * 1e9 - nominal) > TOLERANCE_NS:
        raise MeasurementError(f"{name} is {width * 1e9:.2f} ns wide, expected {nominal} ns")


def amplification_samples(data, count=2):
    """Read the phase edges and return the sample times of each amplification.

    Each amplification gives (start of phiA, end of phiA, end of phiB, phiC
    sample), the last being the falling edge of the next stage's phi1e inside
    phiC.
    """
    time = data["time"]
    edges = {name: pulses(time, data[name], _threshold(data[name], name))
             for name in ("phia", "phib", "phic", "phir", "phi1e_next")}

    b_starts, b_ends = edges["phib"]
    if len(b_starts) != count:
        raise MeasurementError(f"{len(b_starts)} phiB pulses, expected {count} amplifications")

    samples = []
    for b_start, b_end in zip(b_starts, b_ends):
        label = f"amplification at {b_start * 1e9:.1f} ns"
        _check(b_end - b_start, PHIB_NS, f"phiB of the {label}")

        a_starts, a_ends = edges["phia"]
        before = np.nonzero(a_ends < b_start)[0]
        if before.size == 0:
            raise MeasurementError(f"no phiA before phiB in the {label}")
        a_start, a_end = a_starts[before[-1]], a_ends[before[-1]]
        _check(a_end - a_start, PHIA_NS, f"phiA of the {label}")
        if b_start - a_end > TOLERANCE_NS * 1e-9 + PHIR_NS * 1e-9:
            raise MeasurementError(f"phiB does not follow phiA in the {label}")

        c_starts, c_ends = edges["phic"]
        after = np.nonzero(c_starts > b_end)[0]
        if after.size == 0 or c_starts[after[0]] - b_end > (PHIR_NS + TOLERANCE_NS) * 1e-9:
            raise MeasurementError(f"phiC does not follow phiB in the {label}")
        c_start, c_end = c_starts[after[0]], c_ends[after[0]]
        _check(c_end - c_start, PHIC_NS, f"phiC of the {label}")
        if np.any((c_starts > a_end) & (c_starts < b_start)):
            raise MeasurementError(f"phiC comes before phiB in the {label}")

        r_starts, r_ends = edges["phir"]
        for start, name in ((b_start, "phiB"), (c_start, "phiC")):
            near = np.nonzero(np.abs(r_starts - start) < TOLERANCE_NS * 1e-9)[0]
            if near.size != 1:
                raise MeasurementError(f"no phiR pulse at the start of {name} in the {label}")
            _check(r_ends[near[0]] - r_starts[near[0]], PHIR_NS, f"phiR at {name} in the {label}")

        _, e_ends = edges["phi1e_next"]
        inside = e_ends[(e_ends > c_start) & (e_ends < c_end)]
        if inside.size != 1:
            raise MeasurementError(f"no falling edge of phi1e_next inside phiC in the {label}")

        guard = GUARD_NS * 1e-9
        samples.append((a_start, a_end - guard, b_end - guard, inside[0] - guard))
    return samples


def _db(ratio):
    return math.inf if ratio == math.inf else 20.0 * math.log10(ratio)


def pair_gains(data, first, second, shift=0.0):
    """Loop gains in dB of one pair of opposite amplifications.

    dvX is the first amplification's value less the second's, sampled at the
    end of phiA (A), the end of phiB (B) and in phiC (C). With
    beta = (dvE_A - dvE_C) / (dvO_A - dvO_C), the loop gain at each sample is
    |beta dvO / dvE|: TA at A, T1 at B and Teff at C. An ideal residue, whose
    summing-node difference is exactly zero, has infinite loop gain. shift
    moves the phiC sample earlier by that many seconds; the fall of |dvE| at
    each sub-phase is checked only at the true samples.
    """
    time, vo, ve = data["time"], data["vo"], data["ve"]
    first = list(first[1:])
    second = list(second[1:])
    first[2] -= shift
    second[2] -= shift

    def difference(values, which):
        return value_at(time, values, first[which]) - value_at(time, values, second[which])

    dvo = [difference(vo, which) for which in (0, 1, 2)]
    dve = [difference(ve, which) for which in (0, 1, 2)]

    step = 10.0 ** (STEP_DB / 20.0)
    if not shift:
        for earlier, later, name in ((dve[0], dve[1], "end of phiA to end of phiB"),
                                     (dve[1], dve[2], "end of phiB to the phiC sample")):
            if later != 0.0 and abs(earlier) < step * abs(later):
                raise MeasurementError(
                    f"|dvE| falls only {_db(abs(earlier) / abs(later)):.1f} dB from {name}, "
                    f"at least {STEP_DB} dB needed")

    gains = [math.inf if error == 0.0 else None for error in dve]
    if None in gains:
        if dvo[0] == dvo[2]:
            raise MeasurementError("vO did not move from the end of phiA to phiC, beta is undefined")
        beta = (dve[0] - dve[2]) / (dvo[0] - dvo[2])
        if not 0.0 < beta < 1.0:
            raise MeasurementError(
                f"feedback factor {beta:.4g} outside 0 to 1, check the polarity of vO and vE")
        gains = [abs(beta * output / error) if gain is None else gain
                 for gain, output, error in zip(gains, dvo, dve)]
    ta, t1, teff = gains
    return {"teff_db": _db(teff), "t1_db": _db(t1), "ta_db": _db(ta)}


def loop_gain(data):
    """Loop gains in dB of the 0.4 V pair: teff_db, t1_db after one iteration, ta_db."""
    first, second = amplification_samples(data)
    return pair_gains(data, first, second)


def _check_step(data, samples, group):
    """The three amplifications of a step must reach +v, -v, +v at the phiC sample."""
    time, vo = data["time"], data["vo"]
    levels = [value_at(time, vo, sample[3]) for sample in samples]
    size = abs(levels[0])
    signs = [math.copysign(1.0, level) for level in levels]
    if signs != [1.0, -1.0, 1.0] or any(abs(abs(level) - size) > 0.1 * size for level in levels):
        raise MeasurementError(
            f"step {group + 1} reaches {', '.join(f'{level:+.3f}' for level in levels)} V at the "
            f"phiC samples, expected +v, -v, +v")
    return size


def step_cases(data):
    """Teff of the six cases of three steps, each amplified as +v, -v, +v.

    Returns a list of (step_v, order, gains, drift_db), where gains is the
    case's pair_gains and drift_db |Teff at the sample - Teff DRIFT_NS
    earlier|.
    """
    samples = amplification_samples(data, 3 * STEPS)
    cases = []
    for group in range(STEPS):
        three = samples[3 * group:3 * group + 3]
        size = _check_step(data, three, group)
        for first, second, order in ((three[0], three[1], "+-"), (three[1], three[2], "-+")):
            gains = pair_gains(data, first, second)
            earlier = pair_gains(data, first, second, DRIFT_NS * 1e-9)["teff_db"]
            at_sample = gains["teff_db"]
            drift = 0.0 if at_sample == earlier else abs(at_sample - earlier)
            cases.append((size, order, gains, drift))
    return cases


def step_figures(data):
    """teff_db, the least of the six cases, with its t1_db and ta_db, the
    spread of the six and the worst drift."""
    cases = step_cases(data)
    least = min(cases, key=lambda case: case[2]["teff_db"])
    values = [case[2]["teff_db"] for case in cases]
    spread = max(values) - least[2]["teff_db"]
    figures = dict(least[2])
    figures["teff_spread_db"] = 0.0 if math.isnan(spread) else spread
    figures["teff_drift_db"] = max(case[3] for case in cases)
    figures["teff_step_v"] = least[0]
    return figures, cases


def phia_settling(data, count=2, which=None):
    """Return (settle_ns, overshoot_mv), the worst of the amplifications,
    or of those at the positions that which lists.

    settle_ns is the time from the start of phiA after which vO stays within
    SETTLE_V of its end-of-phiA value. overshoot_mv is the largest excursion
    of vO past that value in the direction of the step.
    """
    time, vo = data["time"], data["vo"]
    samples = amplification_samples(data, count)
    if which is not None:
        samples = [samples[position] for position in which]
    settle, overshoot = [], []
    for start, end, _, _ in samples:
        final = value_at(time, vo, end)
        step = final - value_at(time, vo, start)
        if abs(step) < 10 * SETTLE_V:
            raise MeasurementError(
                f"vO moves only {step * 1e3:.3g} mV in the phiA starting at {start * 1e9:.1f} ns")
        inside = (time >= start) & (time <= end)
        span_t = np.concatenate(([start], time[inside], [end]))
        span_v = np.concatenate(([value_at(time, vo, start)], vo[inside], [final]))
        last = np.nonzero(np.abs(span_v - final) > SETTLE_V)[0][-1]
        # crossing into the band, interpolated between the last sample outside and the next
        edge = final + math.copysign(SETTLE_V, span_v[last] - final)
        fraction = (span_v[last] - edge) / (span_v[last] - span_v[last + 1])
        settled = span_t[last] + fraction * (span_t[last + 1] - span_t[last])
        settle.append((settled - start) * 1e9)
        overshoot.append(max(0.0, float(np.max((span_v - final) * math.copysign(1.0, step)))) * 1e3)
    return max(settle), max(overshoot)


def analyse(folder):
    """Loop gains of the six cases and phiA settling of the run in residue.txt."""
    data = read_wrdata(os.path.join(folder, "residue.txt"), COLUMNS)
    figures, cases = step_figures(data)
    figures["phia_settle_ns"], figures["phia_overshoot_mv"] = phia_settling(data, 3 * STEPS)
    return figures, cases


def analyse_pair(folder):
    """Loop gains and phiA settling of the 0.4 V pair in residue.txt."""
    data = read_wrdata(os.path.join(folder, "residue.txt"), COLUMNS)
    figures = loop_gain(data)
    figures["phia_settle_ns"], figures["phia_overshoot_mv"] = phia_settling(data)
    return figures


def analyse_resolution(folder):
    """Teff of the 0.4 V pair in residue.txt against the run at ten times
    tighter tolerances in residue_tight.txt."""
    teff = loop_gain(read_wrdata(os.path.join(folder, "residue.txt"), COLUMNS))["teff_db"]
    teff_tight = loop_gain(read_wrdata(os.path.join(folder, "residue_tight.txt"), COLUMNS))["teff_db"]
    agreement = 0.0 if teff == teff_tight else abs(teff - teff_tight)
    return {"teff_db": teff, "teff_tight_db": teff_tight, "agreement_db": agreement}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    tight = "--tight" in argv
    argv = [argument for argument in argv if argument != "--tight"]
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("whiga.residue: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if tight:
            figures, cases = analyse_resolution(folder), []
        else:
            figures, cases = analyse(folder)
    except MeasurementError as error:
        print(f"whiga.residue: {error}", file=sys.stderr)
        return 1
    for size, order, gains, drift in cases:
        print(f"case {size:.2f} V {order}: teff {gains['teff_db']:.4g} dB, t1 {gains['t1_db']:.4g} dB, "
              f"ta {gains['ta_db']:.4g} dB, drift {drift:.3g} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

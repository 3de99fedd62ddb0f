"""Synthetic bench outputs with known answers, written in ngspice wrdata form."""

import math

import numpy as np

VDD = 1.8
EDGE = 0.2e-9
BETA = 0.46
LSB_V = 1.2 / 1024


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, table, fmt="% .8e", header=header, comments="")


def square(time, intervals):
    """0/VDD waveform, high in each (start, end) interval, with 200 ps edges."""
    points_t, points_v = [0.0], [0.0]
    for start, end in sorted(intervals):
        points_t += [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1] + 1.0)
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def grid(stop, step, intervals):
    corners = [edge + offset for start, end in intervals for edge in (start, end)
               for offset in (-EDGE / 2, EDGE / 2)]
    return np.unique(np.concatenate((np.arange(0.0, stop, step), corners)))


# residue bench: amplifications in slots 800 ns apart from 1200 ns on

FIRST_SLOT = 1200e-9
SLOT_PITCH = 800e-9
STEP_TARGETS = (0.3, -0.3, 0.3, 0.4, -0.4, 0.4, 0.5, -0.5, 0.5)


def residue_phases(count=2, swap_bc=False, phia_ns=187.5):
    ns = 1e-9
    phases = {"phia": [], "phib": [], "phic": [], "phir": [], "phi1e_next": []}
    for slot in FIRST_SLOT + SLOT_PITCH * np.arange(count):
        phi1 = (slot - 400 * ns + 12.5 * ns, slot)
        phases["phia"] += [phi1, (slot + 12.5 * ns, slot + 12.5 * ns + phia_ns * ns)]
        sub_b = (slot + 212.5 * ns, slot + 300 * ns)
        sub_c = (slot + 312.5 * ns, slot + 400 * ns)
        phases["phib"].append(sub_c if swap_bc else sub_b)
        phases["phic"].append(sub_b if swap_bc else sub_c)
        phases["phir"] += [phi1, (slot + 212.5 * ns, slot + 225 * ns),
                           (slot + 312.5 * ns, slot + 325 * ns)]
        phases["phi1e_next"].append((slot + 12.5 * ns, slot + 387.5 * ns))
    return phases


def residue_waves(path, targets, gains, ideal=False, swap_bc=False, flip_ve=False, phia_ns=187.5,
                  overshoot=None, tau=20e-9, tail=None):
    """Amplifications to the given residues, each with its own (ta_db,
    gain_b_db, gain_c_db).

    The loop gain at the end of phiA is exactly ta_db, and |vE| falls by
    gain_b_db in phiB and by gain_c_db in phiC. Each step of vO in phiA may
    overshoot by the given volts, decaying with tau from the first grid point
    of the step. tail = (amplification, amplitude_v, tau_s) adds
    amplitude exp(-(t - ts)/tau) to vE in that amplification's phiC, where ts
    is the phiC sample that whiga.residue takes.
    """
    ns = 1e-9
    count = len(targets)
    phases = residue_phases(count, swap_bc, phia_ns)
    intervals = [interval for name in phases for interval in phases[name]]
    stop = FIRST_SLOT + SLOT_PITCH * count
    # the phiC samples that whiga.residue takes, 0.3 ns ahead of the phi1e
    # edge, and 5 ns before them are points of the grid
    samples = FIRST_SLOT + SLOT_PITCH * np.arange(count) + (387.5 - 0.3) * ns
    time = np.union1d(grid(stop, 1 * ns, intervals), np.concatenate((samples, samples - 5 * ns)))
    columns = {"time": time}
    for name, pulses in phases.items():
        columns[name] = square(time, pulses)

    overshoot = overshoot or (0.0,) * count
    vo = np.zeros_like(time)
    ve = np.zeros_like(time)
    for number, (target, (ta_db, gain_b_db, gain_c_db), excess) in enumerate(zip(targets, gains, overshoot)):
        slot = FIRST_SLOT + SLOT_PITCH * number
        ta = 10 ** (ta_db / 20)
        gain_b, gain_c = 10 ** (gain_b_db / 20), 10 ** (gain_c_db / 20)
        error_a = 0.0 if ideal else -BETA * target / (ta + 1)
        levels = [(slot + 12.5 * ns, error_a),
                  (slot + 212.5 * ns, error_a / gain_b),
                  (slot + 312.5 * ns, error_a / gain_b / gain_c)]
        for position, (start, error) in enumerate(levels):
            end = levels[position + 1][0] if position + 1 < len(levels) else slot + 400 * ns
            inside = (time >= start + 5 * ns) & (time < end)
            ve[inside] = error
            if position == 2 and tail and tail[0] == number:
                ve[inside] += tail[1] * np.exp(-(time[inside] - samples[number]) / tail[2])
            vo[inside] = target + ve[inside] / BETA
            if position == 0 and excess:
                first = time[inside][0]
                vo[inside] += math.copysign(excess, target) * np.exp(-(time[inside] - first) / tau)
    columns["vo"] = vo
    columns["ve"] = -ve if flip_ve else ve
    write_wrdata(path, columns)


def residue_run(path, ta_db=30.0, gain_b_db=30.0, gain_c_db=30.0, **options):
    """Two amplifications (residue +0.4 V and -0.4 V) with equal loop gains,
    so T1 = (TA + 1) * GB - 1 and Teff = (TA + 1) * GB * GC - 1 exactly."""
    residue_waves(path, (0.4, -0.4), [(ta_db, gain_b_db, gain_c_db)] * 2, **options)
    ta = 10 ** (ta_db / 20)
    return (ta + 1) * 10 ** (gain_b_db / 20) * 10 ** (gain_c_db / 20) - 1


def step_error(gains):
    """Summing-node error at the phiC sample per volt of residue, over beta."""
    ta_db, gain_b_db, gain_c_db = gains
    return 1.0 / ((10 ** (ta_db / 20) + 1) * 10 ** (gain_b_db / 20) * 10 ** (gain_c_db / 20))


def steps_run(path, gains, **options):
    """Nine amplifications, residues of 0.3, 0.4 and 0.5 V each as +v, -v, +v,
    amplification k with gains[k].

    Returns Teff of the six cases in dB. A pair of opposite residues with
    phiC errors of v/Gi and v/Gj gives dvO = 2v - v (1/Gi + 1/Gj) and
    beta dvE = beta v (1/Gi + 1/Gj), so Teff = 2 / (1/Gi + 1/Gj) - 1.
    """
    residue_waves(path, STEP_TARGETS, gains, **options)
    expected = []
    for group in range(3):
        for first in (3 * group, 3 * group + 1):
            total = step_error(gains[first]) + step_error(gains[first + 1])
            expected.append(20 * math.log10(2 / total - 1))
    return expected


# convert bench: 18 frames of 4 us after ready

READY = 2e-6
FRAME = 4e-6


def ideal_code(vind):
    return int(np.clip(np.floor(vind / LSB_V + 512.5), 1, 1023))


def convert_run(path, inputs, codes=None, ivdda=0.5e-3, vdda=VDD, late_step=True, references=None):
    """One frame for each input; codes default to the ideal ones.

    Stage 1's phi1e is modelled as the controller makes it: a long pulse over
    slots 8, 9 and 0 and short ones in slots 2, 4 and 6. With late_step, vind
    moves to the next input in slot 6, after the input was sampled. references
    maps vrefp, vrefn and vcm to the power in W that each of those sources
    delivers (zero where not given).
    """
    ns = 1e-9
    codes = [ideal_code(value) for value in inputs] if codes is None else list(codes)
    slot = 400 * ns
    phi1e, valid, bit_levels, steps = [], [], [], []
    for frame, (value, code) in enumerate(zip(inputs, codes)):
        start = READY + frame * FRAME
        first = start - (slot if frame else 0.0) + 12.5 * ns
        phi1e.append((first, start + 2 * slot - 12.5 * ns))
        for n in (2, 4, 6):
            phi1e.append((start + (n + 1) * slot + 12.5 * ns, start + (n + 2) * slot - 12.5 * ns))
        code_time = start + FRAME - 12.5 * ns
        valid.append((start + FRAME, start + FRAME + slot))
        bit_levels.append((code_time, code))
        steps.append((start + (3.0e-6 if late_step else 3.7e-6), value))

    stop = READY + (len(inputs) + 1) * FRAME
    intervals = phi1e + valid
    time = grid(stop, 5 * ns, intervals + [(t, t + 1 * ns) for t, _ in bit_levels])
    columns = {"time": time}

    # vind holds each input from the slot-6 step of the frame before
    vind = np.full_like(time, inputs[0])
    for position, (when, _) in enumerate(steps[:-1]):
        vind[time >= when] = inputs[position + 1]
    columns["vind"] = vind
    columns["s1_phi1e"] = square(time, phi1e) * vdda / VDD
    columns["valid"] = square(time, valid) * vdda / VDD
    for bit in range(9, -1, -1):
        level = np.zeros_like(time)
        for when, code in bit_levels:
            level[time >= when] = VDD if (code >> bit) & 1 else 0.0
        columns[f"code{bit}"] = level * vdda / VDD
    columns["energy_vdda"] = vdda * ivdda * time
    for source in ("vrefp", "vrefn", "vcm"):
        columns[f"energy_{source}"] = (references or {}).get(source, 0.0) * time
    columns["vdda"] = np.full_like(time, vdda)
    write_wrdata(path, columns)
    return time


def steady_inputs(count=16, span=0.95 * 0.6):
    """Inputs on code centres from -span to +span, so an ideal line fits exactly."""
    codes = np.round(np.linspace(-span, span, count) / LSB_V)
    return list(codes * LSB_V)


def sine_with_noise(count, cycles, amplitude, noise_rms, seed=7):
    """Coherent sine plus noise of exactly noise_rms outside DC and the sine's bin."""
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    sine = amplitude * np.sin(2 * math.pi * cycles * n / count)
    spectrum = rng.normal(size=count // 2 + 1) + 1j * rng.normal(size=count // 2 + 1)
    spectrum[0] = 0.0
    spectrum[cycles] = 0.0
    spectrum[-1] = spectrum[-1].real
    noise = np.fft.irfft(spectrum, count)
    noise *= noise_rms / np.sqrt(np.mean(noise ** 2))
    return sine + noise

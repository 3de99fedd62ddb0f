"""Model testbench: the model's parameters from block runs at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import whiga.noise
from whiga import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# decks of the block runs, in the order they run
BLOCK_DECKS = ["model_blocks", "comparator", "stage_caps"]

VREF = 0.6
BOLTZMANN = 1.380649e-23

# sub-phase timing of the converter (ns): phiB and phiC settle after the
# 12.5 ns phiR pulse, and the next stage samples 12.5 ns before phiC ends
PHIA_NS = 187.5
PHIB_SETTLE_NS = 75.0
PHIC_SETTLE_NS = 62.5

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                         r"Unable to open input file|no such vector", re.M)
OWN_CELLS = re.compile(r"^\s*\.include\s+\S*/spice/whiga_\w+\.spice\s*$", re.M | re.I)


def figures(text):
    """Every 'name = number' line of text, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def deck_text(deck, header, netlist, root=ROOT):
    """A runnable deck: the bench deck's title, the corner's header, the
    cells, then the deck with $ROOT filled in and its own cell includes
    dropped, since the cells come from the netlist."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{deck} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    body = OWN_CELLS.sub("", body)
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"


def run_deck(name, folder, header, netlist, minutes=20):
    """Run bench/NAME.sp in folder/NAME and return its figures."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck_text(ROOT / "bench" / f"{name}.sp", header, netlist))
    with open(where / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                              stderr=subprocess.STDOUT, timeout=minutes * 60)
    text = (where / "run.log").read_text(errors="replace")
    if done.returncode != 0 or SPICE_ERROR.search(text):
        raise MeasurementError(f"the {name} run failed, see {where / 'run.log'}")
    return figures(text)


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise MeasurementError(f"the {where} run printed no {name}")
    return found[name]


def deficit_after_a(ta, fa):
    return 1.0 / (1.0 + ta) + ta / (1.0 + ta) * math.exp(-2.0 * math.pi * fa * PHIA_NS * 1e-9)


def settled(deficit, gain, unity, settle_ns):
    return deficit * (1.0 / (1.0 + gain) + gain / (1.0 + gain) * math.exp(-2.0 * math.pi * unity * settle_ns * 1e-9))


def parameters(loop, noise, comparator, caps, temp_c, seed=1):
    """The model's parameters from the block runs of one corner.

    The loop run gives each sub-phase's loop gain and unity-gain frequency,
    and MB's and MC's gate drives at the ends of phiB and phiC, referred to
    MA's at the end of phiA (the parts odd in the signal). A second-stage
    gate drive reaches the output with that sub-phase's second-stage gain,
    which is in the same ratio as its loop gain, so the deficit that phiB
    works on is drive_b TB/TA, and the one that phiC works on drive_c TC/TA.
    What the loop gains alone do not explain of these deficits is the step at
    the sub-phase's start (switch charge, phiR, the gates' common-mode step
    through the unequal sides), carried as hold_a and hold_b.
    """
    ta_db, tb_db, tc_db = (need(loop, f"t_{tag}_db", "loop") for tag in "abc")
    fa, fb, fc = (need(loop, f"ugf_{tag}_mhz", "loop") * 1e6 for tag in "abc")
    ta, tb, tc = (10.0 ** (value / 20.0) for value in (ta_db, tb_db, tc_db))
    drive_b = need(loop, "drive_b_ratio", "loop")
    drive_c = need(loop, "drive_c_ratio", "loop")

    deficit_a = deficit_after_a(ta, fa)
    deficit_b = drive_b * tb / ta
    deficit_c = drive_c * tc / ta
    hold_a = deficit_a - deficit_b
    left_b = settled(deficit_b, tb, fb, PHIB_SETTLE_NS)
    hold_b = (left_b - deficit_c) / deficit_b

    # the held figure carries the next stage's own kT/C, which the model adds at sampling
    held = need(noise, "held_uv", "noise") * 1e-6
    ktc = need(noise, "ktc_uv", "noise") * 1e-6
    if not held > ktc > 0:
        raise MeasurementError(f"held noise {held * 1e6:.4g} uV is not above the kT/C of {ktc * 1e6:.4g} uV")
    opamp_noise = math.sqrt(held ** 2 - ktc ** 2)

    high = need(comparator, "threshold_high_mv", "comparator") * 1e-3
    low = need(comparator, "threshold_low_mv", "comparator") * 1e-3
    cs = need(caps, "cs_ff", "stage_caps") * 1e-15
    cf = need(caps, "cf_ff", "stage_caps") * 1e-15
    if not (cs > 0 and cf > 0 and high > low):
        raise MeasurementError(f"block figures out of range: cs {cs}, cf {cf}, thresholds {high}, {low}")

    return {
        "vref": VREF, "temp_k": temp_c + 273.15,
        "s1_cs": cs, "s1_cf": cf, "s2_cs": cs, "s2_cf": cf,
        "s1_vth_hi": high, "s1_vth_lo": low, "s2_vth_hi": high, "s2_vth_lo": low,
        "ta_db": ta_db, "tb_db": tb_db, "tc_db": tc_db,
        "ugf_a_hz": fa, "ugf_b_hz": fb, "ugf_c_hz": fc,
        "hold_a": hold_a, "hold_b": hold_b,
        "opamp_noise_v": opamp_noise, "ktc_noise": 1, "seed": seed,
    }


def write_parameters(values, path):
    with open(path, "w") as out:
        for name, value in values.items():
            out.write(f"{name} {value:.10g}\n")


def model_figures(params, folder, plots=None):
    command = [sys.executable, "-m", "whiga.model", str(params), str(folder)]
    if plots:
        command += ["--plots", str(plots)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(folder).mkdir(parents=True, exist_ok=True)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (Path(folder) / "run.log").write_text(done.stdout + done.stderr + f"cpu_s = {seconds:.0f}\n")
    if done.returncode != 0:
        raise MeasurementError(f"the model failed: {done.stderr.strip()[-300:]}")
    return figures(done.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    plots = argv[argv.index("--plots") + 1] if "--plots" in argv else None
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not (header and netlist and temp):
        print("whiga.model_bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        blocks = {name: run_deck(name, folder, header, netlist) for name in BLOCK_DECKS}
        noise, _ = whiga.noise.analyse(folder / "model_blocks")
        values = parameters(blocks["model_blocks"], noise, blocks["comparator"], blocks["stage_caps"], float(temp))
        write_parameters(values, folder / "model.params")

        # the transistors' effective loop gain, only to compare, from the 0.4 V
        # pair whose amplitude the loop run's parameters come from
        run_deck("residue_pair", folder, header, netlist)
        from whiga.residue import analyse_pair
        transistor = analyse_pair(folder / "residue_pair")["teff_db"]

        model = model_figures(folder / "model.params", folder / "model", plots)
        for name in ("sndr_db", "inl_lsb", "teff_db"):
            need(model, name, "model")
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"whiga.model_bench: {error}", file=sys.stderr)
        return 1

    print(f"hold_a = {values['hold_a']:.6g}")
    print(f"hold_b = {values['hold_b']:.6g}")
    print(f"opamp_noise_uv = {values['opamp_noise_v'] * 1e6:.4g}")
    print(f"stage_gain = {1 + values['s1_cs'] / values['s1_cf']:.6g}")
    print(f"transistor_teff_db = {transistor:.4g}")
    print(f"model_teff_db = {model['teff_db']:.4g}")
    print(f"teff_error_db = {abs(model['teff_db'] - transistor):.4g}")
    for name in ("sndr_db", "inl_lsb", "dnl_lsb"):
        if name in model:
            print(f"{name} = {model[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

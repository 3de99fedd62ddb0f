import math
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from whiga import MeasurementError
from whiga import model
from whiga.linearity import dnl_lsb, inl_lsb, ramp_linearity, sine_figures

import synthetic

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL_10_BIT_AT_MINUS_1_DBFS = 6.02 * 10 + 1.76 - 1.0


def ramp_codes(transitions, per_code=16):
    """Codes of a fine ramp through a quantiser with the given transitions in LSB."""
    levels = np.arange(-4 * per_code, (1024 + 4) * per_code) / per_code + 0.5 / per_code
    return np.clip(np.searchsorted(transitions, levels), 1, 1023)


def ideal_transitions():
    return np.arange(1, 1024, dtype=float)


# histogram and spectrum

def test_ideal_quantiser_ramp_reads_no_error():
    codes, dnl, inl = ramp_linearity(ramp_codes(ideal_transitions()), min_hits=16)
    assert codes[0] == 2 and codes[-1] == 1022
    assert np.max(np.abs(dnl)) == pytest.approx(0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-12)


def test_missing_code_reads_minus_one():
    # code 400's width goes to code 401 (transitions[k] is the edge from k to k + 1)
    transitions = ideal_transitions()
    transitions[400] = transitions[399]
    codes, dnl, inl = ramp_linearity(ramp_codes(transitions))
    assert dnl[codes == 400][0] == pytest.approx(-1.0, abs=0.01)
    assert dnl[codes == 401][0] == pytest.approx(1.0, abs=0.01)
    assert dnl_lsb(ramp_codes(transitions)) == pytest.approx(1.0, abs=0.01)
    assert inl[codes == 401][0] == pytest.approx(-1.0, abs=0.01)
    assert inl_lsb(ramp_codes(transitions)) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_dnl_worst_of_two_in_either_order(wide, narrow):
    transitions = ideal_transitions()
    transitions[wide] += 0.3
    transitions[narrow - 1] += 0.6
    codes, dnl, _ = ramp_linearity(ramp_codes(transitions, per_code=64))
    assert dnl[codes == wide][0] == pytest.approx(0.3, abs=0.02)
    assert dnl[codes == wide + 1][0] == pytest.approx(-0.3, abs=0.02)
    assert dnl[codes == narrow][0] == pytest.approx(-0.6, abs=0.02)
    assert dnl[codes == narrow - 1][0] == pytest.approx(0.6, abs=0.02)
    assert dnl_lsb(ramp_codes(transitions, per_code=64)) == pytest.approx(0.6, abs=0.02)


def test_coarse_ramp_fails():
    with pytest.raises(MeasurementError, match="coarse"):
        ramp_linearity(ramp_codes(ideal_transitions(), per_code=8), min_hits=16)


def test_sine_of_known_snr():
    # 300 codes amplitude, 3 codes rms: 10 log10(45000 / 9) = 36.99 dB
    samples = synthetic.sine_with_noise(4096, 2039, 300.0, 3.0)
    figures = sine_figures(samples)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(45000 / 9), abs=1e-6)
    assert figures["enob_bits"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)
    assert figures["fundamental_bin"] == 2039
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(300 / 512), abs=1e-6)


def test_sine_spur_sets_sfdr():
    n = np.arange(4096)
    samples = 400 * np.sin(2 * math.pi * 1021 * n / 4096) + 4 * np.sin(2 * math.pi * 7 * n / 4096)
    figures = sine_figures(samples)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)


def test_ideal_10_bit_quantiser_sine():
    n = np.arange(4096)
    amplitude = 512 * 10 ** (-1 / 20)
    codes = np.clip(np.round(512 + amplitude * np.sin(2 * math.pi * 2039 * n / 4096 + 0.1)), 1, 1023)
    figures = sine_figures(codes)
    assert figures["sndr_db"] == pytest.approx(IDEAL_10_BIT_AT_MINUS_1_DBFS, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-1.0, abs=0.01)


# runner, with a stand-in for the harness

FAKE = """\
#!{python}
import sys
import numpy as np
options = dict(a[1:].split("=", 1) for a in sys.argv[1:])
record, out = options["record"], options["out"]
rng = np.random.default_rng(3)
lsb = 1.2 / 1024
if record == "ramp":
    vin = -0.6 - 4 * lsb + (np.arange(1032 * 18) + 0.5) * lsb / 18
else:
    n = np.arange(4096)
    vin = 0.6 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 2039 * n / 4096)
noise = {noise} * rng.standard_normal(vin.size) if record == "sine" else 0.0
codes = np.clip(np.floor((vin + noise) / lsb + 512.5), 1, 1023).astype(int)
with open(out, "w") as f:
    for i, (v, c) in enumerate(zip(vin, codes)):
        f.write(f"{{i}} {{2.8e-6 + 4e-6 * i:.12e}} {{v:.12e}} {{c}}\\n")
{tamper}
print(f"conversions = {{codes.size}}")
print("teff_db = 125.292")
sys.exit({status})
"""


def fake_binary(tmp_path, noise=0.0, tamper="", status=0):
    path = tmp_path / "fake_model"
    path.write_text(FAKE.format(python=sys.executable, noise=noise, tamper=textwrap.dedent(tamper),
                                status=status))
    path.chmod(0o755)
    return path


def run_runner(tmp_path, binary, capsys):
    status = model.main([str(CASES / "model_ideal.params"), str(tmp_path / "run"), "--binary", str(binary)])
    return status, capsys.readouterr()


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_runner_on_an_ideal_quantiser(tmp_path, capsys):
    status, output = run_runner(tmp_path, fake_binary(tmp_path), capsys)
    assert status == 0, output.err
    figures = printed(output.out)
    assert figures["sndr_db"] == pytest.approx(IDEAL_10_BIT_AT_MINUS_1_DBFS, abs=0.3)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["teff_db"] == pytest.approx(125.292)


def test_runner_sine_of_known_noise(tmp_path, capsys):
    # 1.5 mV rms on 0.5348 V amplitude, with the quantiser's LSB^2/12 added
    lsb = 1.2 / 1024
    noise = 1.5e-3
    expected = 10 * math.log10((0.6 * 10 ** (-1 / 20)) ** 2 / 2 / (noise ** 2 + lsb ** 2 / 12))
    status, output = run_runner(tmp_path, fake_binary(tmp_path, noise=noise), capsys)
    assert status == 0, output.err
    assert printed(output.out)["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_runner_writes_the_plots(tmp_path, capsys):
    binary = fake_binary(tmp_path)
    status = model.main([str(CASES / "model_ideal.params"), str(tmp_path / "run"), "--binary", str(binary),
                         "--plots", str(tmp_path / "plots")])
    assert status == 0, capsys.readouterr().err
    for name in ("model_inl_dnl.png", "model_spectrum.png"):
        assert (tmp_path / "plots" / name).stat().st_size > 10000


@pytest.mark.parametrize("tamper, message", [
    ("lines = open(out).readlines()\nopen(out, 'w').writelines(lines[:-10])\n", "expected"),
    ("lines = open(out).readlines()\nlines[40] = '40 garbled\\n'\nopen(out, 'w').writelines(lines)\n", "line 41"),
    ("lines = open(out).readlines()\ndel lines[40]\nopen(out, 'w').writelines(lines)\n", "index"),
    ("import os\nos.remove(out)\n", "missing"),
])
def test_runner_refuses_a_damaged_record(tmp_path, capsys, tamper, message):
    status, output = run_runner(tmp_path, fake_binary(tmp_path, tamper=tamper), capsys)
    assert status != 0
    assert message in output.err
    assert "sndr_db" not in output.out


def test_runner_fails_when_the_model_fails(tmp_path, capsys):
    status, output = run_runner(tmp_path, fake_binary(tmp_path, status=3), capsys)
    assert status != 0
    assert "exited with 3" in output.err
    assert "sndr_db" not in output.out


def test_runner_fails_without_a_binary(tmp_path, capsys):
    status, output = run_runner(tmp_path, tmp_path / "none", capsys)
    assert status != 0 and "missing" in output.err


# the model itself, built by make build

def harness():
    assert model.BINARY.is_file(), "build/model/tb_whiga_model missing: run make build"
    return model.BINARY


@pytest.mark.parametrize("case, message", [
    ("model_missing_name.params", "hold_b missing"),
    ("model_garbled.params", "1e12Hz is not a number"),
    ("model_unknown_name.params", "unknown parameter hold_b_rel"),
    ("no_such_file.params", "cannot open"),
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, case, message):
    result = subprocess.run([str(harness()), f"+params={CASES / case}", "+record=sine",
                             f"+out={tmp_path / 'sine.txt'}"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "teff_db" not in result.stdout


def test_model_on_ideal_parameters(tmp_path, capsys):
    status = model.main([str(CASES / "model_ideal.params"), str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = printed(output.out)
    assert figures["sndr_db"] == pytest.approx(IDEAL_10_BIT_AT_MINUS_1_DBFS, abs=0.3)
    assert figures["inl_lsb"] < 0.05 and figures["dnl_lsb"] < 0.05
    assert figures["teff_db"] > 300


def teff_from_the_equations(ta_db, tb_db, tc_db, ugf_a, ugf_b, ugf_c, hold_a, hold_b):
    # phiA 187.5 ns; phiB and phiC settle from the fall of phiR, 75 ns to the
    # end of phiB and 62.5 ns to the next stage's sampling edge
    def settle(deficit, db, ugf, t):
        gain = 10 ** (db / 20)
        return deficit * (1 / (1 + gain) + gain / (1 + gain) * math.exp(-2 * math.pi * ugf * t))
    deficit_a = settle(1.0, ta_db, ugf_a, 187.5e-9) - hold_a
    deficit_b = settle(deficit_a, tb_db, ugf_b, 75e-9) - hold_b * deficit_a
    deficit_c = settle(deficit_b, tc_db, ugf_c, 62.5e-9)
    return 20 * math.log10(1 / abs(deficit_c) - 1)


def test_model_teff_follows_the_equations(tmp_path):
    expected = teff_from_the_equations(56.6, 50.8, 48.5, 18.7e6, 18.1e6, 18.0e6, 0.004, 0.05)
    assert expected == pytest.approx(125.29, abs=0.01)
    result = subprocess.run([str(harness()), f"+params={CASES / 'model_tt_example.params'}", "+record=sine",
                             f"+out={tmp_path / 'sine.txt'}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    teff = float(re.search(r"^teff_db = (\S+)$", result.stdout, re.M).group(1))
    assert teff == pytest.approx(expected, abs=0.005)


def test_model_hold_sign_matters(tmp_path):
    # hold_a of the other sign leaves a larger deficit after phiA
    params = (CASES / "model_tt_example.params").read_text().replace("hold_a 0.004", "hold_a -0.004")
    case = tmp_path / "hold.params"
    case.write_text(params)
    expected = teff_from_the_equations(56.6, 50.8, 48.5, 18.7e6, 18.1e6, 18.0e6, -0.004, 0.05)
    result = subprocess.run([str(harness()), f"+params={case}", "+record=sine",
                             f"+out={tmp_path / 'sine.txt'}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    teff = float(re.search(r"^teff_db = (\S+)$", result.stdout, re.M).group(1))
    assert teff == pytest.approx(expected, abs=0.005)
    assert abs(teff - 125.29) > 1.0


# the noise generator gives one stream in both simulators

def test_noise_stream_is_the_same_in_icarus_and_verilator(tmp_path):
    assert shutil.which("iverilog") and shutil.which("verilator"), "Icarus or Verilator missing"
    sources = [str(ROOT / "model" / "whiga_model_pkg.sv"), str(ROOT / "tests" / "tb_model_noise.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "noise.vvp"), "-s", "tb_model_noise"] + sources,
                   check=True, capture_output=True, text=True)
    icarus = subprocess.run(["vvp", "-n", str(tmp_path / "noise.vvp")], check=True, capture_output=True,
                            text=True, timeout=120).stdout
    subprocess.run(["verilator", "--binary", "-j", "2", "--Mdir", str(tmp_path / "obj"), "-o", "noise",
                    "--top-module", "tb_model_noise"] + sources, check=True, capture_output=True, text=True)
    verilator = subprocess.run([str(tmp_path / "obj" / "noise")], check=True, capture_output=True,
                               text=True, timeout=120).stdout
    draws = re.findall(r"^stream \d draw \d = (.*)$", icarus, re.M)
    assert len(draws) == 8
    assert draws == re.findall(r"^stream \d draw \d = (.*)$", verilator, re.M)
    assert len(set(draws)) == 8
    figures = printed(icarus)
    assert figures["mean"] == pytest.approx(0.0, abs=0.01)
    assert figures["rms"] == pytest.approx(1.0, abs=0.01)

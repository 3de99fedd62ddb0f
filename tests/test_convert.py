import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from whiga import MeasurementError
from whiga.convert import COLUMNS, analyse, conversions, power_mw
from whiga.wrdata import read_wrdata

import synthetic

WAKE_INPUT = 0.2137


def inputs():
    return [WAKE_INPUT] + synthetic.steady_inputs() + [WAKE_INPUT]


def ideal_codes():
    return [synthetic.ideal_code(value) for value in inputs()]


def test_codes_and_inputs_of_each_conversion(tmp_path):
    path = tmp_path / "convert.txt"
    synthetic.convert_run(path, inputs())
    times, read_inputs, codes = conversions(read_wrdata(path, COLUMNS))
    assert codes.tolist() == ideal_codes()
    assert read_inputs == pytest.approx(inputs(), abs=1e-12)
    assert np.diff(times) == pytest.approx(np.full(17, synthetic.FRAME))


def test_input_is_taken_where_stage_1_sampled_it(tmp_path):
    # vind steps to the next input in slot 6, before the last short phi1e
    path = tmp_path / "convert.txt"
    synthetic.convert_run(path, inputs(), late_step=True)
    _, read_inputs, _ = conversions(read_wrdata(path, COLUMNS))
    assert read_inputs[1] == pytest.approx(inputs()[1], abs=1e-12)


def test_ideal_run(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", inputs())
    figures = analyse(tmp_path / "convert.txt")[0]
    assert figures["code_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["wake_error_lsb"] == 0
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_code_error_in_either_order(tmp_path, first, second):
    codes = ideal_codes()
    codes[5] += first
    codes[11] += second
    synthetic.convert_run(tmp_path / "convert.txt", inputs(), codes)
    assert analyse(tmp_path / "convert.txt")[0]["code_error_lsb"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("shift", [3, -3])
def test_wake_error_either_way(tmp_path, shift):
    codes = ideal_codes()
    codes[0] += shift
    synthetic.convert_run(tmp_path / "convert.txt", inputs(), codes)
    figures = analyse(tmp_path / "convert.txt")[0]
    assert figures["wake_error_lsb"] == 3
    assert figures["code_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_bits_are_read_against_half_of_vdda(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", inputs(), ivdda=1e-3, vdda=1.62)
    figures, _, _, codes = analyse(tmp_path / "convert.txt")
    assert codes.tolist() == ideal_codes()
    assert figures["power_mw"] == pytest.approx(1.62, rel=1e-9)


def test_power_counts_only_the_window():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where((time > 2e-6) & (time < 8e-6), 0.5e-3, 2e-3)
    power = 1.8 * current
    energy = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(time))))
    data = {"time": time, "energy_vdda": energy, "vdda": np.full_like(time, 1.8)}
    assert power_mw(data, 3e-6, 7e-6, "energy_vdda") == pytest.approx(0.9, rel=1e-9)
    assert power_mw(data, 0, 10e-6, "energy_vdda") == pytest.approx(
        1.8 * (0.6 * 0.5 + 0.4 * 2), rel=0.01)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    data = {"time": time, "energy_vdda": time.copy(), "vdda": np.ones(11)}
    with pytest.raises(MeasurementError, match="outside"):
        power_mw(data, 0.5e-6, 2e-6, "energy_vdda")


def test_power_adds_every_source(tmp_path):
    # VREFN sinks current, so its source delivers negative power; it still counts
    references = {"vrefp": 0.12e-3, "vrefn": -0.05e-3, "vcm": 0.02e-3}
    synthetic.convert_run(tmp_path / "convert.txt", inputs(), references=references)
    figures = analyse(tmp_path / "convert.txt")[0]
    assert figures["power_vdda_mw"] == pytest.approx(0.9, rel=1e-9)
    assert figures["power_vrefp_mw"] == pytest.approx(0.12, rel=1e-9)
    assert figures["power_vrefn_mw"] == pytest.approx(-0.05, rel=1e-9)
    assert figures["power_vcm_mw"] == pytest.approx(0.02, rel=1e-9)
    assert figures["power_mw"] == pytest.approx(0.9 + 0.12 + 0.05 + 0.02, rel=1e-9)


def test_seventeen_conversions_fail(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", inputs()[:17])
    with pytest.raises(MeasurementError, match="17 conversions"):
        analyse(tmp_path / "convert.txt")


def test_swapped_input_polarity_fails(tmp_path):
    swapped = [-value for value in inputs()]
    synthetic.convert_run(tmp_path / "convert.txt", swapped, ideal_codes())
    with pytest.raises(MeasurementError, match="fall"):
        analyse(tmp_path / "convert.txt")


def post(folder):
    return subprocess.run([sys.executable, "-m", "whiga.convert"], capture_output=True, text=True,
                          cwd=Path(__file__).parents[1], env={"SIGNOFF_DIR": str(folder)})


def test_post_script_prints_figures(tmp_path):
    codes = ideal_codes()
    codes[8] += 1
    codes[-1] -= 2
    synthetic.convert_run(tmp_path / "convert.txt", inputs(), codes)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["code_error_lsb"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["wake_error_lsb"]) == 2
    assert float(figures["power_mw"]) == pytest.approx(0.9, rel=1e-3)


def test_post_script_fails_on_a_missing_file(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "convert.txt" in result.stderr


@pytest.mark.parametrize("column, garbled", [("energy_vdda", "energy_vdd "),
                                             ("energy_vcm", "energy_vcx")])
def test_post_script_fails_on_a_missing_column(tmp_path, column, garbled):
    synthetic.convert_run(tmp_path / "convert.txt", inputs())
    text = (tmp_path / "convert.txt").read_text().replace(column, garbled, 1)
    (tmp_path / "convert.txt").write_text(text)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert column in result.stderr


# the worst-step testbench: the wake input, six inputs, the wake input again
SHORT_STEADY = [-425 * synthetic.LSB_V, 338 * synthetic.LSB_V, -486 * synthetic.LSB_V,
                425 * synthetic.LSB_V, -338 * synthetic.LSB_V, 486 * synthetic.LSB_V]


def short_inputs():
    return [WAKE_INPUT] + SHORT_STEADY + [WAKE_INPUT]


def short_ideal_codes():
    return [synthetic.ideal_code(value) for value in short_inputs()]


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_short_run_worst_error_in_either_order(tmp_path, first, second):
    codes = short_ideal_codes()
    codes[1] += first
    codes[4] += second
    codes[-1] += 1
    synthetic.convert_run(tmp_path / "convert.txt", short_inputs(), codes)
    figures, _, inputs, read_codes = analyse(tmp_path / "convert.txt", 8)
    assert read_codes.tolist() == codes
    assert inputs == pytest.approx(short_inputs(), abs=1e-12)
    assert figures["code_error_lsb"] == pytest.approx(3.0, abs=1e-6)
    assert figures["wake_error_lsb"] == 1


def test_short_run_power_ends_at_the_last_steady_conversion(tmp_path):
    # VDDA draws 0.5 mA until just after the seventh valid edge and 2 mA later
    time = synthetic.convert_run(tmp_path / "convert.txt", short_inputs())
    last_steady = synthetic.READY + 7 * synthetic.FRAME + 5e-9
    energy = 1.8 * (0.5e-3 * np.minimum(time, last_steady) + 2e-3 * np.maximum(time - last_steady, 0.0))
    names = (tmp_path / "convert.txt").read_text().splitlines()[0].split()
    table = np.loadtxt(tmp_path / "convert.txt", skiprows=1)
    table[:, names.index("energy_vdda")] = energy
    synthetic.write_wrdata(tmp_path / "convert.txt", dict(zip(names, table.T)))
    assert analyse(tmp_path / "convert.txt", 8)[0]["power_vdda_mw"] == pytest.approx(0.9, rel=1e-6)


def test_short_run_read_as_the_full_testbench_fails(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", short_inputs())
    with pytest.raises(MeasurementError, match="8 conversions, expected 18"):
        analyse(tmp_path / "convert.txt")


def test_short_run_with_a_conversion_missing_fails(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", short_inputs()[:7])
    with pytest.raises(MeasurementError, match="7 conversions, expected 8"):
        analyse(tmp_path / "convert.txt", 8)


def test_too_few_conversions_asked_for_fails(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", short_inputs()[:4])
    with pytest.raises(MeasurementError, match="at least 5"):
        analyse(tmp_path / "convert.txt", 4)


def short_post(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "whiga.convert", *arguments], capture_output=True,
                          text=True, cwd=Path(__file__).parents[1], env={"SIGNOFF_DIR": str(folder)})


def test_post_script_takes_the_number_of_conversions(tmp_path):
    codes = short_ideal_codes()
    codes[2] -= 2
    synthetic.convert_run(tmp_path / "convert.txt", short_inputs(), codes)
    result = short_post(tmp_path, "--conversions", "8")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["code_error_lsb"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["wake_error_lsb"]) == 0
    assert "conversion  8" in result.stderr


@pytest.mark.parametrize("arguments", [["--conversions", "eight"], ["--conversions"],
                                       ["--conversions", "18"], ["--conversions", "4"]])
def test_post_script_fails_on_a_wrong_number_of_conversions(tmp_path, arguments):
    synthetic.convert_run(tmp_path / "convert.txt", short_inputs())
    result = short_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "conversions" in result.stderr

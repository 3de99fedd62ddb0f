import numpy as np
import pytest

from whiga import MeasurementError
from whiga.transfer import analyse, main, offset_and_gain

import synthetic

LSB = synthetic.LSB_V
WAKE_INPUT = 0.2137


def line(offset_lsb=0.0, gain=1.0):
    inputs = np.linspace(-0.57, 0.57, 16)
    return inputs, 512 + offset_lsb + gain * inputs / LSB


def test_ideal_line_has_neither():
    figures = offset_and_gain(*line())
    assert figures["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_known_offset_and_gain():
    figures = offset_and_gain(*line(offset_lsb=3.0, gain=1.01))
    assert figures["offset_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figures["gain_error_lsb"] == pytest.approx(10.24, abs=1e-9)


@pytest.mark.parametrize("offset, gain", [(-2.5, 0.98), (2.5, 1.02), (-2.5, 1.02), (2.5, 0.98)])
def test_signs_follow_the_codes(offset, gain):
    figures = offset_and_gain(*line(offset_lsb=offset, gain=gain))
    assert figures["offset_lsb"] == pytest.approx(offset, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=1e-9)
    assert figures["gain_error_lsb"] == pytest.approx((gain - 1) * 1024, abs=1e-9)


def test_only_the_end_pairs_set_the_line():
    inputs, codes = line()
    codes[3] += 4.0
    codes[-1] += 2.0
    figures = offset_and_gain(inputs, codes)
    assert figures["offset_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert figures["gain_error_lsb"] == pytest.approx(2.0 * 1.2 / 1.14, abs=1e-9)


def test_falling_codes_fail():
    inputs, codes = line()
    with pytest.raises(MeasurementError, match="fall"):
        offset_and_gain(inputs, codes[::-1])


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_value_that_is_not_finite_fails(bad):
    inputs, codes = line()
    codes[5] = bad
    with pytest.raises(MeasurementError, match="not finite"):
        offset_and_gain(inputs, codes)


def test_too_few_or_unequal_pairs_fail():
    inputs, codes = line()
    with pytest.raises(MeasurementError):
        offset_and_gain(inputs[:2], codes[:2])
    with pytest.raises(MeasurementError):
        offset_and_gain(inputs, codes[:-1])


def convert_inputs():
    return [WAKE_INPUT] + synthetic.steady_inputs() + [WAKE_INPUT]


@pytest.mark.parametrize("shift", [2, -2])
def test_convert_run_with_shifted_codes(tmp_path, shift):
    inputs = convert_inputs()
    codes = [synthetic.ideal_code(value) + shift for value in inputs]
    synthetic.convert_run(tmp_path / "convert.txt", inputs, codes)
    figures = analyse(tmp_path / "convert.txt")
    assert figures["offset_lsb"] == pytest.approx(shift, abs=1e-6)
    assert figures["gain_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["codes_off_ideal"] == 16


def test_convert_run_of_an_ideal_quantiser(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", convert_inputs())
    figures = analyse(tmp_path / "convert.txt")
    assert figures["offset_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["codes_off_ideal"] == 0


def test_garbled_convert_file_fails(tmp_path):
    path = tmp_path / "convert.txt"
    synthetic.convert_run(path, convert_inputs())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 41"):
        analyse(path)


def test_missing_conversion_fails(tmp_path):
    synthetic.convert_run(tmp_path / "convert.txt", convert_inputs()[:-1])
    with pytest.raises(MeasurementError, match="17 conversions"):
        analyse(tmp_path / "convert.txt")


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err

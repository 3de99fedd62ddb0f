import numpy as np
import pytest

from whiga import MeasurementError
from whiga import dnl


def test_probe_inputs_quarter_lsb_around_centre():
    inputs = dnl.probe_inputs(0.075)
    assert len(inputs) == 9
    assert inputs[4] == pytest.approx(0.075)
    assert np.diff(inputs) == pytest.approx([dnl.LSB / 4] * 8)


def test_deck_replaces_inputs_and_run_length():
    convert = (dnl.Path(__file__).parents[1] / "bench" / "convert.sp").read_text()
    text = dnl.deck(convert, "p75", [0.01, 0.02])
    assert text.startswith("whiga dnl_p75:")
    assert "+ 8.95u 0.905000" in text and "+ 12.95u 0.910000" in text
    assert "+ 8.95u 0.895000" in text and "+ 12.95u 0.890000" in text
    assert "tran 2.5n 14.20u" in text
    assert "1.18500" not in text


def test_deck_without_input_sources_fails():
    with pytest.raises(MeasurementError):
        dnl.deck("whiga convert: x\ntran 2.5n 74.2u\n", "zero", [0.0])


def test_transitions_in_both_orders():
    rising = dnl.transitions([0.0, 1.0, 2.0, 3.0], [5, 5, 6, 7])
    assert rising == [(1.5, 5, 6), (2.5, 6, 7)]
    assert dnl.transitions([3.0, 2.0, 1.0, 0.0], [7, 6, 5, 5]) == rising


def test_model_code_nearest_and_out_of_range():
    assert dnl.model_code([0.0, 0.1, 0.2], [10, 11, 12], 0.14) == 11
    with pytest.raises(MeasurementError):
        dnl.model_code([0.0, 0.1], [10, 11], 0.3)


def test_quiet_turns_both_noise_sources_off(tmp_path):
    source = tmp_path / "in.params"
    source.write_text("vref 0.6\nopamp_noise_v 5e-4\nktc_noise 1\nseed 3\n")
    dnl.quiet(source, tmp_path / "out.params")
    assert (tmp_path / "out.params").read_text() == "vref 0.6\nopamp_noise_v 0\nktc_noise 0\nseed 3\n"


def test_quiet_without_noise_parameters_fails(tmp_path):
    source = tmp_path / "in.params"
    source.write_text("vref 0.6\n")
    with pytest.raises(MeasurementError):
        dnl.quiet(source, tmp_path / "out.params")


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "probe.csv"
    path.write_text("vin;code\n0.1;4\n")
    with pytest.raises(MeasurementError):
        dnl.read_probe(path)

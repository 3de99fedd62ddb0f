import math
import shutil
from pathlib import Path

import pytest

from whiga import MeasurementError
from whiga import noise

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "noise_known"

# the known case: generators of 150 uV flicker and 200, 100, 80 and 20 uV white
FLICKER = 150e-6
WHITE = math.sqrt(200e-6 ** 2 + 100e-6 ** 2 + 80e-6 ** 2 + 20e-6 ** 2)
HELD = math.hypot(FLICKER, WHITE)
KTC_27C = math.sqrt(2 * 1.380649e-23 * 300.15 / 0.6e-12)


def case_folder(tmp_path, held=None, without=None):
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    if held:
        shutil.copy(CASES / held, folder / noise.HELD)
    if without:
        (folder / without).unlink()
    return folder


def test_referral_factors():
    assert noise.WHITE_FACTOR == pytest.approx((1 - 0.25 ** 8) / 3, rel=1e-12)
    assert noise.WHITE_FACTOR == pytest.approx(0.33333, rel=1e-4)
    # (1/2 + 1/8 + 1/32 + 1/128)^2 + (1/4 + 1/16 + 1/64 + 1/256)^2
    assert noise.FLICKER_FACTOR == pytest.approx(0.6640625 ** 2 + 0.33203125 ** 2, rel=1e-12)
    assert noise.FLICKER_FACTOR == pytest.approx(0.5512, abs=1e-4)


def test_referral_white_is_a_third_not_a_quarter():
    held = 300e-6
    referred = noise.input_referred(0.0, held, 0.0)
    assert referred == pytest.approx(held * math.sqrt(0.3333283), rel=1e-6)
    assert referred != pytest.approx(held / 2, rel=0.05)
    assert referred != pytest.approx(held, rel=0.05)
    assert referred != pytest.approx(held / 4, rel=0.05)


def test_referral_flicker_is_coherent():
    held = 300e-6
    flicker = noise.input_referred(0.0, 0.0, held)
    white = noise.input_referred(0.0, held, 0.0)
    assert flicker == pytest.approx(held * math.sqrt(0.5512238), rel=1e-6)
    assert flicker / white == pytest.approx(math.sqrt(0.5512238 / 0.3333283), rel=1e-6)


def test_referral_ktc_passes_unscaled():
    assert noise.input_referred(117e-6, 0.0, 0.0) == pytest.approx(117e-6, rel=1e-12)
    total = noise.input_referred(117e-6, 240e-6, 150e-6)
    assert total == pytest.approx(math.sqrt(117e-6 ** 2 + 240e-6 ** 2 * 0.3333283 + 150e-6 ** 2 * 0.5512238),
                                  rel=1e-6)


def test_ktc_expected_follows_temperature():
    assert noise.ktc_expected(27.0) == pytest.approx(117.53e-6, rel=1e-4)
    assert noise.ktc_expected(85.0) == pytest.approx(128.38e-6, rel=1e-4)
    assert noise.ktc_expected(-40.0) == pytest.approx(103.59e-6, rel=1e-4)


def test_known_answer():
    figures, shares = noise.analyse(KNOWN)
    assert figures["held_uv"] == pytest.approx(HELD * 1e6, rel=1e-9)
    assert figures["held_flicker_uv"] == pytest.approx(150.0, rel=1e-9)
    assert figures["held_white_uv"] == pytest.approx(WHITE * 1e6, rel=1e-9)
    assert figures["ktc_uv"] == pytest.approx(117.0, rel=1e-9)
    assert figures["ktc_error_pct"] == pytest.approx(abs(117e-6 / KTC_27C - 1) * 100, rel=1e-6)
    assert figures["bound_change_pct"] == pytest.approx(abs(282e-6 / HELD - 1) * 100, rel=1e-6)
    assert figures["ktc_bound_change_pct"] == pytest.approx(abs(117.1 / 117 - 1) * 100, rel=1e-6)
    referred = math.sqrt(117e-6 ** 2 + WHITE ** 2 * 0.3333283 + FLICKER ** 2 * 0.5512238)
    assert figures["input_noise_uv"] == pytest.approx(referred * 1e6, rel=1e-6)


def test_known_breakdown_by_device():
    _, shares = noise.analyse(KNOWN)
    devices = [device for _, _, device in shares]
    assert devices == ["xamp.x1", "xnext.xtpp", "xamp.x68.x0", "rvrefp"]
    share, flicker, _ = shares[0]
    assert share == pytest.approx((150e-6 ** 2 + 200e-6 ** 2) / HELD ** 2, rel=1e-9)
    assert flicker == pytest.approx(150e-6 ** 2 / HELD ** 2, rel=1e-9)
    assert sum(share for share, _, _ in shares) == pytest.approx(1.0, rel=1e-9)


def test_breakdown_does_not_follow_file_order(tmp_path):
    _, shares = noise.analyse(case_folder(tmp_path, held="noise_held_reordered.raw"))
    assert [device for _, _, device in shares][:2] == ["xamp.x1", "xnext.xtpp"]


def test_breakdown_follows_swapped_values(tmp_path):
    figures, shares = noise.analyse(case_folder(tmp_path, held="noise_held_swapped.raw"))
    assert [device for _, _, device in shares][:2] == ["xnext.xtpp", "xamp.x1"]
    assert figures["held_flicker_uv"] == 0.0


def test_generators_skip_device_totals_and_input_noise():
    values = noise.read_raw(KNOWN / noise.HELD)
    found = noise.generators(values)
    assert set(found) == {
        "m.xamp.x1.msky130_fd_pr__nfet_01v8.1overf", "m.xamp.x1.msky130_fd_pr__nfet_01v8.id",
        "m.xamp.x1.msky130_fd_pr__nfet_01v8.rd", "m.xnext.xtpp.msky130_fd_pr__nfet_01v8.1overf",
        "m.xnext.xtpp.msky130_fd_pr__nfet_01v8.id", "r.xamp.x68.x0.rbody_1overf",
        "r.xamp.x68.x0.rbody_thermal", "rvrefp_1overf", "rvrefp_thermal"}
    assert found["rvrefp_thermal"] == ("rvrefp", pytest.approx(20e-6))


def test_sum_within_tolerance_passes(tmp_path):
    figures, _ = noise.analyse(case_folder(tmp_path, held="noise_held_within.raw"))
    assert figures["held_uv"] == pytest.approx(HELD * 1.004e6, rel=1e-9)


@pytest.mark.parametrize("held", [
    "noise_held_unbalanced.raw", "noise_held_garbled.raw", "noise_held_nan.raw",
    "noise_held_truncated.raw", "noise_held_no_generators.raw", "noise_held_no_temperature.raw"])
def test_bad_held_file_fails(tmp_path, held):
    with pytest.raises(MeasurementError):
        noise.analyse(case_folder(tmp_path, held=held))


@pytest.mark.parametrize("missing", [noise.HELD, noise.HELD_1T, noise.KTC, noise.KTC_1T])
def test_missing_file_fails(tmp_path, missing):
    with pytest.raises(MeasurementError):
        noise.analyse(case_folder(tmp_path, without=missing))


def test_bound_file_without_total_fails(tmp_path):
    folder = case_folder(tmp_path)
    text = (folder / noise.KTC_1T).read_text().replace("v(onoise_total)", "v(inoise_total)")
    (folder / noise.KTC_1T).write_text(text)
    with pytest.raises(MeasurementError):
        noise.analyse(folder)


def test_main_prints_figures(capsys):
    assert noise.main([str(KNOWN)]) == 0
    out = capsys.readouterr().out
    assert "input_noise_uv = 212.2" in out
    assert "contribution xamp.x1: 78.81% of the held power" in out


def test_main_fails_without_figures(tmp_path, capsys):
    assert noise.main([str(case_folder(tmp_path, held="noise_held_garbled.raw"))]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "whiga.noise" in captured.err

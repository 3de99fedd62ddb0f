import math

import pytest

from whiga import MeasurementError
from whiga import model_bench as bench

LOOP = {"t_a_db": 60.0, "t_b_db": 40.0, "t_c_db": 40.0,
        "ugf_a_mhz": 20.0, "ugf_b_mhz": 20.0, "ugf_c_mhz": 20.0,
        "drive_b_ratio": 0.01, "drive_c_ratio": 0.001}
NOISE = {"held_uv": 500.0, "ktc_uv": 300.0}
COMPARATOR = {"threshold_high_mv": 152.0, "threshold_low_mv": -149.0}
CAPS = {"cs_ff": 300.0, "cf_ff": 250.0}


def test_figures_reads_name_value_lines():
    text = "junk\nta = 1.5\n x_y = -2e-3 \nnot = a number\nta = 2\nReference value : 1e6cpu_s = 3\n"
    assert bench.figures(text) == {"ta": 2.0, "x_y": -0.002}


def test_deck_text_fills_root_and_drops_own_cells(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title line\n.include $ROOT/spice/whiga_mdac.spice\n.include $ROOT/bench/x.inc\n.end\n")
    text = bench.deck_text(deck, "H.spice", "N.spice", root="/r")
    lines = text.splitlines()
    assert lines[:3] == ["title line", '.include "H.spice"', '.include "N.spice"']
    assert ".include /r/bench/x.inc" in lines
    assert "whiga_mdac" not in text


def test_parameters_known_answer():
    values = bench.parameters(LOOP, NOISE, COMPARATOR, CAPS, 27.0)
    ta, tb, tc = 1000.0, 100.0, 100.0
    deficit_b = 0.01 * tb / ta
    deficit_c = 0.001 * tc / ta
    assert values["hold_a"] == pytest.approx(bench.deficit_after_a(ta, 20e6) - deficit_b)
    left_b = bench.settled(deficit_b, tb, 20e6, bench.PHIB_SETTLE_NS)
    assert values["hold_b"] == pytest.approx((left_b - deficit_c) / deficit_b)
    assert values["opamp_noise_v"] == pytest.approx(400e-6)
    assert values["s1_cs"] == pytest.approx(300e-15) and values["s2_cf"] == pytest.approx(250e-15)
    assert values["s1_vth_hi"] == pytest.approx(0.152) and values["s2_vth_lo"] == pytest.approx(-0.149)
    assert values["temp_k"] == pytest.approx(300.15)
    assert values["ugf_b_hz"] == pytest.approx(20e6)


def test_parameters_swapped_drives_differ():
    swapped = dict(LOOP, drive_b_ratio=0.001, drive_c_ratio=0.01)
    first = bench.parameters(LOOP, NOISE, COMPARATOR, CAPS, 27.0)
    second = bench.parameters(swapped, NOISE, COMPARATOR, CAPS, 27.0)
    assert first["hold_a"] < second["hold_a"]
    assert first["hold_b"] != pytest.approx(second["hold_b"])


def test_missing_figure_fails():
    loop = dict(LOOP)
    del loop["drive_c_ratio"]
    with pytest.raises(MeasurementError):
        bench.parameters(loop, NOISE, COMPARATOR, CAPS, 27.0)


def test_swapped_thresholds_fail():
    swapped = {"threshold_high_mv": -149.0, "threshold_low_mv": 152.0}
    with pytest.raises(MeasurementError):
        bench.parameters(LOOP, NOISE, swapped, CAPS, 27.0)


def test_not_a_number_fails():
    loop = dict(LOOP, t_a_db=math.nan)
    with pytest.raises(MeasurementError):
        bench.parameters(loop, NOISE, COMPARATOR, CAPS, 27.0)


def test_opamp_noise_from_the_held_figure():
    quiet = bench.parameters(LOOP, {"held_uv": 130.0, "ktc_uv": 117.0}, COMPARATOR, CAPS, 27.0)
    assert quiet["opamp_noise_v"] == pytest.approx(math.sqrt(130.0 ** 2 - 117.0 ** 2) * 1e-6)


def test_held_below_ktc_fails():
    with pytest.raises(MeasurementError):
        bench.parameters(LOOP, {"held_uv": 100.0, "ktc_uv": 117.0}, COMPARATOR, CAPS, 27.0)


def test_missing_held_figure_fails():
    with pytest.raises(MeasurementError):
        bench.parameters(LOOP, {"sampled_out_uv": 500.0, "ktc_uv": 300.0}, COMPARATOR, CAPS, 27.0)


def test_write_parameters_round_trip(tmp_path):
    path = tmp_path / "p.params"
    bench.write_parameters({"vref": 0.6, "seed": 1}, path)
    assert path.read_text() == "vref 0.6\nseed 1\n"

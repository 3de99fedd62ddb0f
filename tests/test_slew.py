import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from whiga import MeasurementError
from whiga.residue import phia_settling
from whiga.slew import COLUMNS, analyse, figures
from whiga.wrdata import read_wrdata

import synthetic

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VB3 = 0.55
TAU = 10 * NS


def slew_run(path, overshoot=(0.0, 0.0, 0.0), gate=(0.0, 0.0, 0.0), signs=(1, -1, 1), size=0.5,
             phi1_gate=0.0, **options):
    """A 0.5 V residue amplified as +v, -v, +v in the synthetic residue slots.

    In each phiA, vO steps 5 ns after the start to its residue plus an
    overshoot in the step's direction that decays with TAU, so it settles to
    1 mV at 5 ns + TAU ln(overshoot / 1 mV). MA's gate on the side whose
    output rises dips below VB3 by the given volts 40 ns into phiA, and
    phi1_gate dips both gates in every phi1, outside phiA.
    """
    phases = synthetic.residue_phases(3, **options)
    intervals = [interval for name in phases for interval in phases[name]]
    slots = synthetic.FIRST_SLOT + synthetic.SLOT_PITCH * np.arange(3)
    starts = slots + 12.5 * NS
    marks = np.concatenate((starts + 5 * NS, starts + 40 * NS, slots - 200 * NS))
    time = np.union1d(synthetic.grid(slots[-1] + 800 * NS, 1 * NS, intervals), marks)
    columns = {"time": time}
    for name, pulses in phases.items():
        columns[name] = synthetic.square(time, pulses)

    vo = np.zeros_like(time)
    gap = np.full_like(time, VB3)
    gan = np.full_like(time, VB3)
    for start, sign, excess, depth in zip(starts, signs, overshoot, gate):
        target = sign * size
        inside = (time >= start + 5 * NS) & (time < start + 400 * NS)
        vo[inside] = target
        phia = inside & (time < start + 187.5 * NS)
        vo[phia] += math.copysign(excess, target) * np.exp(-(time[phia] - (start + 5 * NS)) / TAU)
        dip = VB3 - depth * np.clip(1 - np.abs(time - (start + 40 * NS)) / (30 * NS), 0.0, None)
        held = gap if sign > 0 else gan
        np.minimum(held, dip, out=held)
        previous = start - 212.5 * NS
        phi1 = VB3 - phi1_gate * np.clip(1 - np.abs(time - previous) / (20 * NS), 0.0, None)
        np.minimum(gap, phi1, out=gap)
        np.minimum(gan, phi1, out=gan)
    columns.update(vo=vo, gap=gap, gan=gan, vb3=np.full_like(time, VB3))
    synthetic.write_wrdata(path, columns)


def read(tmp_path, **options):
    path = tmp_path / "slew.txt"
    slew_run(path, **options)
    return read_wrdata(path, COLUMNS)


def settling_ns(excess):
    return 5.0 + TAU / NS * math.log(excess / 1e-3)


def test_known_settling_overshoot_and_gate(tmp_path):
    data = read(tmp_path, overshoot=(0.3, 0.226, 0.226), gate=(0.6, 0.46, 0.46))
    results, rows = figures(data)
    assert settling_ns(0.226) == pytest.approx(59.2, abs=0.1)
    assert results["phia_settle_ns"] == pytest.approx(settling_ns(0.226), abs=0.1)
    assert results["phia_overshoot_mv"] == pytest.approx(226.0, abs=0.01)
    assert results["ma_gate_low_mv"] == pytest.approx(-460.0, abs=0.01)
    assert [row[0] for row in rows] == [1, 2]


def test_without_overshoot_settles_at_the_step(tmp_path):
    results, _ = figures(read(tmp_path))
    assert results["phia_settle_ns"] == pytest.approx(5.0, abs=0.6)
    assert results["phia_overshoot_mv"] == 0.0
    assert results["ma_gate_low_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("overshoot, gate", [((0.01, 0.2, 0.05), (0.1, 0.5, 0.2)),
                                             ((0.01, 0.05, 0.2), (0.1, 0.2, 0.5))])
def test_worst_of_the_two_in_either_order(tmp_path, overshoot, gate):
    results, rows = figures(read(tmp_path, overshoot=overshoot, gate=gate))
    assert results["phia_settle_ns"] == pytest.approx(settling_ns(0.2), abs=0.1)
    assert results["phia_overshoot_mv"] == pytest.approx(200.0, abs=0.01)
    assert results["ma_gate_low_mv"] == pytest.approx(-500.0, abs=0.01)
    assert sorted(row[1] for row in rows) == pytest.approx([settling_ns(0.05), settling_ns(0.2)], abs=0.1)


def test_first_amplification_is_left_out(tmp_path):
    data = read(tmp_path, overshoot=(0.4, 0.02, 0.02), gate=(0.7, 0.1, 0.1))
    results, _ = figures(data)
    assert results["phia_settle_ns"] == pytest.approx(settling_ns(0.02), abs=0.1)
    assert results["ma_gate_low_mv"] == pytest.approx(-100.0, abs=0.01)
    assert phia_settling(data, 3, (0,))[0] == pytest.approx(settling_ns(0.4), abs=0.1)


def test_gate_is_read_in_phia_only(tmp_path):
    results, _ = figures(read(tmp_path, gate=(0.0, 0.2, 0.3), phi1_gate=0.8))
    assert results["ma_gate_low_mv"] == pytest.approx(-300.0, abs=0.01)


@pytest.mark.parametrize("signs", [(-1, 1, -1), (1, 1, 1), (1, -1, -1)])
def test_swapped_step_sign_is_refused(tmp_path, signs):
    with pytest.raises(MeasurementError, match="expected \\+0.5, -0.5, \\+0.5 V"):
        figures(read(tmp_path, signs=signs))


def test_half_the_residue_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="ends of phiA"):
        figures(read(tmp_path, size=0.25))


def test_swapped_phib_and_phic_are_refused(tmp_path):
    with pytest.raises(MeasurementError, match="does not follow"):
        figures(read(tmp_path, swap_bc=True))


def test_short_phia_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="phiA"):
        figures(read(tmp_path, phia_ns=150.0))


def test_missing_gate_column_fails(tmp_path):
    slew_run(tmp_path / "slew.txt")
    lines = (tmp_path / "slew.txt").read_text().splitlines()
    (tmp_path / "slew.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="no column vb3"):
        analyse(tmp_path)


def post(folder):
    return subprocess.run([sys.executable, "-m", "whiga.slew", str(folder)], capture_output=True,
                          text=True, cwd=Path(__file__).parents[1])


def test_post_script_prints_figures(tmp_path):
    slew_run(tmp_path / "slew.txt", overshoot=(0.0, 0.1, 0.226), gate=(0.0, 0.46, 0.3))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(printed) == {"phia_settle_ns", "phia_overshoot_mv", "ma_gate_low_mv"}
    assert float(printed["phia_settle_ns"]) == pytest.approx(settling_ns(0.226), abs=0.1)
    assert float(printed["phia_overshoot_mv"]) == pytest.approx(226.0, abs=0.1)
    assert float(printed["ma_gate_low_mv"]) == pytest.approx(-460.0, abs=0.1)


def test_post_script_fails_without_a_file(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "slew.txt" in result.stderr


def test_post_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "slew.txt").write_text((CASES / "slew_garbled.txt").read_text())
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 4" in result.stderr


def test_post_script_fails_on_a_truncated_run(tmp_path):
    slew_run(tmp_path / "slew.txt")
    lines = (tmp_path / "slew.txt").read_text().splitlines()
    (tmp_path / "slew.txt").write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""

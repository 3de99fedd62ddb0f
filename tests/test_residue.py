import math
import subprocess
import sys
from pathlib import Path

import pytest

from whiga import MeasurementError
from whiga.residue import COLUMNS, analyse, analyse_pair, analyse_resolution, loop_gain, phia_settling, step_figures
from whiga.wrdata import read_wrdata

import synthetic


def run(tmp_path, name="residue.txt", **options):
    path = tmp_path / name
    expected = synthetic.residue_run(path, **options)
    return read_wrdata(path, COLUMNS), expected


def test_ideal_residue_has_infinite_loop_gain(tmp_path):
    data, _ = run(tmp_path, ideal=True)
    assert loop_gain(data) == {"teff_db": math.inf, "t1_db": math.inf, "ta_db": math.inf}


def test_three_sub_phases_of_30_db(tmp_path):
    data, expected = run(tmp_path)
    gains = loop_gain(data)
    assert gains["teff_db"] == pytest.approx(20 * math.log10(expected), abs=1e-6)
    assert gains["teff_db"] == pytest.approx(90.27, abs=0.01)
    assert gains["t1_db"] == pytest.approx(20 * math.log10((10 ** 1.5 + 1) * 10 ** 1.5 - 1), abs=1e-6)
    assert gains["t1_db"] == pytest.approx(60.26, abs=0.01)
    assert gains["ta_db"] == pytest.approx(30.0, abs=1e-6)


def test_half_the_gain_in_phic_reads_six_db_less(tmp_path):
    data, expected = run(tmp_path, gain_c_db=30.0 - 20 * math.log10(2))
    gains = loop_gain(data)
    assert gains["teff_db"] == pytest.approx(20 * math.log10(expected), abs=1e-6)
    assert gains["teff_db"] == pytest.approx(84.3, abs=0.1)
    assert gains["t1_db"] == pytest.approx(60.26, abs=0.01)


@pytest.mark.parametrize("gain_b_db, t1_db", [(20.0, 50.24), (40.0, 70.27)])
def test_t1_follows_the_gain_of_phib(tmp_path, gain_b_db, t1_db):
    data, _ = run(tmp_path, gain_b_db=gain_b_db)
    gains = loop_gain(data)
    assert gains["t1_db"] == pytest.approx(t1_db, abs=0.01)
    assert gains["ta_db"] == pytest.approx(30.0, abs=1e-6)


def test_swapped_phib_and_phic_fail(tmp_path):
    data, _ = run(tmp_path, swap_bc=True)
    with pytest.raises(MeasurementError, match="does not follow"):
        loop_gain(data)


@pytest.mark.parametrize("phase", ["b", "c"])
def test_a_lost_iteration_fails(tmp_path, phase):
    options = {f"gain_{phase}_db": 0.0}
    data, _ = run(tmp_path, **options)
    with pytest.raises(MeasurementError, match="falls only 0.0 dB"):
        loop_gain(data)


def test_iteration_of_only_10_db_fails(tmp_path):
    data, _ = run(tmp_path, gain_b_db=10.0)
    with pytest.raises(MeasurementError, match="falls only 10.0 dB"):
        loop_gain(data)


def test_swapped_sign_of_ve_fails(tmp_path):
    data, _ = run(tmp_path, flip_ve=True)
    with pytest.raises(MeasurementError, match="polarity"):
        loop_gain(data)


def test_short_phia_fails(tmp_path):
    data, _ = run(tmp_path, phia_ns=150.0)
    with pytest.raises(MeasurementError, match="phiA"):
        loop_gain(data)


@pytest.mark.parametrize("overshoot", [(0.02, 0.1), (0.1, 0.02)])
def test_phia_settling_reads_the_worse_step(tmp_path, overshoot):
    data, _ = run(tmp_path, overshoot=overshoot, tau=20e-9)
    settle_ns, overshoot_mv = phia_settling(data)
    # the step starts on the first 1 ns grid point after phiA's start plus 5 ns
    assert settle_ns == pytest.approx(5.5 + 20 * math.log(100), abs=0.3)
    assert overshoot_mv == pytest.approx(100.0, abs=0.05)


def test_phia_settling_without_overshoot(tmp_path):
    data, _ = run(tmp_path)
    settle_ns, overshoot_mv = phia_settling(data)
    assert settle_ns == pytest.approx(5.0, abs=0.6)
    assert overshoot_mv == 0.0


def test_runs_that_agree(tmp_path):
    synthetic.residue_run(tmp_path / "residue.txt")
    synthetic.residue_run(tmp_path / "residue_tight.txt", gain_c_db=30.3)
    figures = analyse_resolution(tmp_path)
    assert figures["teff_tight_db"] - figures["teff_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["agreement_db"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("normal, tight", [(30.0, 31.0), (31.0, 30.0)])
def test_disagreement_is_measured_either_way(tmp_path, normal, tight):
    synthetic.residue_run(tmp_path / "residue.txt", gain_c_db=normal)
    synthetic.residue_run(tmp_path / "residue_tight.txt", gain_c_db=tight)
    assert analyse_resolution(tmp_path)["agreement_db"] == pytest.approx(1.0, abs=0.01)


def post(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "whiga.residue", *arguments], capture_output=True,
                          text=True, cwd=Path(__file__).parents[1],
                          env={"SIGNOFF_DIR": str(tmp_path)})


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_post_script_prints_figures(tmp_path):
    synthetic.steps_run(tmp_path / "residue.txt", [(30.0, 30.0, 30.0)] * 9)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert float(figures["teff_db"]) == pytest.approx(90.27, abs=0.01)
    assert float(figures["t1_db"]) == pytest.approx(60.26, abs=0.01)
    assert float(figures["ta_db"]) == pytest.approx(30.0, abs=0.01)
    assert float(figures["teff_spread_db"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["teff_drift_db"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["phia_settle_ns"]) == pytest.approx(5.0, abs=0.6)
    assert float(figures["phia_overshoot_mv"]) == 0.0
    assert sum(line.startswith("case ") for line in result.stdout.splitlines()) == 6


def test_post_script_prints_the_agreement(tmp_path):
    synthetic.residue_run(tmp_path / "residue.txt")
    synthetic.residue_run(tmp_path / "residue_tight.txt")
    result = post(tmp_path, "--tight")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["teff_tight_db"]) == pytest.approx(90.27, abs=0.01)
    assert float(figures["agreement_db"]) == pytest.approx(0.0, abs=1e-6)


def test_post_script_prints_inf_for_an_ideal_residue(tmp_path):
    synthetic.steps_run(tmp_path / "residue.txt", [(30.0, 30.0, 30.0)] * 9, ideal=True)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "teff_db = inf" in result.stdout.splitlines()
    assert printed(result)["teff_drift_db"] == "0"


def test_post_script_refuses_the_pair_run(tmp_path):
    synthetic.residue_run(tmp_path / "residue.txt")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "expected 9 amplifications" in result.stderr


def test_post_script_fails_without_the_tight_run(tmp_path):
    synthetic.residue_run(tmp_path / "residue.txt")
    result = post(tmp_path, "--tight")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "residue_tight.txt" in result.stderr


def test_post_script_fails_on_a_garbled_file(tmp_path):
    synthetic.residue_run(tmp_path / "residue.txt")
    lines = (tmp_path / "residue.txt").read_text().splitlines()
    lines[500] = lines[500][:30]
    (tmp_path / "residue_tight.txt").write_text("\n".join(lines) + "\n")
    result = post(tmp_path, "--tight")
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_script_fails_on_a_truncated_run(tmp_path):
    synthetic.steps_run(tmp_path / "residue.txt", [(30.0, 30.0, 30.0)] * 9)
    lines = (tmp_path / "residue.txt").read_text().splitlines()
    (tmp_path / "residue.txt").write_text("\n".join(lines[:7500]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# six cases: three residue steps, each amplified as +v, -v, +v

SIX = (90.0, 92.0, 94.0, 96.0, 98.0, 100.0)


def six_gains(order):
    """Nine amplifications whose six cases give the Teff of SIX in the given
    order: each amplification's phiC gain is chosen so that a pair's
    harmonic mean lands on the case's value."""
    gains = []
    for group in range(3):
        low, high = order[2 * group], order[2 * group + 1]
        # 1/G of the middle amplification is shared by both cases of the step
        middle = 10 ** (-max(low, high) / 20)
        first = 2 * 10 ** (-low / 20) - middle
        last = 2 * 10 ** (-high / 20) - middle
        for inverse in (first, middle, last):
            gains.append((30.0, 30.0, -20 * math.log10(inverse) - 30.0 - 20 * math.log10(10 ** 1.5 + 1)))
    return gains


@pytest.mark.parametrize("position", range(6))
def test_least_of_six_in_every_position(tmp_path, position):
    order = list(SIX[1:])
    order.insert(position, SIX[0] - 5.0)
    path = tmp_path / "residue.txt"
    expected = synthetic.steps_run(path, six_gains(order))
    figures, cases = step_figures(read_wrdata(path, COLUMNS))
    assert [case[2]["teff_db"] for case in cases] == pytest.approx(expected, abs=1e-6)
    assert expected[position] == pytest.approx(min(expected))
    assert figures["teff_db"] == pytest.approx(expected[position], abs=1e-6)
    assert figures["teff_spread_db"] == pytest.approx(max(expected) - expected[position], abs=1e-6)
    assert figures["teff_step_v"] == pytest.approx((0.3, 0.4, 0.5)[position // 2], abs=1e-3)
    assert figures["ta_db"] == pytest.approx(30.0, abs=1e-6)


def test_six_cases_with_equal_gains_match_the_pair(tmp_path):
    synthetic.steps_run(tmp_path / "residue.txt", [(30.0, 25.0, 35.0)] * 9)
    figures, cases = step_figures(read_wrdata(tmp_path / "residue.txt", COLUMNS))
    assert len(cases) == 6
    assert figures["teff_db"] == pytest.approx(20 * math.log10((10 ** 1.5 + 1) * 10 ** 3 - 1), abs=1e-6)
    assert figures["t1_db"] == pytest.approx(20 * math.log10((10 ** 1.5 + 1) * 10 ** 1.25 - 1), abs=1e-6)


def test_tail_crossing_zero_at_the_sample(tmp_path):
    """A phiC tail that cancels the 0.4 V step's +- case at the sample reads
    a Teff far above the rest and a large drift; the figure is the next
    case's lower one."""
    gains = [(30.0, 30.0, 30.0)] * 9
    error = synthetic.BETA * 0.4 * synthetic.step_error(gains[3])
    # dvE of the case is 2 error at the sample, cancelled to within 0.1%
    tail = (3, 2 * error * (1 - 1e-3), 20e-9)
    expected = synthetic.steps_run(tmp_path / "residue.txt", gains, tail=tail)
    figures, cases = step_figures(read_wrdata(tmp_path / "residue.txt", COLUMNS))
    crossing = cases[2][2]["teff_db"]
    assert crossing == pytest.approx(expected[2] + 60.0, abs=0.1)
    assert figures["teff_db"] == pytest.approx(expected[3], abs=1e-6)
    assert figures["teff_spread_db"] == pytest.approx(60.0, abs=0.1)
    # 5 ns earlier the tail is 1 + exp(5/20) - 1 = 28.4% of dvE past zero
    earlier = 20 * math.log10(1 / abs(1 - (1 - 1e-3) * math.exp(0.25)))
    assert figures["teff_drift_db"] == pytest.approx(60.0 - earlier, abs=0.1)
    assert figures["teff_drift_db"] > 40.0


def test_drift_of_a_slow_tail(tmp_path):
    """A tail of half the final error at the sample, decaying with 10 ns, on
    the last amplification reads the ratio of the errors 5 ns apart in the
    last case only."""
    gains = [(30.0, 30.0, 30.0)] * 9
    error = synthetic.BETA * 0.5 * synthetic.step_error(gains[8])
    synthetic.steps_run(tmp_path / "residue.txt", gains, tail=(8, -0.5 * error, 10e-9))
    figures, cases = step_figures(read_wrdata(tmp_path / "residue.txt", COLUMNS))
    # the errors are +error and -error, so dvE = 2 error + 0.5 error exp(-(t - ts)/tau)
    drift = 20 * math.log10(2.5 / (2.0 + 0.5 * math.exp(0.5)))
    assert [case[3] for case in cases[:5]] == pytest.approx([0.0] * 5, abs=1e-6)
    assert cases[5][3] == pytest.approx(abs(drift), abs=0.01)
    assert figures["teff_drift_db"] == pytest.approx(abs(drift), abs=0.01)


def test_a_lost_iteration_in_one_case_fails(tmp_path):
    gains = [(30.0, 30.0, 30.0)] * 9
    gains[4] = (30.0, 30.0, 0.0)
    gains[5] = (30.0, 30.0, 0.0)
    synthetic.steps_run(tmp_path / "residue.txt", gains)
    with pytest.raises(MeasurementError, match="falls only"):
        step_figures(read_wrdata(tmp_path / "residue.txt", COLUMNS))


def test_a_step_out_of_order_fails(tmp_path):
    path = tmp_path / "residue.txt"
    targets = list(synthetic.STEP_TARGETS)
    targets[4] = 0.4
    synthetic.residue_waves(path, targets, [(30.0, 30.0, 30.0)] * 9)
    with pytest.raises(MeasurementError, match="step 2"):
        step_figures(read_wrdata(path, COLUMNS))


def test_pair_analysis_reads_the_pair_run(tmp_path):
    synthetic.residue_run(tmp_path / "residue.txt")
    figures = analyse_pair(tmp_path)
    assert figures["teff_db"] == pytest.approx(90.27, abs=0.01)
    with pytest.raises(MeasurementError, match="expected 9"):
        analyse(tmp_path)

import subprocess
import sys
from pathlib import Path

import pytest

from whiga import MeasurementError
from whiga.pairs import TOLERANCE, analyse, main, value

CASES = Path(__file__).parent / "cases"


def rows_by_pair(path):
    rows, _ = analyse(path)
    return {(p, n): (p_value, n_value, apart) for p, n, p_value, n_value, apart in rows}


def test_balanced_netlist_gives_known_totals():
    rows = rows_by_pair(CASES / "pairs_balanced.spice")
    expected = {("gap", "gan"): 12, ("gbp", "gbn"): 21, ("gcp", "gcn"): 8, ("xp", "xn"): 25,
                ("OUTP", "OUTN"): 120.5, ("zp", "zn"): 25}
    assert list(rows) == list(expected)
    for pair, femtofarads in expected.items():
        p_value, n_value, apart = rows[pair]
        assert p_value == pytest.approx(femtofarads * 1e-15)
        assert n_value == pytest.approx(femtofarads * 1e-15)
        assert apart == pytest.approx(0, abs=1e-12)


def test_review_couplings_are_read_from_both_orders_of_the_nets():
    _, coupled = analyse(CASES / "pairs_balanced.spice")
    assert [(p, n) for p, n, _, _ in coupled] == [
        (("gap", "csp"), ("gan", "csn")), (("gbp", "vctl"), ("gbn", "vctl")),
        (("OUTP", "IBIAS"), ("OUTN", "IBIAS")), (("OUTP", "VCM"), ("OUTN", "VCM"))]
    femtofarads = [farads * 1e15 for _, _, p, n in coupled for farads in (p, n)]
    assert femtofarads == pytest.approx([2, 2, 1, 1, 10, 10, 0.5, 0.5])


@pytest.mark.parametrize("name, pair, larger", [
    ("pairs_xp_high.spice", ("xp", "xn"), "P"),
    ("pairs_outn_high.spice", ("OUTP", "OUTN"), "N"),
])
def test_pair_more_than_five_percent_apart_fails(name, pair, larger, capsys):
    p_value, n_value, apart = rows_by_pair(CASES / name)[pair]
    assert (p_value > n_value) == (larger == "P")
    assert apart > TOLERANCE
    assert main([str(CASES / name)]) == 1
    assert f"{pair[0]}/{pair[1]} differ by more than 5%" in capsys.readouterr().err


def test_pair_just_inside_five_percent_passes():
    p_value, n_value, apart = rows_by_pair(CASES / "pairs_gcp_inside.spice")[("gcp", "gcn")]
    assert apart == pytest.approx(0.39 / 8)
    assert apart < TOLERANCE
    assert main([str(CASES / "pairs_gcp_inside.spice")]) == 0


def test_garbled_netlist_names_its_line(capsys):
    with pytest.raises(MeasurementError, match="line 17"):
        analyse(CASES / "pairs_garbled.spice")
    assert main([str(CASES / "pairs_garbled.spice")]) == 1
    assert "line 17" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "whiga_opamp.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_netlist_without_a_pair_net_fails():
    with pytest.raises(MeasurementError, match="no capacitor on gbp, gbn"):
        analyse(CASES / "pairs_missing_net.spice")


@pytest.mark.parametrize("text, farads", [("1.5e-15", 1.5e-15), ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15),
                                          ("2p", 2e-12), ("750a", 7.5e-16)])
def test_spice_numbers(text, farads):
    assert value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["f", "x1", "1.2.3", ""])
def test_unreadable_numbers(text):
    with pytest.raises(ValueError):
        value(text)


def test_command_exit_codes():
    command = [sys.executable, "-m", "whiga.pairs"]
    root = Path(__file__).parents[1]
    passed = subprocess.run(command + [str(CASES / "pairs_balanced.spice")], cwd=root,
                            capture_output=True, text=True)
    failed = subprocess.run(command + [str(CASES / "pairs_xp_high.spice")], cwd=root,
                            capture_output=True, text=True)
    assert passed.returncode == 0
    assert "xp/xn" in passed.stdout
    assert failed.returncode == 1

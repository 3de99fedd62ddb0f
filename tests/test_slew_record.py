import math
from pathlib import Path

import pytest

from whiga import MeasurementError
from whiga.slew_record import (CURRENTS_FILE, DECK, SAVE_FILE, find_devices, least_currents, main,
                               probe_lines, write_probes)

CASES = Path(__file__).parent / "cases"
SCHEMATIC = Path(__file__).parents[1] / "spice" / "whiga_opamp.spice"

NFET = "msky130_fd_pr__nfet_01v8_lvt"
PFET = "msky130_fd_pr__pfet_01v8"


def names(found):
    return {f"{device} {side}": mosfet.name for (device, side), mosfet in found.items()}


def test_schematic_devices_are_found_by_their_terminals():
    assert names(find_devices(SCHEMATIC)) == {
        "MA P": "xmap", "MB P": "xmbp", "MC P": "xmcp", "XMPO P": "xmpo1",
        "MA N": "xman", "MB N": "xmbn", "MC N": "xmcn", "XMPO N": "xmpo2"}


def test_extracted_devices_are_found_whatever_their_numbers_and_terminal_order():
    found = find_devices(CASES / "slew_record_extracted.spice")
    assert names(found) == {
        "MA P": "x37", "MB P": "x32", "MC P": "x8", "XMPO P": "x19",
        "MA N": "x81", "MB N": "x0", "MC N": "x5", "XMPO N": "x14"}
    assert (found[("MA", "P")].drain, found[("MA", "P")].source) == ("vssa", "outp")
    assert (found[("MB", "P")].drain, found[("MB", "P")].source) == ("outp", "vssa")


def test_probe_lines_of_the_extracted_core():
    save, currents = probe_lines(find_devices(CASES / "slew_record_extracted.spice"))
    assert [line for line in save if line.startswith("save")] == [
        f"save @m.xamp.x37.{NFET}[id]", f"save @m.xamp.x32.{NFET}[id]", f"save @m.xamp.x8.{NFET}[id]",
        f"save @m.xamp.x19.{PFET}[id]", f"save @m.xamp.x81.{NFET}[id]", f"save @m.xamp.x0.{NFET}[id]",
        f"save @m.xamp.x5.{NFET}[id]", f"save @m.xamp.x14.{PFET}[id]"]
    assert currents == [
        f"let ma_p = abs(@m.xamp.x37.{NFET}[id])",
        f"let slew_p = abs(@m.xamp.x19.{PFET}[id]) - abs(@m.xamp.x32.{NFET}[id]) - abs(@m.xamp.x8.{NFET}[id])",
        f"let ma_n = abs(@m.xamp.x81.{NFET}[id])",
        f"let slew_n = abs(@m.xamp.x14.{PFET}[id]) - abs(@m.xamp.x0.{NFET}[id]) - abs(@m.xamp.x5.{NFET}[id])"]


def test_probes_are_written_where_the_deck_includes_them(tmp_path):
    write_probes(SCHEMATIC, tmp_path)
    assert "save @m.xamp.xmap.msky130_fd_pr__nfet_01v8_lvt[id]" in (tmp_path / SAVE_FILE).read_text()
    assert "let ma_n = abs(@m.xamp.xman.msky130_fd_pr__nfet_01v8_lvt[id])" in (tmp_path / CURRENTS_FILE).read_text()
    lines = [line.strip() for line in DECK.read_text().splitlines()]
    run = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index(f".include {SAVE_FILE}") < run < lines.index(f".include {CURRENTS_FILE}")


def test_probes_command_prints_the_devices(tmp_path, capsys):
    assert main(["probes", str(CASES / "slew_record_extracted.spice"), str(tmp_path)]) == 0
    assert "XMPO N: x14" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("case, reason", [
    ("slew_record_no_mc.spice", "no MC of the N side (sky130_fd_pr__nfet_01v8_lvt, gate gcn, drain or source outn)"),
    ("slew_record_two_ma.spice", "MA of the P side (sky130_fd_pr__nfet_01v8_lvt, gate gap, drain or source outp) "
                                 "found 2 times in whiga_opamp: x37, x39"),
    ("slew_record_shared_load.spice", "x14 of whiga_opamp stands for XMPO of the P side and XMPO of the N side"),
    ("slew_record_garbled.spice", "line 22: x81 calls sky130_fd_pr__nfet_01v8_lvt with 2 terminals, not 4"),
    ("slew_record_unclosed.spice", ".subckt whiga_opamp has no .ends"),
    ("pairs_balanced.spice", "no .subckt whiga_opamp"),
])
def test_netlist_that_does_not_give_each_device_once_fails(case, reason, tmp_path, capsys):
    with pytest.raises(MeasurementError) as error:
        find_devices(CASES / case)
    assert reason in str(error.value)
    assert main(["probes", str(CASES / case), str(tmp_path)]) == 1
    assert reason in capsys.readouterr().err
    assert not (tmp_path / SAVE_FILE).exists()


def test_missing_netlist_fails(tmp_path, capsys):
    assert main(["probes", str(tmp_path / "whiga_opamp.spice"), str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_bench_on_a_netlist_without_mc_fails_before_simulating(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "slew_record_no_mc.spice"))
    assert main([]) == 1
    assert "no MC of the N side" in capsys.readouterr().err
    assert not (tmp_path / "record.sp").exists()


def test_bench_outside_signoff_and_bad_arguments_are_refused(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 2
    assert "must be set" in capsys.readouterr().err
    assert main(["probes", str(SCHEMATIC)]) == 2


@pytest.mark.parametrize("second, third", [((2e-6, 3e-5), (5e-6, 2.4e-5)), ((5e-6, 2.4e-5), (2e-6, 3e-5))])
def test_least_currents_take_the_lesser_amplification_in_microamperes(second, third):
    printed = {"ma_second": second[0], "slew_second": second[1], "ma_third": third[0], "slew_third": third[1]}
    assert least_currents(printed) == pytest.approx({"ma_least_ua": 2.0, "slew_least_ua": 24.0})


def test_negative_slew_current_is_kept():
    printed = {"ma_second": 0.0, "slew_second": 3e-5, "ma_third": 1e-6, "slew_third": -1.5e-6}
    assert least_currents(printed) == pytest.approx({"ma_least_ua": 0.0, "slew_least_ua": -1.5})


@pytest.mark.parametrize("broken", [{}, {"slew_third": math.nan}])
def test_missing_or_unreadable_current_fails(broken):
    printed = {"ma_second": 2e-6, "slew_second": 3e-5, "ma_third": 5e-6}
    printed.update(broken)
    with pytest.raises(MeasurementError, match="printed no slew_third"):
        least_currents(printed)

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))

from merge_fingers import NetlistError, merge

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).parents[1] / "tools" / "merge_fingers.py"


def read(name):
    return (CASES / name).read_text().splitlines(keepends=True)


def devices(lines):
    return [line for line in lines if line.startswith("X") and "fet_" in line]


def fields(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def capacitance(lines):
    return sum(float(line.split()[3]) for line in lines if line.startswith("C"))


def test_swapped_fingers_become_one_device():
    merged = merge(read("fingers_swapped.spice"))
    [device] = devices(merged)
    assert device.split()[1:6] == ["OUT", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = fields(device)
    assert (values["m"], values["mult"]) == ("2", "2")
    assert (values["w"], values["l"]) == ("1", "0.15")


def test_swapped_finger_keeps_its_junctions_on_their_nets():
    merged = merge(read("fingers_swapped.spice"))
    values = {name: float(value) for name, value in fields(devices(merged)[0]).items()}
    assert values["ad"] * values["m"] == pytest.approx(0.72)
    assert values["as"] * values["m"] == pytest.approx(0.36)
    assert values["pd"] * values["m"] == pytest.approx(5.44)
    assert values["ps"] * values["m"] == pytest.approx(2.72)


def test_same_fingers_in_the_other_order_keep_the_totals():
    lines = read("fingers_swapped.spice")
    lines[2], lines[3] = lines[3], lines[2]
    values = {name: float(value) for name, value in fields(devices(merge(lines))[0]).items()}
    assert devices(merge(lines))[0].split()[1:4] == ["VSS", "IN", "OUT"]
    assert values["ad"] * values["m"] == pytest.approx(0.36)
    assert values["as"] * values["m"] == pytest.approx(0.72)


def test_different_width_gate_body_model_length_or_ends_never_merge():
    lines = read("fingers_distinct.spice")
    assert merge(lines) == [line.rstrip("\n") for line in lines]
    assert len(devices(merge(lines))) == 7


def test_capacitors_header_and_ports_pass_through():
    lines = read("fingers_swapped.spice")
    merged = merge(lines)
    kept = [line.rstrip("\n") for line in lines if not (line.startswith("X") and "fet_" in line)]
    assert [line for line in merged if line not in devices(merged)] == kept
    assert capacitance(merged) == pytest.approx(capacitance(lines))
    assert capacitance(merged) == pytest.approx(1.725e-15)


@pytest.mark.parametrize("name", ["fingers_garbled.spice", "fingers_no_area.spice"])
def test_malformed_device_fails(name):
    with pytest.raises(NetlistError, match="line"):
        merge(read(name))


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    subprocess.run([sys.executable, TOOL, CASES / "fingers_swapped.spice", target], check=True)
    assert len(devices(target.read_text().splitlines())) == 1


def test_command_fails_on_a_malformed_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, TOOL, CASES / "fingers_garbled.spice", target],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert not target.exists()

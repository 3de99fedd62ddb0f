import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


SOURCES = ["model/whiga_model_pkg.sv", "model/whiga_stage_model.sv", "rtl/whiga_ctrl.sv",
           "tests/tb_whiga_ctrl.sv"]


def test_controller_bench_in_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "tb_whiga_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "tb_whiga_ctrl"]
                   + [str(ROOT / source) for source in SOURCES],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={ROOT / 'tests/cases/model_ideal.params'}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found.get("failures") == 0, result.stdout
    assert found.get("reset_unknowns") == 0, result.stdout
    checked = re.search(r"^checked (\d+) half cycles and (\d+) codes$", result.stdout, re.M)
    assert checked and int(checked.group(1)) > 5000 and int(checked.group(2)) >= 14, result.stdout
    model = re.search(r"^model codes (\d+), (\d+) of them with comparator offsets, (\d+) of those", result.stdout, re.M)
    assert model and int(model.group(1)) >= 120 and int(model.group(2)) >= 96 and int(model.group(3)) > 0, result.stdout
    assert "PASS" in result.stdout.splitlines()


def test_controller_bench_without_parameters_stops(tmp_path):
    image = tmp_path / "tb_whiga_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_whiga_ctrl"]
                   + [str(ROOT / source) for source in SOURCES],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image), "+params=nofile.params"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_cosim_wrapper_port_order(tmp_path):
    image = tmp_path / "tb_whiga_ctrl_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "tb_whiga_ctrl_cosim",
                    str(ROOT / "rtl" / "whiga_ctrl.sv"), str(ROOT / "bench" / "cosim" / "whiga_ctrl_cosim.sv"),
                    str(ROOT / "tests" / "tb_whiga_ctrl_cosim.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert figures(result.stdout).get("mismatches") == 0, result.stdout

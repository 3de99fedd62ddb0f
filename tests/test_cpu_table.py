import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))

from cpu_table import runs, table


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_are_summed_per_bench(tmp_path):
    write(tmp_path, "whiga/spec/residue/tt/run.log", "vo = 1\ncpu_s = 100\n")
    write(tmp_path, "whiga/spec/residue/ss_cold/run.log", "cpu_s = 40\n")
    write(tmp_path, "whiga/spec/convert/tt/run.log", "cpu_s = 7\ncpu_s = 900\n")
    write(tmp_path, "whiga/spec/loop/tt/run.log", "no figure here\n")
    found = dict()
    for group, seconds in runs(tmp_path):
        found.setdefault(group, []).append(seconds)
    assert sorted(found["whiga/residue"]) == [40.0, 100.0]
    assert found["whiga/convert"] == [900.0]
    assert found["whiga/loop"] == [None]
    text = table([tmp_path])
    assert text.splitlines()[-1] == "4 runs, 17.3 CPU-minutes; 1 runs printed no CPU figure"


def test_an_empty_folder_gives_no_runs(tmp_path):
    assert table([tmp_path]).splitlines()[-1].startswith("0 runs")


def test_command_benches_count_once(tmp_path):
    write(tmp_path, "whiga/spec/flow/tt/command.log", "slack = 1\ncpu_s = 300.5\n")
    write(tmp_path, "whiga/spec/logic/tt/command.log", "failures = 0\n")
    write(tmp_path, "whiga/spec/model/tt/command.log", "sndr_db = 58\n")
    write(tmp_path, "whiga/spec/model/tt/loop/run.log", "cpu_s = 90\n")
    write(tmp_path, "whiga/spec/model/tt/residue/run.log", "cpu_s = 110\n")
    found = sorted(runs(tmp_path), key=lambda run: (run[0], run[1] or 0))
    assert found == [("whiga/flow", 300.5), ("whiga/logic", None),
                     ("whiga/model", 90.0), ("whiga/model", 110.0)]

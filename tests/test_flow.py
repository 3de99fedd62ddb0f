import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from whiga import MeasurementError
from whiga.flow import analyse, count_drc, report_paths

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, final="flow_final.json", route="flow_route.json", drc="flow_drc_clean.rpt"):
    paths = report_paths(tmp_path)
    for key, name in (("final", final), ("route", route), ("drc", drc)):
        if name is None:
            continue
        paths[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, paths[key])
    return paths


def figures_of(tmp_path):
    return subprocess.run([sys.executable, "-m", "whiga.flow", str(tmp_path)], capture_output=True,
                          text=True, cwd=Path(__file__).parents[1])


def test_clean_run_gives_each_corner_its_own_slack(tmp_path):
    run_folder(tmp_path)
    assert analyse(tmp_path) == {
        "drc_violations": 0,
        "setup_slack_slow_ns": 1.54216,
        "hold_slack_slow_ns": 0.606808,
        "setup_slack_fast_ns": 4.20268,
        "hold_slack_fast_ns": 0.11029,
    }


def test_corners_in_the_other_order_keep_their_signs(tmp_path):
    run_folder(tmp_path, final="flow_final_reversed.json")
    figures = analyse(tmp_path)
    assert figures["setup_slack_slow_ns"] == 2.5
    assert figures["setup_slack_fast_ns"] == -0.35
    assert figures["hold_slack_slow_ns"] == -0.02
    assert figures["hold_slack_fast_ns"] == 0.31


def test_three_violations_are_counted(tmp_path):
    run_folder(tmp_path, route="flow_route_three.json", drc="flow_drc_three.rpt")
    assert analyse(tmp_path)["drc_violations"] == 3


def test_empty_drc_report_is_clean_and_the_route_metric_must_agree(tmp_path):
    assert count_drc(CASES / "flow_drc_clean.rpt") == 0
    run_folder(tmp_path, route="flow_route_three.json")
    with pytest.raises(MeasurementError, match="counts 3"):
        analyse(tmp_path)


def test_command_prints_the_five_figures(tmp_path):
    run_folder(tmp_path, route="flow_route_three.json", drc="flow_drc_three.rpt")
    result = figures_of(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "drc_violations = 3",
        "setup_slack_slow_ns = 1.542",
        "hold_slack_slow_ns = 0.6068",
        "setup_slack_fast_ns = 4.203",
        "hold_slack_fast_ns = 0.1103",
    ]


@pytest.mark.parametrize("missing", ["final", "route", "drc"])
def test_missing_report_fails_with_no_figure(tmp_path, missing):
    paths = run_folder(tmp_path)
    paths[missing].unlink()
    result = figures_of(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert paths[missing].name in result.stderr


@pytest.mark.parametrize("reports", [
    {"final": "flow_final_garbled.json"},
    {"drc": "flow_drc_garbled.rpt", "route": "flow_route_three.json"},
])
def test_garbled_report_fails_with_no_figure(tmp_path, reports):
    run_folder(tmp_path, **reports)
    result = figures_of(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_drc_entry_cut_before_its_bbox_fails(tmp_path):
    lines = (CASES / "flow_drc_three.rpt").read_text().splitlines()
    path = tmp_path / "cut.rpt"
    path.write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(MeasurementError, match="without a bbox"):
        count_drc(path)


def edited(tmp_path, change):
    paths = run_folder(tmp_path)
    metrics = json.loads(paths["final"].read_text())
    change(metrics)
    paths["final"].write_text(json.dumps(metrics))


def test_stock_metrics_without_the_corners_fail(tmp_path):
    edited(tmp_path, lambda metrics: metrics.pop("finish__timing__hold__ws__corner:fast"))
    with pytest.raises(MeasurementError, match="no metric finish__timing__hold__ws__corner:fast"):
        analyse(tmp_path)


def test_unconstrained_corner_fails(tmp_path):
    edited(tmp_path, lambda metrics: metrics.update({"finish__timing__setup__ws__corner:fast": 1e30}))
    with pytest.raises(MeasurementError, match="no constrained setup path at the fast corner"):
        analyse(tmp_path)


def test_corners_that_miss_the_stock_worst_slack_fail(tmp_path):
    # a stock worst slack from the better corner
    edited(tmp_path, lambda metrics: metrics.update({"finish__timing__hold__ws": 0.606808}))
    with pytest.raises(MeasurementError, match="worst hold slack"):
        analyse(tmp_path)


def test_slack_that_is_not_a_number_fails(tmp_path):
    edited(tmp_path, lambda metrics: metrics.update({"finish__timing__setup__ws__corner:slow": "N/A"}))
    with pytest.raises(MeasurementError, match="not a number"):
        analyse(tmp_path)

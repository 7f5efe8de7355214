# Flow report reading tests

import json
import shutil

import pytest

from conftest import CASES
from flow.flow import FlowError, collect

STAGE = "sky130hd/march_controller/base"
PLACES = {
    "5_2_route.json": "logs",
    "6_report.json": "logs",
    "6_corner_slack.rpt": "reports",
    "6_final.sdc": "results",
}


@pytest.fixture
def work(tmp_path):
    """Lay out the report cases as the flow leaves them."""
    for name, folder in PLACES.items():
        target = tmp_path / folder / STAGE
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "flow" / name, target / name)
    return tmp_path


def report(work, name):
    return work / PLACES[name] / STAGE / name


def figures(work):
    values = dict(collect(str(work)))
    print(values)
    return values


def test_counts_and_slack(work):
    values = figures(work)
    assert values["route_drc"] == 3
    assert values["antenna"] == 2
    assert values["max_slew"] == 0
    assert values["max_capacitance"] == 4
    assert values["max_fanout"] == 8
    assert values["violations"] == 17
    assert values["cell_count"] == 215
    assert values["setup_slack_slow_ns"] == 12.5
    assert values["hold_slack_fast_ns"] == 0.3
    assert values["setup_slack_ns"] == 12.5
    assert values["hold_slack_ns"] == 0.3


def test_worst_corner_in_other_order(work):
    report(work, "6_corner_slack.rpt").write_text(
        "fast setup 11.0\nfast hold 0.7\nslow setup 13.0\nslow hold 0.2\n")
    values = figures(work)
    assert values["setup_slack_ns"] == 11.0
    assert values["hold_slack_ns"] == 0.2


def test_negative_slack_kept(work):
    report(work, "6_corner_slack.rpt").write_text(
        "slow setup -1.5\nslow hold 0.9\nfast setup 14.0\nfast hold -0.05\n")
    values = figures(work)
    assert values["setup_slack_ns"] == -1.5
    assert values["hold_slack_ns"] == -0.05


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(work, name):
    report(work, name).unlink()
    with pytest.raises(FlowError):
        collect(str(work))


@pytest.mark.parametrize("text", [
    "slow setup 12.5\nslow hold 0.9\nfast setup 14.0\n",
    "slow setup 12.5\nslow hold 0.9\nfast setup 14.0\nfast hold INF ns\n",
    "slow setup 12.5\nslow hold 0.9\nfast setup 14.0\nfast hold 1e+30\n",
    "worst slack max 12.50\n",
    "",
])
def test_garbled_slack_fails(work, text):
    report(work, "6_corner_slack.rpt").write_text(text)
    with pytest.raises(FlowError):
        collect(str(work))


@pytest.mark.parametrize("key, value", [
    ("finish__timing__drv__max_cap", None),
    ("finish__timing__drv__max_cap", -1),
    ("finish__timing__drv__max_fanout", "8"),
    ("finish__timing__drv__max_slew", 0.5),
])
def test_bad_metric_fails(work, key, value):
    path = report(work, "6_report.json")
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        collect(str(work))


def test_truncated_metrics_fail(work):
    path = report(work, "5_2_route.json")
    path.write_text(path.read_text()[:60])
    with pytest.raises(FlowError):
        collect(str(work))


def test_missing_derate_fails(work):
    path = report(work, "6_final.sdc")
    path.write_text(path.read_text().replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(FlowError):
        collect(str(work))

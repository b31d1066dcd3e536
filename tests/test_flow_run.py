import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


def lay_out(work, metrics=None, route=None, endpoints=None):
    logs = run_flow.stage_dir(work, "logs")
    reports = run_flow.stage_dir(work, "reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {
        logs / "6_report.json": metrics,
        logs / "5_2_route.json": route,
        reports / "6_endpoint_slack.rpt": endpoints,
    }
    known = ["flow_6_report.json", "flow_5_2_route.json", "flow_endpoint_slack.rpt"]
    for (path, text), case in zip(files.items(), known):
        if text is None:
            shutil.copy(CASES / case, path)
        elif text is not False:
            path.write_text(text)
    return work


def known_metrics():
    return json.loads((CASES / "flow_6_report.json").read_text())


def known_endpoints():
    return (CASES / "flow_endpoint_slack.rpt").read_text()


# known reports

def test_known_reports_give_known_figures(tmp_path):
    slack, violations = run_flow.figures(lay_out(tmp_path))
    assert slack == pytest.approx(0.900399)
    assert violations == 0


def test_hold_slack_counts_when_it_is_the_worse(tmp_path):
    metrics = known_metrics()
    metrics["finish__timing__hold__ws"] = 0.25
    endpoints = known_endpoints().replace("inject 1.406765 1.176293", "inject 1.406765 0.250000")
    slack, _ = run_flow.figures(lay_out(tmp_path, metrics=json.dumps(metrics), endpoints=endpoints))
    assert slack == pytest.approx(0.25)


def test_route_violations_are_counted(tmp_path):
    route = json.dumps({"detailedroute__route__drc_errors": 3})
    _, violations = run_flow.figures(lay_out(tmp_path, route=route))
    assert violations == 3


def test_script_prints_both_figures(tmp_path):
    work = lay_out(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(work), "--report-only"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["worst_slack_ns = 0.9004", "route_violations = 0"]


# missing or garbled reports

@pytest.mark.parametrize("missing", ["metrics", "route", "endpoints"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(run_flow.FlowError, match="missing"):
        run_flow.figures(lay_out(tmp_path, **{missing: False}))


@pytest.mark.parametrize("missing", ["metrics", "route", "endpoints"])
def test_garbled_report_fails(tmp_path, missing):
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(lay_out(tmp_path, **{missing: "Error: flow stopped\n{\n"}))


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_metric_left_out_fails(tmp_path, key):
    metrics = known_metrics()
    del metrics[key]
    with pytest.raises(run_flow.FlowError, match=key):
        run_flow.figures(lay_out(tmp_path, metrics=json.dumps(metrics)))


@pytest.mark.parametrize("value", ["\"N/A\"", "null", "1e+30", "true"])
def test_unreadable_or_infinite_slack_fails(tmp_path, value):
    metrics = json.dumps(known_metrics()).replace("0.900399", value)
    with pytest.raises(run_flow.FlowError, match="setup__ws"):
        run_flow.figures(lay_out(tmp_path, metrics=metrics))


def test_unconstrained_endpoint_fails(tmp_path):
    endpoints = known_endpoints().replace("settle_b 1.406853 1.172052", "settle_b INF INF")
    with pytest.raises(run_flow.FlowError, match="unconstrained endpoints settle_b"):
        run_flow.figures(lay_out(tmp_path, endpoints=endpoints))


def test_endpoint_without_hold_check_fails(tmp_path):
    endpoints = known_endpoints().replace("short_b 1.265231 1.171425", "short_b 1.265231 INF")
    with pytest.raises(run_flow.FlowError, match="unconstrained endpoints short_b"):
        run_flow.figures(lay_out(tmp_path, endpoints=endpoints))


def test_endpoint_report_without_endpoints_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="no endpoint"):
        run_flow.figures(lay_out(tmp_path, endpoints="endpoint setup_ns hold_ns\n"))


def test_garbled_endpoint_line_fails(tmp_path):
    endpoints = known_endpoints().replace("settle 1.434275 1.165931", "settle 1.434275")
    with pytest.raises(run_flow.FlowError, match="cannot read line"):
        run_flow.figures(lay_out(tmp_path, endpoints=endpoints))


def test_reports_that_disagree_fail(tmp_path):
    endpoints = known_endpoints().replace("short 0.900399", "short 0.700399")
    with pytest.raises(run_flow.FlowError, match="worst slack"):
        run_flow.figures(lay_out(tmp_path, endpoints=endpoints))


def test_script_fails_without_a_work_folder(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--report-only"],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "worst_slack_ns" not in result.stdout


def test_script_fails_on_an_empty_work_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(tmp_path),
                             "--report-only"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_work_folder_inside_the_installed_flow_is_refused():
    flow_home = Path(run_flow.flow_environment()["FLOW_HOME"]).resolve()
    with pytest.raises(run_flow.FlowError, match="inside the installed flow"):
        run_flow.run_flow(flow_home / "lesvia_work")

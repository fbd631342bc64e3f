import json
import shutil

import pytest

from conftest import ROOT, assert_fails, load_script, parse_figures, run_main

flow_figures = load_script("flow_figures")

CASES = ROOT / "tests" / "cases" / "flow"
REPORTS = {"route": "5_2_route.json", "global_route": "5_1_grt.json", "slack": "kisbal_slack.txt"}


@pytest.fixture
def reports(tmp_path):
    for name in REPORTS.values():
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def arguments(folder):
    return ["--route", str(folder / REPORTS["route"]), "--global-route", str(folder / REPORTS["global_route"]),
            "--slack", str(folder / REPORTS["slack"])]


def figures(folder, capsys):
    code, out, err = run_main(flow_figures.main, arguments(folder), capsys)
    assert code == 0, err
    return parse_figures(out)


def set_metric(folder, report, key, value):
    path = folder / REPORTS[report]
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))


def write_slack(folder, text):
    (folder / REPORTS["slack"]).write_text(text)


def failed(folder, capsys, message):
    assert_fails(run_main(flow_figures.main, arguments(folder), capsys), message)


# known answers

def test_clean_run(reports, capsys):
    assert figures(reports, capsys) == pytest.approx({
        "violations": 0,
        "setup_slack_slow_ns": 27.6339,
        "hold_slack_slow_ns": 0.6845,
        "setup_slack_fast_ns": 30.3405,
        "hold_slack_fast_ns": 0.2010,
    }, abs=1e-4)


def test_violations_add_drc_and_both_antenna_counts(reports, capsys):
    set_metric(reports, "route", "detailedroute__route__drc_errors", 4)
    set_metric(reports, "route", "detailedroute__antenna__violating__nets", 2)
    set_metric(reports, "global_route", "globalroute__antenna__violating__nets", 1)
    assert figures(reports, capsys)["violations"] == 7


def test_only_the_final_drc_count_is_read(reports, capsys):
    assert json.loads((reports / REPORTS["route"]).read_text())["detailedroute__route__drc_errors__iter:0"] > 0
    assert figures(reports, capsys)["violations"] == 0


def test_slack_lines_in_any_order_keep_their_names(reports, capsys):
    write_slack(reports, "hold_slack_fast -3e-11\nsetup_slack_fast 2e-9\nhold_slack_slow 5e-10\nsetup_slack_slow -1.5e-9\n")
    assert figures(reports, capsys) == pytest.approx({
        "violations": 0,
        "setup_slack_slow_ns": -1.5,
        "hold_slack_slow_ns": 0.5,
        "setup_slack_fast_ns": 2.0,
        "hold_slack_fast_ns": -0.03,
    }, abs=1e-9)


# missing and malformed reports

@pytest.mark.parametrize("report", ["route", "global_route", "slack"])
def test_missing_report_fails(reports, capsys, report):
    (reports / REPORTS[report]).unlink()
    failed(reports, capsys, "not found")


@pytest.mark.parametrize("report, key", [
    ("route", "detailedroute__route__drc_errors"),
    ("route", "detailedroute__antenna__violating__nets"),
    ("global_route", "globalroute__antenna__violating__nets"),
])
def test_missing_key_fails(reports, capsys, report, key):
    set_metric(reports, report, key, None)
    failed(reports, capsys, f"has no {key}")


@pytest.mark.parametrize("value", ["0", 1.5, -1, None])
def test_count_that_is_no_count_fails(reports, capsys, value):
    path = reports / REPORTS["route"]
    metrics = json.loads(path.read_text())
    metrics["detailedroute__route__drc_errors"] = value
    path.write_text(json.dumps(metrics))
    failed(reports, capsys, "not a count")


def test_garbled_json_fails(reports, capsys):
    path = reports / REPORTS["route"]
    path.write_text(path.read_text()[:200])
    failed(reports, capsys, "cannot parse")


def test_missing_slack_line_fails(reports, capsys):
    write_slack(reports, "setup_slack_slow 1e-9\nhold_slack_slow 1e-10\nsetup_slack_fast 1e-9\n")
    failed(reports, capsys, "has no hold_slack_fast_ns")


@pytest.mark.parametrize("line", [
    "hold_slack_fast",
    "hold_slack_fast 2e-10 ns",
    "hold_slack_typical 2e-10",
    "hold_slack_fast two",
    "Error: slack.tcl, 9 unknown scene",
])
def test_garbled_slack_line_fails(reports, capsys, line):
    write_slack(reports, f"setup_slack_slow 1e-9\nhold_slack_slow 1e-10\nsetup_slack_fast 1e-9\n{line}\n")
    failed(reports, capsys, "line 4")


def test_second_slack_line_fails(reports, capsys):
    text = (reports / REPORTS["slack"]).read_text()
    write_slack(reports, text + "hold_slack_fast 1e-10\n")
    failed(reports, capsys, "second hold_slack_fast_ns")


@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "inf", "nan"])
def test_untimed_slack_fails(reports, capsys, value):
    write_slack(reports, f"setup_slack_slow {value}\nhold_slack_slow 1e-10\nsetup_slack_fast 1e-9\nhold_slack_fast 1e-10\n")
    failed(reports, capsys, "no path was timed")

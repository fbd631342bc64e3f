import os

import pytest

from conftest import ROOT, assert_fails, edited_case, load_script, parse_figures, run_main

CASES = ROOT / "tests" / "cases" / "logic"

logic = load_script("logic", "tb")


def case_log(tmp_path, name, edits=()):
    return edited_case(CASES / name, tmp_path, edits)


def figures(tmp_path, capsys, edits=(), name="logic_clean.log"):
    code, out, err = run_main(logic.main, ["--log", str(case_log(tmp_path, name, edits))], capsys)
    assert code == 0, err
    return parse_figures(out), err


def rejected(tmp_path, capsys, message, edits=(), name="logic_clean.log"):
    path = case_log(tmp_path, name, edits)
    assert_fails(run_main(logic.main, ["--log", str(path)], capsys), message)


# known answers

def test_clean_log_reads_zero(tmp_path, capsys):
    assert figures(tmp_path, capsys)[0] == {"failures": 0}


def test_early_ready_log_reads_ten(tmp_path, capsys):
    found, err = figures(tmp_path, capsys, name="logic_settle_short.log")
    assert found == {"failures": 10}
    assert err.count("logic: fail ") == 10
    assert "READY is 1 after clock edge 18, expected 0" in err


def test_one_failure_reads_one(tmp_path, capsys):
    edits = [("failures = 0", "fail wake-up: PRE is 1 after clock edge 7, expected 0 at 485.375 ns\nfailures = 1")]
    found, err = figures(tmp_path, capsys, edits)
    assert found == {"failures": 1}
    assert "logic: fail wake-up: PRE is 1 after clock edge 7" in err


def test_info_lines_are_passed_on(tmp_path, capsys):
    err = figures(tmp_path, capsys)[1]
    assert "logic: wake-up: gain at 1 GHz 18.501 dB over 80 periods, fitted 18.529 dB" in err


# malformed logs

def test_missing_failures_line_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "no failures line", [("failures = 0\n", "")])


def test_second_failures_line_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "second failures line", [("failures = 0", "failures = 0\nfailures = 0")])


@pytest.mark.parametrize("garbled", ["failures = ten", "failures = -1", "failures = 1.5", "failures: 0",
                                     "failures =", "failures = 0 0"])
def test_garbled_failures_line_fails(tmp_path, capsys, garbled):
    rejected(tmp_path, capsys, "cannot parse", [("failures = 0", garbled)])


def test_total_below_the_listed_failures_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "counts 9 failures, its log lists 10", [("failures = 10", "failures = 9")],
             name="logic_settle_short.log")


def test_total_above_the_listed_failures_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "counts 1 failures, its log lists 0", [("failures = 0", "failures = 1")])


def test_failure_line_with_a_figure_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "cannot parse",
             [("failures = 0", "fail wake-up: gain_db = 12.0\nfailures = 1")])


def test_unknown_line_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "cannot parse", [("info fit:", "VCD warning: fit:")])


def test_line_after_the_total_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "after the failures line", [("failures = 0", "failures = 0\ninfo late")])


def test_empty_log_fails(tmp_path, capsys):
    path = tmp_path / "empty.log"
    path.write_text("")
    assert_fails(run_main(logic.main, ["--log", str(path)], capsys), "no failures line")


def test_missing_log_fails(tmp_path, capsys):
    assert_fails(run_main(logic.main, ["--log", str(tmp_path / "none.log")], capsys), "not found")


# simulation

def short_bench(monkeypatch, name):
    monkeypatch.setattr(logic, "SOURCES", [CASES / f"{name}.sv"])
    monkeypatch.setattr(logic, "TOP", name)


def simulated(tmp_path, capsys):
    return run_main(logic.main, ["--work", str(tmp_path)], capsys)


def test_short_bench_runs(tmp_path, capsys, monkeypatch):
    short_bench(monkeypatch, "passing_tb")
    code, out, err = simulated(tmp_path, capsys)
    assert code == 0, err
    assert parse_figures(out) == {"failures": 0}


def test_compile_error_fails(tmp_path, capsys, monkeypatch):
    short_bench(monkeypatch, "broken_tb")
    assert_fails(simulated(tmp_path, capsys), "iverilog exited with")


def test_run_error_after_a_clean_total_fails(tmp_path, capsys, monkeypatch):
    short_bench(monkeypatch, "fatal_tb")
    assert_fails(simulated(tmp_path, capsys), "vvp exited with 1")


def test_run_writing_to_stderr_fails(tmp_path, capsys, monkeypatch):
    short_bench(monkeypatch, "stderr_tb")
    assert_fails(simulated(tmp_path, capsys), "vvp wrote to stderr")


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    short_bench(monkeypatch, "passing_tb")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert_fails(simulated(tmp_path, capsys), "kit model")


def test_unset_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert_fails(simulated(tmp_path, capsys), "PDK_ROOT is not set")


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    short_bench(monkeypatch, "passing_tb")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert_fails(simulated(tmp_path, capsys), "iverilog is not installed")


def test_missing_fit_fails(tmp_path, capsys, monkeypatch):
    short_bench(monkeypatch, "passing_tb")
    monkeypatch.setattr(logic, "FIT", tmp_path / "kisbal_fit_tt.txt")
    assert_fails(simulated(tmp_path, capsys), f"fit {tmp_path / 'kisbal_fit_tt.txt'} not found")
    assert not os.path.exists(tmp_path / "logic.vvp")


import pytest

from conftest import ROOT, assert_fails, edited_case, load_script, parse_figures, run_main

CASES = ROOT / "tests" / "cases" / "flow"

reset = load_script("reset", "tb")


def case_log(tmp_path, name, edits=()):
    return edited_case(CASES / name, tmp_path, edits)


def figures(tmp_path, capsys, edits=(), name="reset_clean.log"):
    result = run_main(reset.main, ["--log", str(case_log(tmp_path, name, edits))], capsys)
    assert result[0] == 0, result[2]
    return parse_figures(result[1])


def rejected(tmp_path, capsys, message, edits=(), name="reset_clean.log"):
    path = case_log(tmp_path, name, edits)
    assert_fails(run_main(reset.main, ["--log", str(path)], capsys), message)


# known answers

def test_clean_log_reads_zero(tmp_path, capsys):
    assert figures(tmp_path, capsys) == {"unknown_outputs": 0}


def test_register_driven_output_reads_one(tmp_path, capsys):
    assert figures(tmp_path, capsys, name="reset_pre_unknown.log") == {"unknown_outputs": 1}


@pytest.mark.parametrize("sample, unknown", [
    ("sample stopped 31.250 pd=1 pd_b=0 pre=0 ready=0", "sample stopped 31.250 pd=1 pd_b=0 pre=0 ready=z"),
    ("sample running 382.813 pd=1 pd_b=0 pre=0 ready=0", "sample running 382.813 pd=x pd_b=0 pre=0 ready=0"),
])
def test_one_unknown_sample_counts_in_either_phase(tmp_path, capsys, sample, unknown):
    edits = [(sample, unknown), ("unknown_outputs = 0", "unknown_outputs = 1")]
    assert figures(tmp_path, capsys, edits) == {"unknown_outputs": 1}


def test_two_outputs_read_two(tmp_path, capsys):
    edits = [("pd=1 pd_b=0 pre=0 ready=0\nunknown", "pd=1 pd_b=x pre=0 ready=0\nunknown"),
             ("unknown_outputs = 1", "unknown_outputs = 2")]
    assert figures(tmp_path, capsys, edits, name="reset_pre_unknown.log") == {"unknown_outputs": 2}


# malformed logs

def test_missing_log_fails(tmp_path, capsys):
    assert_fails(run_main(reset.main, ["--log", str(tmp_path / "none.log")], capsys), "not found")


def test_missing_total_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "no unknown_outputs line", [("unknown_outputs = 0\n", "")])


def test_garbled_line_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "cannot parse", [("sample running 148.438 pd=1", "sample running 148.438 pd=?")])


def test_total_against_samples_fails(tmp_path, capsys):
    rejected(tmp_path, capsys, "samples show 1", [("unknown_outputs = 1", "unknown_outputs = 0")],
             name="reset_pre_unknown.log")


def test_no_running_samples_fails(tmp_path, capsys):
    text = (CASES / "reset_clean.log").read_text()
    kept = "".join(line for line in text.splitlines(True) if "running" not in line)
    (tmp_path / "stopped.log").write_text(kept)
    assert_fails(run_main(reset.main, ["--log", str(tmp_path / "stopped.log")], capsys), "clock running")


# simulation

def test_testbench_runs_in_icarus(tmp_path, capsys):
    result = run_main(reset.main, ["--work", str(tmp_path)], capsys)
    assert result[0] == 0, result[2]
    assert parse_figures(result[1]) == {"unknown_outputs": 0}
    assert (tmp_path / "vvp.log").is_file()


def test_compile_error_fails(tmp_path, capsys, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module kisbal_seq_reset_tb;\n    wire\nendmodule\n")
    monkeypatch.setattr(reset, "SOURCES", [broken])
    assert_fails(run_main(reset.main, ["--work", str(tmp_path)], capsys), "iverilog exited")


def test_kit_models_missing_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert_fails(run_main(reset.main, ["--work", str(tmp_path)], capsys), "kit model")

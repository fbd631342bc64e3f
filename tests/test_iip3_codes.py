import csv
import shutil
from pathlib import Path

import pytest
from conftest import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "iip3_codes"
RUNS = ["tt_code0", "tt_code1", "ss_hot_code0", "ss_hot_code1"]

iip3_codes = load_script("iip3_codes")


def arguments(tmp_path, runs_in=CASES / "runs", runs=RUNS):
    return ["--runs-in", str(runs_in), "--transistor", str(CASES / "iip3_codes.csv"),
            "--gm3", str(CASES / "gm3.txt"), "--table", str(tmp_path / "table.csv"), *runs]


def test_peaks_in_both_orders(tmp_path, capsys):
    assert iip3_codes.main(arguments(tmp_path)) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("tt: model peak 6.50 dBm at code 0, gm3 null at code 3 (+3 codes)")
    assert "transistor two-tone 6.69 dBm" in out[0]
    assert out[1].startswith("ss_hot: model peak -2.80 dBm at code 1, gm3 null at code 5 (+4 codes)")

    with open(tmp_path / "table.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["corner"], row["code"], row["model_iip3_dbm"]) for row in rows] == [
        ("tt", "0", "6.500"), ("tt", "1", "6.200"), ("ss_hot", "0", "-3.100"), ("ss_hot", "1", "-2.800")]
    assert rows[1]["two_tone_iip3_dbm"] == "6.584" and rows[2]["two_tone_iip3_dbm"] == ""


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    return runs, runs / "tt_code1" / "spec" / "model" / "tt_code_1.0" / "command.log"


@pytest.mark.parametrize("old, new, message", [
    ("iip3_dbm = 6.20", "iip3_dbm = six", "is not 'name = number'"),
    ("iip3_dbm = 6.20\n", "", "missing iip3_dbm"),
    ("code = 1", "code = 4", "ran code 4"),
])
def test_a_bad_run_fails(tmp_path, capsys, old, new, message):
    runs, log = copy_runs(tmp_path)
    log.write_text(log.read_text().replace(old, new))
    assert iip3_codes.main(arguments(tmp_path, runs)) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


def test_a_missing_run_fails(tmp_path, capsys):
    runs, log = copy_runs(tmp_path)
    log.unlink()
    assert iip3_codes.main(arguments(tmp_path, runs)) == 1
    assert "0 model command logs" in capsys.readouterr().err


def test_a_badly_named_run_fails(tmp_path, capsys):
    assert iip3_codes.main(arguments(tmp_path, runs=["tt_code0", "tt-1"])) == 1
    assert "not CORNER_codeN" in capsys.readouterr().err


def test_a_gm3_line_without_null_fails(tmp_path):
    (tmp_path / "gm3.txt").write_text("gm3 tt: gm3_sum_ma_v3=-61.766\n")
    with pytest.raises(iip3_codes.CodesError, match="no null_code"):
        iip3_codes.read_gm3(tmp_path / "gm3.txt")


def test_a_transistor_table_without_iip3_fails(tmp_path):
    (tmp_path / "table.csv").write_text("corner,code,gain_db\ntt,0,18.6\n")
    with pytest.raises(iip3_codes.CodesError, match="lacks"):
        iip3_codes.read_transistor(tmp_path / "table.csv")


def test_missing_records_fail(tmp_path):
    with pytest.raises(iip3_codes.CodesError, match="not found"):
        iip3_codes.read_transistor(tmp_path / "none.csv")
    with pytest.raises(iip3_codes.CodesError, match="not found"):
        iip3_codes.read_gm3(tmp_path / "none.txt")

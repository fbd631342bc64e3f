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
    ("iip3_dbm = 6.20\n", "", "command.log: no iip3_dbm"),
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


def test_m3_off_beside_each_peak(tmp_path, capsys):
    # unequal M3-off figures, and the corners of the table in the other order than the runs
    (tmp_path / "m3_off.csv").write_text("corner,code,iip3_code_dbm,iip3_m3_off_dbm,m3_gain_db\n"
                                        "ss_hot,1,-2.5,-2.0,-0.5\ntt,0,6.7,7.3,-0.6\n")
    assert iip3_codes.main(arguments(tmp_path) + ["--m3-off", str(tmp_path / "m3_off.csv"),
                                                  "--plot", str(tmp_path / "codes.png")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("tt: model peak 6.50 dBm") and out[0].endswith("with M3 off 7.30 dBm")
    assert out[1].startswith("ss_hot: model peak -2.80 dBm") and out[1].endswith("with M3 off -2.00 dBm")
    assert (tmp_path / "codes.png").stat().st_size > 0


def test_a_garbled_or_missing_m3_off_table_fails(tmp_path, capsys):
    (tmp_path / "m3_off.csv").write_text("corner,code,iip3_m3_off_dbm\ntt,0,seven\n")
    assert iip3_codes.main(arguments(tmp_path) + ["--m3-off", str(tmp_path / "m3_off.csv")]) == 1
    assert "lacks corner or iip3_m3_off_dbm" in capsys.readouterr().err
    with pytest.raises(iip3_codes.CodesError, match="not found"):
        iip3_codes.read_m3_off(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("corner,code,iip3_m3_off_dbm\n")
    with pytest.raises(iip3_codes.CodesError, match="no rows"):
        iip3_codes.read_m3_off(tmp_path / "empty.csv")


def test_a_corner_without_gm3_null(tmp_path, capsys):
    # the record of a corner whose summed gm3 never crosses zero, beside one that does
    (tmp_path / "gm3.txt").write_text(
        "gm3 tt: the post of bench gm3 exited with 1: gm3.py: the summed gm3 does not cross zero over "
        "0.5092 to 0.8242 V (it runs from -605.4 to -51.78 mA/V3)\n"
        "gm3 ss_hot: gm3_sum_ma_v3=-66.059, null_vg3_v=0.63274, null_code=5, iip3_null_dbm=22.604\n")
    assert iip3_codes.read_gm3(tmp_path / "gm3.txt") == {"tt": None, "ss_hot": (5, 22.604)}
    argv = arguments(tmp_path)
    argv[argv.index("--gm3") + 1] = str(tmp_path / "gm3.txt")
    assert iip3_codes.main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    assert "no gm3 null over the swept M3 bias" in out[0] and "gm3 null at code 5" in out[1]


def test_a_gm3_run_without_result_fails(tmp_path):
    (tmp_path / "gm3.txt").write_text("gm3 tt: no result, see build/records/gm3/tt.log\n")
    with pytest.raises(iip3_codes.CodesError, match="no null_code"):
        iip3_codes.read_gm3(tmp_path / "gm3.txt")

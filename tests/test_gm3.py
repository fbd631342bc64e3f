import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import edit_line, assert_fails, load_script, parse_figures, run_main

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gm3.py"
CASES = ROOT / "tests" / "cases" / "gm3"

gm3 = load_script("gm3")

TAPS = 0.55 + 0.015 * np.arange(8)
K2 = 0.9


# synthetic pair

def linear_gm3(null, slope):
    return lambda bias: slope * (bias - null)


def gm(bias):
    return 0.05 + 0.1 * (bias - 0.6)


def sweep(gm3_of_bias, biases=None, deltas=None, noise=0.0):
    """Rows of (delta, bias, current) with known g1 and g3 and strong even and fifth-order terms."""
    biases = np.round(np.arange(0.45, 0.7501, 0.005), 6) if biases is None else biases
    deltas = np.round(np.arange(-0.02, 0.02001, 0.001), 6) if deltas is None else deltas
    rng = np.random.default_rng(5)
    rows = []
    for bias in biases:
        current = (0.001 + 0.02 * (bias - 0.45) ** 2 + gm(bias) * deltas + 0.4 * deltas ** 2
                   + gm3_of_bias(bias) * deltas ** 3 - 3.0 * deltas ** 4 + 2000.0 * deltas ** 5)
        current = current + noise * rng.standard_normal(deltas.size)
        rows += [(delta, bias, value) for delta, value in zip(deltas, current)]
    return np.array(rows)


def write_wrdata(path, names, rows):
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, rows, code=6, g3=None, taps=TAPS, k2=K2, k3=0.89):
    folder.mkdir(parents=True, exist_ok=True)
    g3 = taps[code] if g3 is None else g3
    write_wrdata(folder / "gm3.dat", ["v-sweep", "gate3", "ipair"], rows)
    names = ["vdd", "code", "g2", "g3"] + [f"t{index}" for index in range(8)]
    write_wrdata(folder / "gm3_bias.dat", names, [[1.8, code, 0.88, g3, *taps]])
    write_wrdata(folder / "gm3_k.dat", ["frequency", "k2", "k3"], [[1e9, k2, k3]])


def figures(rows, code=6, g3=None, taps=TAPS, k2=K2):
    g3 = taps[code] if g3 is None else g3
    return gm3.gm3_figures(rows[:, 0], rows[:, 1], rows[:, 2], code, g3, taps, k2)


def expected_iip3(g1, g3, k=K2):
    amplitude = math.sqrt(4 / 3 * abs(g1 / g3))
    return 10 * math.log10((2 * amplitude / k) ** 2 / 400 / 1e-3)


def run(argv, capsys):
    return run_main(gm3.main, argv, capsys)


def fails(folder, capsys, message):
    assert_fails(run(["--dir", str(folder)], capsys), message)


# known answers

def test_stored_case_from_command_line():
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(CASES / "rising")],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)

    # null at 0.5983 V, 3.3 mV above tap 3 (0.595 V), where gm is 49.5 mS and gm3 -16.5 mA/V3,
    # so the pair's gates reach their IIP3 at 2 V; the deck ran at code 6 (0.64 V)
    assert values["null_vg3_v"] == pytest.approx(0.5983, abs=1e-6)
    assert values["null_code"] == 3
    assert values["gm3_sum_ma_v3"] == pytest.approx(5 * (0.64 - 0.5983) * 1e3, rel=1e-4)
    assert values["iip3_null_dbm"] == pytest.approx(10 * math.log10((2 * 2 / 0.9) ** 2 / 400 / 1e-3), abs=2e-3)
    assert values["iip3_null_dbm"] == pytest.approx(16.9357, abs=2e-3)
    assert "nulls at 0.5983 V" in result.stdout


def test_folder_from_environment():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "rising"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            cwd=ROOT, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["null_code"] == 3


@pytest.mark.parametrize("slope", [5.0, -5.0])
def test_crossing_in_either_direction(slope):
    result = figures(sweep(linear_gm3(0.5983, slope)))
    assert result["null_vg3_v"] == pytest.approx(0.5983, abs=1e-7)
    assert result["null_code"] == 3
    assert result["gm3_sum_ma_v3"] == pytest.approx(slope * (TAPS[6] - 0.5983) * 1e3, rel=1e-5)
    assert result["g3_null"] == pytest.approx(slope * (TAPS[3] - 0.5983), rel=1e-4)
    assert result["iip3_null_dbm"] == pytest.approx(expected_iip3(gm(TAPS[3]), 5 * (TAPS[3] - 0.5983)), abs=1e-3)


@pytest.mark.parametrize("null, code", [
    (0.5983, 3), (0.6067, 4),
    (0.5563, 0), (0.5588, 1),
    (0.6463, 6), (0.6488, 7),
    (0.48, 0), (0.72, 7),
])
def test_nearest_code(null, code):
    result = figures(sweep(linear_gm3(null, 4.0)))
    assert result["null_vg3_v"] == pytest.approx(null, abs=1e-7)
    assert result["null_code"] == code
    assert result["g3_null"] == pytest.approx(4.0 * (TAPS[code] - null), rel=1e-4)


def test_gm3_at_the_run_code_reads_the_gate_not_the_tap():
    rows = sweep(linear_gm3(0.6, 3.0))
    assert figures(rows, code=1)["gm3_sum_ma_v3"] == pytest.approx(3.0 * (TAPS[1] - 0.6) * 1e3, rel=1e-5)
    assert figures(rows, code=5)["gm3_sum_ma_v3"] == pytest.approx(3.0 * (TAPS[5] - 0.6) * 1e3, rel=1e-5)
    assert figures(rows, code=5, g3=0.6212)["gm3_sum_ma_v3"] == pytest.approx(3.0 * 0.0212 * 1e3, rel=1e-5)


@pytest.mark.parametrize("roots, null", [((0.50, 0.62), 0.62), ((0.59, 0.72), 0.59)])
def test_of_two_nulls_the_one_nearest_the_ladder_middle(roots, null):
    low, high = roots
    result = figures(sweep(lambda bias: -20.0 * (bias - low) * (bias - high)))
    assert result["crossings"] == pytest.approx([low, high], abs=2e-4)
    assert result["null_vg3_v"] == pytest.approx(null, abs=2e-4)


def test_fit_is_exact_where_a_cubic_fit_is_not():
    biases = np.array([0.55, 0.6, 0.65])
    rows = sweep(linear_gm3(0.6, 2.0), biases=biases)
    _, g1, g3, spread = gm3.sweep_coefficients(rows[:, 0], rows[:, 1], rows[:, 2])
    assert g3 == pytest.approx([-0.1, 0.0, 0.1], abs=1e-6)
    assert g1 == pytest.approx(gm(biases), rel=1e-6)
    assert spread < 1e-4
    delta, current = rows[rows[:, 1] == 0.55][:, 0], rows[rows[:, 1] == 0.55][:, 2]
    assert gm3.taylor(delta, current, 0.02, degree=3)[1] != pytest.approx(-0.1, rel=0.01)


def test_iip3_formula():
    assert gm3.iip3_dbm(0.0495, -0.0165, 0.9) == pytest.approx(16.9357, abs=1e-4)
    assert gm3.iip3_dbm(0.0495, 0.0165, 0.9) == pytest.approx(16.9357, abs=1e-4)
    assert gm3.iip3_dbm(0.0495, 0.033, 0.9) == pytest.approx(16.9357 - 10 * math.log10(2), abs=1e-4)
    assert gm3.iip3_dbm(0.0495, 0.0165, 0.45) == pytest.approx(16.9357 + 20 * math.log10(2), abs=1e-4)


def test_iip3_unbounded_or_negative_gm_fails():
    with pytest.raises(gm3.Gm3Error, match="unbounded"):
        gm3.iip3_dbm(0.05, 0.0, 0.9)
    with pytest.raises(gm3.Gm3Error, match="not positive"):
        gm3.iip3_dbm(-0.05, 0.01, 0.9)


def test_small_noise_passes_the_stability_check():
    result = figures(sweep(linear_gm3(0.5983, 5.0), noise=1e-10))
    assert result["null_vg3_v"] == pytest.approx(0.5983, abs=1e-4)


# failures

def test_no_crossing_fails(tmp_path, capsys):
    write_case(tmp_path, sweep(lambda bias: -0.3 + 0.5 * (bias - 0.45)))
    fails(tmp_path, capsys, "does not cross zero over 0.4500 to 0.7500 V")


def test_unstable_fit_fails(tmp_path, capsys):
    write_case(tmp_path, sweep(linear_gm3(0.5983, 5.0), noise=2e-6))
    fails(tmp_path, capsys, "unstable fit")


def test_window_not_covered_fails(tmp_path, capsys):
    write_case(tmp_path, sweep(linear_gm3(0.6, 5.0), deltas=np.round(np.arange(-0.015, 0.01501, 0.001), 6)))
    fails(tmp_path, capsys, "short of the +-20 mV fit window")


def test_coarse_step_fails(tmp_path, capsys):
    write_case(tmp_path, sweep(linear_gm3(0.6, 5.0), deltas=np.round(np.arange(-0.02, 0.02001, 0.004), 6)))
    fails(tmp_path, capsys, "5 points in the +-10 mV fit window, at least 11 needed")


def test_single_bias_fails(tmp_path, capsys):
    write_case(tmp_path, sweep(linear_gm3(0.6, 5.0), biases=np.array([0.6])))
    fails(tmp_path, capsys, "at least 2 needed")


def test_nearest_tap_outside_the_sweep_fails(tmp_path, capsys):
    write_case(tmp_path, sweep(linear_gm3(0.601, 5.0), biases=np.round(np.arange(0.60, 0.6601, 0.005), 6)), code=5)
    fails(tmp_path, capsys, "tap 3 at 0.5950 V is outside the swept 0.6000 to 0.6600 V")


@pytest.mark.parametrize("name", ["gm3.dat", "gm3_bias.dat", "gm3_k.dat"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_case(tmp_path, sweep(linear_gm3(0.6, 5.0)))
    (tmp_path / name).unlink()
    fails(tmp_path, capsys, f"{name}: file not found")


def test_missing_file_fails_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run([], capsys)
    assert code != 0
    assert "no run folder" in err


def drop_field(name, number):
    def edit(folder):
        lines = (folder / name).read_text().splitlines()
        lines[number] = lines[number].rsplit(maxsplit=1)[0]
        (folder / name).write_text("\n".join(lines) + "\n")
    return edit


def replace_text(name, text):
    return lambda folder: (folder / name).write_text(text)


def append_row(name):
    def edit(folder):
        lines = (folder / name).read_text().splitlines()
        (folder / name).write_text("\n".join(lines + lines[1:]) + "\n")
    return edit


@pytest.mark.parametrize("edit, message", [
    (edit_line("gm3.dat", 0, "ipair", "ipairs"), "no column 'ipair'"),
    (edit_line("gm3.dat", 0, "ipair", "gate3"), "column 'gate3' appears 2 times"),
    (edit_line("gm3.dat", 7, "e-", "x-"), "line 8 has a non-numeric field"),
    (edit_line("gm3.dat", 7, "4.50000000e-01", "nan"), "line 8 has a NaN"),
    (drop_field("gm3.dat", 9), "line 10 has 2 fields"),
    (replace_text("gm3.dat", ""), "empty file"),
    (replace_text("gm3.dat", " v-sweep gate3 ipair\n 0 0.6 0.006\n"), "at least 2 needed"),
    (edit_line("gm3_bias.dat", 0, "t5", "t55"), "no column 't5'"),
    (edit_line("gm3_bias.dat", 1, " 6.00000000e+00", " 6.50000000e+00"), "not an integer"),
    (edit_line("gm3_bias.dat", 1, " 6.00000000e+00", " 9.00000000e+00"), "not an integer from 0 to 7"),
    (edit_line("gm3_bias.dat", 1, "5.80000000e-01", "5.60000000e-01"), "do not rise with the code"),
    (edit_line("gm3_bias.dat", 1, "8.80000000e-01", "inf"), "NaN or infinite"),
    (append_row("gm3_bias.dat"), "more than one operating point"),
    (edit_line("gm3_k.dat", 0, "k2", "kk"), "no column 'k2'"),
    (edit_line("gm3_k.dat", 1, "9.00000000e-01", "1.20000000e+00"), "k2 must be one value"),
    (edit_line("gm3_k.dat", 1, "8.90000000e-01", "0.00000000e+00"), "k3 must be one value"),
])
def test_garbled_input_fails(tmp_path, capsys, edit, message):
    write_case(tmp_path, sweep(linear_gm3(0.6, 5.0)))
    edit(tmp_path)
    fails(tmp_path, capsys, message)


def test_gate_bias_that_falls_fails(tmp_path, capsys):
    rows = sweep(linear_gm3(0.6, 5.0))
    write_case(tmp_path, rows[::-1])
    fails(tmp_path, capsys, "does not rise")

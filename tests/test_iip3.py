import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import edit_line, assert_fails, load_script, parse_figures, run_main

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "iip3.py"
CASES = ROOT / "tests" / "cases" / "iip3"

iip3 = load_script("iip3")

FREQ1, FREQ2 = 1.00e9, 1.02e9
LOWER, UPPER = 2 * FREQ1 - FREQ2, 2 * FREQ2 - FREQ1
START, STOP = 300e-9, 350e-9
STEP = 2e-12
GAIN = 7.0
COUPLING = 0.45


# synthetic runs

def emf(level_dbm):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def times(step=STEP, start=START, stop=STOP):
    """Uneven steps of 0.7 to 1 times step, from a little before start to stop."""
    rng = np.random.default_rng(3)
    steps = step * rng.uniform(0.7, 1.0, int(1.2 * (stop - start) / step) + 20)
    time = start - 10 * step + np.cumsum(np.concatenate(([0], steps)))
    return np.append(time[time < stop], stop)


def tone(time, amplitude, freq, phase=0.0):
    return amplitude * np.sin(2 * np.pi * freq * time + phase)


def two_tone(level_dbm, iip3_dbm, lower=1.0, upper=1.0, source=(1.0, 1.0), products=1.0, step=STEP, stop=STOP):
    """One level whose larger IM3 sideband puts the IIP3 at iip3_dbm, then scaled by products."""
    time = times(step, stop=stop)
    amplitude = emf(level_dbm)
    src = tone(time, source[0] * amplitude, FREQ1) + tone(time, source[1] * amplitude, FREQ2)
    rfin = 0.04 + tone(time, COUPLING * amplitude, FREQ1, -0.3) + tone(time, COUPLING * amplitude, FREQ2, -0.3)

    fundamental = GAIN * COUPLING * amplitude
    product = products * fundamental * 10 ** (-(iip3_dbm - level_dbm) / 10) / max(lower, upper)
    outd = (0.1 + tone(time, fundamental, FREQ1, 2.0) + tone(time, fundamental, FREQ2, 2.0)
            + tone(time, lower * product, LOWER, 0.7) + tone(time, upper * product, UPPER, -1.1)
            + tone(time, 0.01 * fundamental, FREQ2 - FREQ1, 0.2) + tone(time, 0.05 * fundamental, 2 * FREQ1)
            + tone(time, 0.08 * fundamental, FREQ1 + FREQ2) + tone(time, 0.02 * fundamental, 3 * FREQ1))
    return {"time": time, "src": src, "rfin": rfin, "outd": outd}


def polynomial(level_dbm, g1, g3):
    """A matched input into outd = g1 x + g3 x^3 of the tones x on rf_in."""
    time = times()
    amplitude = emf(level_dbm)
    src = tone(time, amplitude, FREQ1) + tone(time, amplitude, FREQ2)
    signal = src / 2
    return {"time": time, "src": src, "rfin": 0.04 + signal, "outd": g1 * signal + g3 * signal ** 3}


def write_wrdata(path, columns, names=("src", "rfin", "outd")):
    header = "".join(f" {name:<15}" for name in ("time",) + tuple(names))
    rows = np.column_stack([columns["time"]] + [columns[name] for name in names])
    lines = [header] + ["".join(f"{value: .10e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def marks_text(code=4, low_level=-30, high_level=-20, freq1=FREQ1, freq2=FREQ2, start=START, stop=STOP):
    return (f"code = {code}\nfreq1 = {freq1:g}\nfreq2 = {freq2:g}\nlevel_low = {low_level}\nlevel_high = {high_level}\n"
            f"window_start = {start:g}\nwindow_stop = {stop:g}\n")


def write_case(folder, low=None, high=None, **marks):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "twotone_low.dat", two_tone(-30, 10.0) if low is None else low)
    write_wrdata(folder / "twotone_high.dat", two_tone(-20, 10.0) if high is None else high)
    (folder / "twotone.marks").write_text(marks_text(**marks))


def run(argv, capsys):
    return run_main(iip3.main, argv, capsys)


def measured(folder, capsys):
    code, out, err = run(["--dir", str(folder)], capsys)
    assert code == 0, err
    return parse_figures(out), out


def fails(folder, capsys, message):
    assert_fails(run(["--dir", str(folder)], capsys), message)


# known answers

def test_known_intercept(tmp_path, capsys):
    write_case(tmp_path)
    values, out = measured(tmp_path, capsys)
    assert values["iip3_dbm"] == pytest.approx(10.0, abs=0.01)
    assert values["iip3_high_dbm"] == pytest.approx(10.0, abs=0.01)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.002)
    assert values["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert values["code"] == 4
    assert "iip3_dbm is taken at the lower level" in out


@pytest.mark.parametrize("intercept", [-3.0, 7.0, 16.5])
def test_intercept_follows_the_products(intercept):
    low = iip3.level_figures(two_tone(-30, intercept), FREQ1, FREQ2, START, STOP)
    high = iip3.level_figures(two_tone(-20, intercept), FREQ1, FREQ2, START, STOP)
    assert low["pin_dbm"] == pytest.approx(-30.0, abs=0.002)
    assert high["pin_dbm"] == pytest.approx(-20.0, abs=0.002)
    values = iip3.iip3_figures(low, high)
    assert values["iip3_dbm"] == pytest.approx(intercept, abs=0.01)
    assert values["iip3_high_dbm"] == pytest.approx(intercept, abs=0.01)


def test_polynomial_intercept(tmp_path, capsys):
    # a_ip3^2 = 4/3 g1/g3 on rf_in, and a matched source gives a_ip3^2 / (2 x 50 ohm); the
    # fundamental compresses by 9/4 g3 a^3, which the expected values carry
    g1, g3 = 6.0, -20.0
    expected = 10 * math.log10(4 / 3 * abs(g1 / g3) / 100 / 1e-3)
    compression = {level: 20 * math.log10(1 + 9 / 4 * g3 / g1 * (emf(level) / 2) ** 2) for level in (-30, -20)}
    write_case(tmp_path, polynomial(-30, g1, g3), polynomial(-20, g1, g3))
    values, _ = measured(tmp_path, capsys)
    assert expected == pytest.approx(6.02, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(expected + compression[-30] / 2, abs=0.005)
    assert values["iip3_high_dbm"] == pytest.approx(expected + compression[-20] / 2, abs=0.005)
    assert values["im3_slope"] == pytest.approx(30 / (10 + compression[-20] - compression[-30]), abs=0.002)
    assert values["gain_db"] == pytest.approx(20 * math.log10(g1) + compression[-30], abs=0.005)


def test_source_twice_as_large_raises_the_intercept():
    base = iip3.level_figures(two_tone(-30, 10.0), FREQ1, FREQ2, START, STOP)
    doubled = iip3.level_figures(two_tone(-30, 10.0, source=(2.0, 2.0)), FREQ1, FREQ2, START, STOP)
    assert doubled["pin_dbm"] - base["pin_dbm"] == pytest.approx(20 * math.log10(2), abs=0.002)
    assert iip3.intercept(doubled) - iip3.intercept(base) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_products_twice_as_large_lower_the_intercept():
    base = iip3.level_figures(two_tone(-30, 10.0), FREQ1, FREQ2, START, STOP)
    doubled = iip3.level_figures(two_tone(-30, 10.0, products=2.0), FREQ1, FREQ2, START, STOP)
    assert doubled["p3_db"] - base["p3_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert iip3.intercept(doubled) == pytest.approx(10.0 - 10 * math.log10(2), abs=0.01)
    assert doubled["p1_db"] == pytest.approx(base["p1_db"], abs=0.001)


@pytest.mark.parametrize("lower, upper, side", [
    (1.0, 0.5, LOWER), (0.5, 1.0, UPPER), (1.0, 0.25, LOWER), (0.25, 1.0, UPPER),
])
def test_worst_sideband_in_either_order(lower, upper, side):
    level = iip3.level_figures(two_tone(-30, 8.0, lower=lower, upper=upper), FREQ1, FREQ2, START, STOP)
    assert level["im3_freq"] == side
    assert iip3.intercept(level) == pytest.approx(8.0, abs=0.01)
    spread = abs(level["im3_low_db"] - level["im3_high_db"])
    assert spread == pytest.approx(abs(20 * math.log10(lower / upper)), abs=0.03)


def test_worst_sideband_named_in_the_notes(tmp_path, capsys):
    write_case(tmp_path, two_tone(-30, 10.0, lower=0.5), two_tone(-20, 10.0, upper=0.5))
    values, out = measured(tmp_path, capsys)
    assert values["iip3_dbm"] == pytest.approx(10.0, abs=0.01)
    low_note, high_note = [line for line in out.splitlines() if line.endswith("product")]
    assert low_note.startswith("low level") and "from the 1.040 GHz product" in low_note
    assert high_note.startswith("high level") and "from the 0.980 GHz product" in high_note


@pytest.mark.parametrize("low_level, high_level", [(-35, -25), (-30, -15)])
def test_slope_of_three_at_other_levels(tmp_path, capsys, low_level, high_level):
    write_case(tmp_path, two_tone(low_level, 4.0), two_tone(high_level, 4.0),
               low_level=low_level, high_level=high_level)
    values, _ = measured(tmp_path, capsys)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.002)
    assert values["iip3_dbm"] == pytest.approx(4.0, abs=0.01)


def test_slope_inside_the_range_passes(tmp_path, capsys):
    # IM3 rising 26 dB for 10 dB moves the intercept by 2 dB between the levels
    write_case(tmp_path, two_tone(-30, 10.0), two_tone(-20, 12.0))
    values, _ = measured(tmp_path, capsys)
    assert values["im3_slope"] == pytest.approx(2.6, abs=0.002)
    assert values["iip3_dbm"] == pytest.approx(10.0, abs=0.01)
    assert values["iip3_high_dbm"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("high_iip3, slope", [(10.0, 3.0), (15.0, 2.0), (7.0, 3.6)])
def test_slope_outside_the_range_is_still_measured(high_iip3, slope):
    low = iip3.level_figures(two_tone(-30, 10.0), FREQ1, FREQ2, START, STOP)
    high = iip3.level_figures(two_tone(-20, high_iip3), FREQ1, FREQ2, START, STOP)
    assert iip3.im3_slope(low, high) == pytest.approx(slope, abs=0.002)


def test_slope_of_swapped_levels_fails():
    low = iip3.level_figures(two_tone(-30, 10.0), FREQ1, FREQ2, START, STOP)
    high = iip3.level_figures(two_tone(-20, 10.0), FREQ1, FREQ2, START, STOP)
    with pytest.raises(iip3.Iip3Error, match="not a rise of 3 dB"):
        iip3.im3_slope(high, low)


def test_stored_marks_from_command_line(tmp_path):
    shutil.copy(CASES / "twotone.marks", tmp_path / "twotone.marks")
    write_wrdata(tmp_path / "twotone_low.dat", two_tone(-30, 6.5))
    write_wrdata(tmp_path / "twotone_high.dat", two_tone(-20, 6.5))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            cwd=ROOT, env=environment, timeout=120)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["iip3_dbm"] == pytest.approx(6.5, abs=0.01)
    assert values["code"] == 0


# failures

def test_slope_of_two_fails(tmp_path, capsys):
    # IM3 rising 20 dB for 10 dB: the intercept moves 5 dB between the levels
    write_case(tmp_path, two_tone(-30, 10.0), two_tone(-20, 15.0))
    fails(tmp_path, capsys, "IM3 rises 2.000 dB per dB of fundamental")


def test_steep_slope_fails(tmp_path, capsys):
    write_case(tmp_path, two_tone(-30, 10.0), two_tone(-20, 7.4))
    fails(tmp_path, capsys, "IM3 rises 3.520")


def test_steeper_slope_fails(tmp_path, capsys):
    write_case(tmp_path, two_tone(-30, 10.0), two_tone(-20, 7.0))
    fails(tmp_path, capsys, "outside 2.5 to 3.5")


def test_levels_swapped_between_files_fail(tmp_path, capsys):
    write_case(tmp_path, two_tone(-20, 10.0), two_tone(-30, 10.0))
    fails(tmp_path, capsys, "twotone_low.dat: the source gives -20.000 dBm per tone, the deck sets -30 dBm")


def test_levels_swapped_in_the_marks_fail(tmp_path, capsys):
    write_case(tmp_path, low_level=-20, high_level=-30)
    fails(tmp_path, capsys, "the deck sets -20 dBm")


def test_equal_levels_fail(tmp_path, capsys):
    write_case(tmp_path, two_tone(-30, 10.0), two_tone(-30, 10.0), high_level=-30)
    fails(tmp_path, capsys, "not a rise of 3 dB")


def test_tones_swapped_in_the_marks_fail(tmp_path, capsys):
    write_case(tmp_path, freq1=FREQ2, freq2=FREQ1)
    fails(tmp_path, capsys, "must rise")


def test_unequal_tones_fail(tmp_path, capsys):
    write_case(tmp_path, two_tone(-30, 10.0, source=(1.0, 0.98)))
    fails(tmp_path, capsys, "not equal within 0.05 dB")


def test_window_of_no_whole_beat_fails(tmp_path, capsys):
    write_case(tmp_path, stop=340e-9)
    fails(tmp_path, capsys, "not a whole number")


def test_window_beyond_the_data_fails(tmp_path, capsys):
    write_case(tmp_path, two_tone(-30, 10.0, stop=349e-9))
    fails(tmp_path, capsys, "short of the window 300 to 350 ns")


def test_coarse_step_fails(tmp_path, capsys):
    write_case(tmp_path, two_tone(-30, 10.0, step=6e-12))
    fails(tmp_path, capsys, "more than 1/200 of a period at 1.04 GHz")


def test_no_products_fail(tmp_path, capsys):
    flat = two_tone(-30, 10.0)
    flat["outd"] = flat["outd"] * 0 + 0.1
    write_case(tmp_path, flat)
    fails(tmp_path, capsys, "no tone in the output voltage")


@pytest.mark.parametrize("name", ["twotone_low.dat", "twotone_high.dat", "twotone.marks"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    fails(tmp_path, capsys, f"{name}: file not found")


@pytest.mark.parametrize("column", ["src", "rfin", "outd"])
def test_missing_column_fails(tmp_path, capsys, column):
    write_case(tmp_path)
    names = [name for name in ("src", "rfin", "outd") if name != column]
    write_wrdata(tmp_path / "twotone_high.dat", two_tone(-20, 10.0), names)
    fails(tmp_path, capsys, f"no column '{column}'")


def drop_line(name, start):
    def edit(folder):
        lines = [line for line in (folder / name).read_text().splitlines() if not line.startswith(start)]
        (folder / name).write_text("\n".join(lines) + "\n")
    return edit


def truncate_line(name, number):
    def edit(folder):
        lines = (folder / name).read_text().splitlines()
        lines[number] = lines[number].rsplit(maxsplit=1)[0]
        (folder / name).write_text("\n".join(lines) + "\n")
    return edit


@pytest.mark.parametrize("edit, message", [
    (edit_line("twotone_low.dat", 500, "e-", "x-"), "line 501 has a non-numeric field"),
    (edit_line("twotone_low.dat", 500, " ", " nan ", ), "line 501 has"),
    (truncate_line("twotone_high.dat", 900), "line 901 has 3 fields, the header has 4"),
    (edit_line("twotone_low.dat", 0, "time", "frequency"), "first column is 'frequency'"),
    (edit_line("twotone.marks", 3, "-30", "minus 30"), "line 4 is not 'name = number'"),
    (drop_line("twotone.marks", "window_stop"), "missing window_stop"),
    (edit_line("twotone.marks", 0, "4", "4.5"), "trim code 4.5 read from the circuit"),
    (edit_line("twotone.marks", 0, "4", "8"), "not an integer from 0 to 7"),
    (edit_line("twotone.marks", 0, "4", "-1"), "not an integer from 0 to 7"),
])
def test_garbled_input_fails(tmp_path, capsys, edit, message):
    write_case(tmp_path)
    edit(tmp_path)
    fails(tmp_path, capsys, message)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run([], capsys)
    assert code != 0
    assert "no run folder" in err


def test_missing_file_fails_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "twotone.marks: file not found" in result.stderr


# table of runs

RUNS = ["tt_code0", "tt_code4", "tt_code7", "ss_cold_code2", "ss_cold_code6"]


def table(tmp_path, capsys, runs=RUNS, folder=CASES / "runs"):
    output = tmp_path / "iip3_codes.csv"
    code, out, err = run(["--table", str(output), "--runs-in", str(folder)] + runs, capsys)
    rows = output.read_text().splitlines() if output.is_file() else []
    return code, out, err, rows


def test_table_of_stored_runs(tmp_path, capsys):
    code, out, err, rows = table(tmp_path, capsys)
    assert code == 0, err
    assert rows[0] == "corner,code,iip3_dbm,iip3_high_dbm,im3_slope,gain_db,minutes"
    assert rows[1] == "tt,0,5.500,5.468,2.990,17.010,4.0"
    assert len(rows) == 6
    assert "best code at tt: 0 (5.50 dBm)" in out
    assert "best code at ss_cold: 6 (3.25 dBm)" in out


@pytest.mark.parametrize("runs", [["tt_code7", "tt_code4", "tt_code0"], ["tt_code0", "tt_code4", "tt_code7"]])
def test_best_code_in_either_order(tmp_path, capsys, runs):
    code, out, err, rows = table(tmp_path, capsys, runs)
    assert code == 0, err
    assert out.strip() == "best code at tt: 0 (5.50 dBm)"


def test_best_code_is_the_highest():
    rows = [{"corner": "tt", "code": 3, "iip3_dbm": 6.0}, {"corner": "tt", "code": 5, "iip3_dbm": 6.4},
            {"corner": "ff_hot", "code": 2, "iip3_dbm": 9.0}, {"corner": "ff_hot", "code": 0, "iip3_dbm": 8.1}]
    best = iip3.best_codes(rows)
    assert best["tt"]["code"] == 5
    assert best["ff_hot"]["code"] == 2
    assert iip3.best_codes(rows[::-1])["tt"]["code"] == 5


def copy_runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "runs", folder)
    return folder


def test_failed_run_is_reported_and_the_rest_written(tmp_path, capsys):
    code, out, err, rows = table(tmp_path, capsys, RUNS + ["ss_cold_code4"])
    assert code != 0
    assert "ss_cold_code4/spec/twotone/ss_cold_code_4.0/post.log: no iip3_dbm, iip3_high_dbm, im3_slope, gain_db, code" in err
    assert "outside 2.5 to 3.5" in err
    assert len(rows) == 6
    assert "best code at ss_cold: 6" in out


def test_run_of_another_code_fails(tmp_path, capsys):
    folder = copy_runs(tmp_path)
    shutil.move(folder / "tt_code4", folder / "tt_code5")
    shutil.move(folder / "tt_code4.seconds", folder / "tt_code5.seconds")
    code, out, err, rows = table(tmp_path, capsys, ["tt_code0", "tt_code5"], folder)
    assert code != 0
    assert "tt_code5: the circuit ran code 4" in err


def test_missing_run_fails(tmp_path, capsys):
    code, out, err, rows = table(tmp_path, capsys, ["tt_code0", "tt_code3"])
    assert code != 0
    assert "0 post.log files of bench twotone" in err


def test_missing_time_fails(tmp_path, capsys):
    folder = copy_runs(tmp_path)
    (folder / "tt_code7.seconds").unlink()
    code, out, err, rows = table(tmp_path, capsys, ["tt_code7"], folder)
    assert code != 0
    assert "tt_code7.seconds: file not found" in err


def test_garbled_figure_fails(tmp_path, capsys):
    folder = copy_runs(tmp_path)
    post = next((folder / "tt_code7").glob("spec/twotone/*/post.log"))
    post.write_text(post.read_text().replace("im3_slope = 3.004", "im3_slope = 3.0.4"))
    code, out, err, rows = table(tmp_path, capsys, ["tt_code7"], folder)
    assert code != 0
    assert "'im3_slope = 3.0.4' is not 'name = number'" in err


@pytest.mark.parametrize("argv, message", [
    (["--table", "out.csv", "tt_code0"], "--table needs --runs-in"),
    (["--table", "out.csv", "--runs-in", "."], "no runs named"),
    (["--table", "out.csv", "--runs-in", ".", "tt-code0"], "run name 'tt-code0' is not CORNER_codeN"),
])
def test_bad_table_arguments_fail(tmp_path, capsys, monkeypatch, argv, message):
    monkeypatch.chdir(tmp_path)
    code, out, err = run(argv, capsys)
    assert code != 0
    assert message in err

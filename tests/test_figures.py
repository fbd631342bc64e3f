import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import assert_fails, load_script, parse_figures, run_main

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "figures.py"
CASES = ROOT / "tests" / "cases" / "figures"

figures = load_script("figures")

NS = 1e-9
GHZ = 1e9


# ngspice wrdata format

def write_wrdata(path, vectors):
    names, columns = [], []
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run(argv, capsys):
    return run_main(figures.main, argv, capsys)


def fails(argv, capsys, message):
    assert_fails(run(argv, capsys), message)


# ac

def ac_vectors(freq, gain_p=None, gain_n=None, phase_p=None, phase_n=None, reflection=None):
    """Outputs as gain and phase against rfin; outn is antiphase at phase_n = 0."""
    ones = np.ones_like(freq)
    gain_p = ones if gain_p is None else gain_p
    gain_n = ones if gain_n is None else gain_n
    phase_p = 0 * ones if phase_p is None else phase_p
    phase_n = 0 * ones if phase_n is None else phase_n
    reflection = 0.1 * ones if reflection is None else reflection

    src = 2 * np.exp(1j * np.radians(30)) * ones
    port = src * (1 + reflection) / 2
    rfin = 0.8 * np.exp(-0.3j) * ones
    outp = rfin * gain_p * np.exp(1j * np.radians(phase_p))
    outn = -rfin * gain_n * np.exp(1j * np.radians(phase_n))
    return {"frequency": freq, "src": src, "port": port, "rfin": rfin, "outp": outp, "outn": outn}


def ramp(freq, first, last):
    return first + (last - first) * (freq - freq[0]) / (freq[-1] - freq[0])


FREQ = np.linspace(0.4, 2.4, 21) * GHZ
EDGES = [(0, 0.4 * GHZ), (-1, 2.4 * GHZ)]


@pytest.mark.parametrize("worst, at", EDGES)
def test_ac_gain_worst_at_either_edge(worst, at):
    gain = np.full(FREQ.size, 3.0)
    gain[worst] = 1.0
    columns = ac_vectors(FREQ, gain_p=gain, gain_n=gain)
    value, freq = figures.ac_figures(columns)["gain_db"]
    assert value == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert freq == at


@pytest.mark.parametrize("worst, at", EDGES)
def test_ac_s11_against_source_voltage(worst, at):
    reflection = np.full(FREQ.size, 0.1 + 0j)
    reflection[worst] = -0.4j
    value, freq = figures.ac_figures(ac_vectors(FREQ, reflection=reflection))["s11_db"]
    assert value == pytest.approx(20 * math.log10(0.4), abs=1e-9)
    assert freq == at


@pytest.mark.parametrize("worst, at", EDGES)
@pytest.mark.parametrize("louder", ["outp", "outn"])
def test_ac_gain_imbalance_either_output(worst, at, louder):
    gain = np.ones(FREQ.size)
    gain[worst] = 2.0
    other = np.ones(FREQ.size)
    if louder == "outp":
        columns = ac_vectors(FREQ, gain_p=gain, gain_n=other)
    else:
        columns = ac_vectors(FREQ, gain_p=other, gain_n=gain)
    value, freq = figures.ac_figures(columns)["gain_imbalance_db"]
    assert value == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert freq == at


@pytest.mark.parametrize("worst, at", EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_ac_phase_imbalance(worst, at, sign):
    phase = ramp(FREQ, 5.0, 25.0) if worst == -1 else ramp(FREQ, 25.0, 5.0)
    columns = ac_vectors(FREQ, phase_p=sign * phase)
    value, freq = figures.ac_figures(columns)["phase_imbalance_deg"]
    assert value == pytest.approx(25.0, abs=1e-9)
    assert freq == at


def test_ac_outputs_in_phase_read_180_degrees():
    columns = ac_vectors(FREQ)
    columns["outn"] = 0.5 * columns["outp"]
    result = figures.ac_figures(columns)
    assert result["phase_imbalance_deg"][0] == pytest.approx(180.0, abs=1e-9)
    assert result["gain_imbalance_db"][0] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_ac_phase_wraps_across_180_degrees():
    columns = ac_vectors(FREQ, phase_p=np.full(FREQ.size, 170.0), phase_n=np.full(FREQ.size, -170.0))
    assert figures.ac_figures(columns)["phase_imbalance_deg"][0] == pytest.approx(20.0, abs=1e-9)


def test_ac_points_outside_band_are_ignored():
    freq = np.concatenate(([0.3 * GHZ], FREQ, [2.5 * GHZ]))
    gain = np.full(freq.size, 4.0)
    gain[[0, -1]] = 0.01
    gain[5] = 3.0
    value, at = figures.ac_figures(ac_vectors(freq, gain_p=gain, gain_n=gain))["gain_db"]
    assert value == pytest.approx(20 * math.log10(6), abs=1e-9)
    assert at == freq[5]


def test_ac_edge_point_within_tolerance_counts():
    freq = FREQ.copy()
    freq[-1] = 2.4 * GHZ * (1 + 5e-7)
    gain = np.full(freq.size, 4.0)
    gain[-1] = 3.0
    value, at = figures.ac_figures(ac_vectors(freq, gain_p=gain, gain_n=gain))["gain_db"]
    assert value == pytest.approx(20 * math.log10(6), abs=1e-9)
    assert at == freq[-1]


@pytest.mark.parametrize("freq, message", [
    (np.linspace(0.5, 2.4, 20) * GHZ, "short of the band"),
    (np.linspace(0.4, 2.4 * (1 - 1e-5), 20) * GHZ, "short of the band"),
    (np.array([0.3, 0.4, 2.4, 2.5]) * GHZ, "at least 3"),
])
def test_ac_band_not_covered_fails(freq, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.ac_figures(ac_vectors(freq))


def test_ac_zero_rfin_fails():
    columns = ac_vectors(FREQ)
    columns["rfin"][3] = 0
    with pytest.raises(figures.FigureError, match="not finite"):
        figures.ac_figures(columns)


def test_ac_typed_case_from_command_line():
    result = subprocess.run([sys.executable, str(SCRIPT), "ac", "--dir", str(CASES / "ac")],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values == pytest.approx({"gain_db": 20 * math.log10(4), "s11_db": 20 * math.log10(0.4),
                                    "gain_imbalance_db": 20 * math.log10(2), "phase_imbalance_deg": 90.0},
                                   abs=1e-4)
    notes = [line for line in result.stdout.splitlines() if "=" not in line]
    assert notes == ["worst gain at 0.400 GHz", "worst s11 at 2.400 GHz",
                     "worst gain imbalance at 1.400 GHz", "worst phase imbalance at 2.400 GHz"]


def test_ac_folder_from_environment():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "ac"))
    result = subprocess.run([sys.executable, str(SCRIPT), "ac"], capture_output=True, text=True,
                            cwd=ROOT, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["gain_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails(["ac"], capsys, "no run folder")


def test_missing_file_fails_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "ac", "--dir", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


def test_ac_custom_band(tmp_path, capsys):
    gain = ramp(FREQ, 2.0, 6.0)
    write_wrdata(tmp_path / "ac.dat", ac_vectors(FREQ, gain_p=gain, gain_n=gain).items())
    code, out, _ = run(["ac", "--dir", str(tmp_path), "--band", "1e9", "2e9"], capsys)
    assert code == 0
    assert parse_figures(out)["gain_db"] == pytest.approx(20 * math.log10(2 * 3.2), abs=1e-6)
    assert "worst gain at 1.000 GHz" in out


def good_ac_text():
    return (CASES / "ac" / "ac.dat").read_text().splitlines()


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace("rfin ", "rfi  ")] + lines[1:], "no column 'rfin'"),
    (lambda lines: [lines[0].replace("outn            outn", "outn            outm")] + lines[1:],
     "not a complex vector"),
    (lambda lines: lines[:2] + [lines[2].replace("5.50000000e-01", "5.5O000000e-01")] + lines[3:],
     "non-numeric"),
    (lambda lines: lines[:2] + [lines[2].replace("5.50000000e-01", "nan")] + lines[3:], "NaN"),
    (lambda lines: lines[:2] + [lines[2].rsplit(maxsplit=1)[0]] + lines[3:], "fields"),
    (lambda lines: lines[:3], "data rows"),
    (lambda lines: lines[1:], "first column"),
    (lambda lines: [], "empty"),
])
def test_ac_garbled_input_fails(tmp_path, capsys, edit, message):
    (tmp_path / "ac.dat").write_text("\n".join(edit(good_ac_text())) + "\n")
    fails(["ac", "--dir", str(tmp_path)], capsys, message)


# function

TONE_START = 400 * NS
TONE_SETTLE = 20 * NS
TONE_FREQ = 1 * GHZ
VDD = 1.8
T_EN = 10.5 * NS
T_READY = 303 * NS
REF_P, REF_N = 0.6, 0.5


def function_grid(stop, ready_at):
    """Non-uniform times, coarse before the tone and fine during it."""
    rng = np.random.default_rng(7)
    coarse = np.cumsum(rng.uniform(0.1, 0.3, 2000)) * NS
    coarse = coarse[coarse < TONE_START]
    fine = TONE_START + np.cumsum(rng.uniform(0.005, 0.015, 8000)) * NS
    fine = fine[fine < stop]
    knots = np.concatenate((np.array([0, 2, 4, 6, 7, 8, 10, 11]) * NS, [ready_at, ready_at + 6 * NS]))
    times = np.concatenate((knots, coarse, [TONE_START], fine, [stop]))
    times = times[(times <= ready_at) | (times >= ready_at + 6 * NS)]
    return np.unique(times)


def function_case(tau_p=50 * NS, tau_n=60 * NS, ready=True, stop=440.7 * NS, ready_at=300 * NS, glitch=0.0):
    """Supply ramp to 8 ns, EN at 10.5 ns, READY at ready_at + 3 ns; glitch is the peak of a
    READY pulse from 2 to 7 ns, rising to it from 0 V between 2 and 4 ns."""
    time = function_grid(stop, ready_at)
    rng = np.random.default_rng(11)
    after = time >= T_EN
    decay = lambda tau: np.exp(-(time - T_EN) / tau)
    tone = np.where(time >= TONE_START, np.sin(2 * np.pi * TONE_FREQ * (time - TONE_START)), 0.0)
    shifted = np.where(time >= TONE_START, np.sin(2 * np.pi * TONE_FREQ * (time - TONE_START) + 1.0), 0.0)
    junk = np.where((time >= TONE_START) & (time < TONE_START + TONE_SETTLE), 0.3, 0.0)
    pulse = np.interp(time, np.array([0, 2, 4, 6, 7]) * NS, [0, 0, glitch, glitch, 0])

    # R1 settles from below and R2 from above. The tone swings both by 10%.
    dropp = np.where(after, REF_P * (1 - decay(tau_p)), 0) + 0.1 * REF_P * tone
    dropn = np.where(after, REF_N * (1 + 0.5 * decay(tau_n)), 0) + 0.1 * REF_N * tone
    columns = {
        "time": time,
        "en": VDD * np.clip((time - 10 * NS) / NS, 0, 1),
        "ready": VDD * np.clip((time - ready_at) / (6 * NS), 0, 1) * ready + pulse,
        "vdd": VDD * np.clip(time / (8 * NS), 0, 1),
        "dropp": dropp,
        "dropn": dropn,
        "refp": REF_P + 1e-7 * rng.standard_normal(time.size),
        "refn": REF_N + 1e-7 * rng.standard_normal(time.size),
        "outp": 1.0 + 0.06 * shifted + 0.02 * shifted ** 2 + junk,
        "outn": 1.0 - 0.04 * shifted,
        "rfin": 0.9 + 0.01 * tone,
    }
    marks = {"vdd": VDD, "tone_start": TONE_START, "tone_settle": TONE_SETTLE,
             "tone_stop": stop, "tone_freq": TONE_FREQ}
    return columns, marks


def write_function(folder, columns, marks):
    write_wrdata(folder / "function.dat", columns.items())
    (folder / "function.marks").write_text("".join(f"{name} = {value:.9g}\n" for name, value in marks.items()))


def settling(tau, overshoot=None):
    """2% entry time of an exponential from zero, or from 1.5 times the final value."""
    return T_EN + tau * math.log(50 if overshoot is None else 25)


def test_function_figures_from_files(tmp_path, capsys):
    write_function(tmp_path, *function_case())
    code, out, err = run(["function", "--dir", str(tmp_path)], capsys)
    assert code == 0, err
    values = parse_figures(out)
    assert values["wake_ns"] == pytest.approx((T_READY - T_EN) / NS, abs=1e-3)
    assert values["ready_margin_ns"] == pytest.approx((T_READY - settling(50 * NS)) / NS, abs=0.01)
    assert values["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert "drop across R1 within 2% from 206.101 ns" in out


@pytest.mark.parametrize("tau_p, tau_n, last", [
    (50 * NS, 60 * NS, settling(50 * NS)),
    (40 * NS, 70 * NS, settling(70 * NS, overshoot=True)),
])
def test_function_margin_takes_the_later_load(tau_p, tau_n, last):
    result = figures.function_figures(*function_case(tau_p=tau_p, tau_n=tau_n))
    assert result["ready_margin_ns"] == pytest.approx((T_READY - last) / NS, abs=0.01)
    assert result["settled"]["R1"] == pytest.approx(settling(tau_p), abs=0.01 * NS)
    assert result["settled"]["R2"] == pytest.approx(settling(tau_n, overshoot=True), abs=0.01 * NS)


def test_function_drop_outside_at_tone_start_gives_negative_margin():
    result = figures.function_figures(*function_case(tau_p=200 * NS))
    assert result["ready_margin_ns"] == pytest.approx((T_READY - TONE_START) / NS, abs=1e-6)
    assert result["ready_margin_ns"] < 0


def test_function_drops_settled_from_enable():
    columns, marks = function_case()
    columns["dropp"] = np.full(columns["time"].size, REF_P)
    columns["dropn"] = np.full(columns["time"].size, REF_N)
    result = figures.function_figures(columns, marks)
    assert result["ready_margin_ns"] == pytest.approx(result["wake_ns"], abs=1e-9)


def glitch_rise(peak):
    """Crossing of the glitch ramp (0 V at 2 ns to peak at 4 ns) through half the supply ramp."""
    low, high = VDD * 2 / 8, VDD * 4 / 8
    return 2 * NS + 2 * NS * (low / 2) / (peak - high / 2 + low / 2)


@pytest.mark.parametrize("peak", [0.9, 0.7])
def test_function_powerup_glitch_gives_negative_margin(peak):
    # 0.7 V is above half of the 0.9 V supply at 4 ns but below half of the settled 1.8 V
    result = figures.function_figures(*function_case(glitch=peak))
    assert result["rises"][0] == pytest.approx(glitch_rise(peak), abs=1e-15)
    assert result["ready_margin_ns"] == pytest.approx((glitch_rise(peak) - settling(50 * NS)) / NS, abs=0.01)
    assert result["ready_margin_ns"] < 0
    assert result["wake_ns"] == pytest.approx((T_READY - T_EN) / NS, abs=1e-6)


def test_function_glitch_below_half_supply_is_not_a_rise():
    result = figures.function_figures(*function_case(glitch=0.4))
    assert result["rises"] == [pytest.approx(T_READY, abs=1e-15)]
    assert result["ready_margin_ns"] == pytest.approx((T_READY - settling(50 * NS)) / NS, abs=0.01)


def test_function_ready_before_settling_gives_negative_margin():
    result = figures.function_figures(*function_case(ready_at=150 * NS))
    assert result["wake_ns"] == pytest.approx((153 * NS - T_EN) / NS, abs=1e-6)
    assert result["ready_margin_ns"] == pytest.approx((153 * NS - settling(50 * NS)) / NS, abs=0.01)
    assert result["ready_margin_ns"] < 0


def test_function_margin_takes_the_earliest_rise():
    result = figures.function_figures(*function_case(ready_at=150 * NS, glitch=0.9))
    assert result["rises"] == pytest.approx([glitch_rise(0.9), 153 * NS], abs=1e-15)
    assert result["ready_margin_ns"] == pytest.approx((glitch_rise(0.9) - settling(50 * NS)) / NS, abs=0.01)


def test_function_falling_ready_is_not_a_rise():
    columns, marks = function_case()
    columns["ready"] = VDD - columns["ready"]
    with pytest.raises(figures.FigureError, match="READY never rises"):
        figures.function_figures(columns, marks)


# supply floor, first kept sample high, first sample high, falling edge, level exactly half
@pytest.mark.parametrize("supply, ready, rises", [
    ([0, 0.05, 0.2, 0.4, 0.6], [0, 0.05, 0, 0, 0.5], [3.5]),
    ([0, 0.05, 0.2, 0.4, 0.6], [0, 0, 0.15, 0.15, 0.15], [2.0]),
    ([1.8] * 5, [1.8, 1.8, 0, 0, 1.8], [0.0, 3.5]),
    ([1.8] * 5, [1.8, 1.8, 1.8, 0, 0], [0.0]),
    ([1.8] * 5, [0, 0, 0.45, 0.9, 1.8], [3.0]),
])
def test_high_rises(supply, ready, rises):
    time = np.arange(5.0)
    assert figures.high_rises(time, np.array(ready), np.array(supply)) == pytest.approx(rises, abs=1e-12)


def test_function_typed_case_from_command_line():
    # ready crosses half the supply ramp at 40 + 20 * 0.18 / 0.51 ns, R2 enters its band
    # at 592 ns, EN crosses at 250.5 ns and the wake-up edge at 701 ns
    result = subprocess.run([sys.executable, str(SCRIPT), "function", "--dir", str(CASES / "function")],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values == pytest.approx({"gain_db": 20.0, "wake_ns": 450.5,
                                    "ready_margin_ns": 40 + 20 * 0.18 / 0.51 - 592}, abs=1e-3)
    notes = [line for line in result.stdout.splitlines() if "=" not in line]
    assert notes == ["EN rises at 250.500 ns, READY at 701.000 ns", "READY above vdd/2 before that at 47.059 ns",
                     "drop across R1 within 2% from 495.200 ns", "drop across R2 within 2% from 592.000 ns"]


def good_function_text():
    return (CASES / "function" / "function.dat").read_text().splitlines()


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace(" vdd ", " vcc ")] + lines[1:], "no column 'vdd'"),
    (lambda lines: lines[:5] + [lines[5].replace("e-08", "e-O8", 1)] + lines[6:], "line 6 has a non-numeric"),
    (lambda lines: lines[:5] + [lines[5].rsplit(maxsplit=1)[0]] + lines[6:], "line 6 has 10 fields"),
])
def test_function_garbled_data_fails(tmp_path, capsys, edit, message):
    (tmp_path / "function.dat").write_text("\n".join(edit(good_function_text())) + "\n")
    (tmp_path / "function.marks").write_text((CASES / "function" / "function.marks").read_text())
    fails(["function", "--dir", str(tmp_path)], capsys, message)


def test_function_missing_data_fails(tmp_path, capsys):
    (tmp_path / "function.marks").write_text((CASES / "function" / "function.marks").read_text())
    fails(["function", "--dir", str(tmp_path)], capsys, "function.dat: file not found")


def test_tone_amplitude_whole_periods_only():
    time = np.sort(np.random.default_rng(3).uniform(0, 20.7 * NS, 3000))
    time = np.concatenate(([0], time, [20.7 * NS]))
    signal = 0.5 + 0.37 * np.sin(2 * np.pi * TONE_FREQ * time + 0.4) + 0.1 * np.sin(2 * np.pi * 3 * TONE_FREQ * time)
    assert figures.tone_amplitude(time, signal, TONE_FREQ, 0, 20.7 * NS) == pytest.approx(0.37, rel=2e-3)


def test_function_fewer_than_four_periods_fails():
    columns, marks = function_case(stop=TONE_START + TONE_SETTLE + 3.5 * NS)
    with pytest.raises(figures.FigureError, match="at least 4"):
        figures.function_figures(columns, marks)


def test_function_data_short_of_tone_stop_fails():
    columns, marks = function_case()
    marks["tone_stop"] = 450 * NS
    with pytest.raises(figures.FigureError, match="short of the tone window"):
        figures.function_figures(columns, marks)


def test_function_no_ready_edge_fails(tmp_path, capsys):
    write_function(tmp_path, *function_case(ready=False))
    fails(["function", "--dir", str(tmp_path)], capsys, "READY never rises")


def test_function_no_enable_edge_fails():
    columns, marks = function_case()
    columns["en"] = np.zeros(columns["time"].size)
    with pytest.raises(figures.FigureError, match="EN never rises"):
        figures.function_figures(columns, marks)


def test_function_missing_column_fails(tmp_path, capsys):
    columns, marks = function_case()
    del columns["refn"]
    write_function(tmp_path, columns, marks)
    fails(["function", "--dir", str(tmp_path)], capsys, "no column 'refn'")


@pytest.mark.parametrize("text, message", [
    ("vdd = 1.8\ntone_start = 4e-7\ntone_settle = 2e-8\ntone_stop = 4.407e-7\n", "missing tone_freq"),
    ("vdd = 1.8\ntone_start 4e-7\ntone_settle = 2e-8\ntone_stop = 4.407e-7\ntone_freq = 1e9\n", "line 2"),
    ("vdd = 1.8\ntone_start = 4e-7\ntone_settle = 2e-8\ntone_stop = 4.407e-7\ntone_freq = 1 GHz\n", "line 5"),
])
def test_function_garbled_marks_fail(tmp_path, capsys, text, message):
    write_function(tmp_path, *function_case())
    (tmp_path / "function.marks").write_text(text)
    fails(["function", "--dir", str(tmp_path)], capsys, message)


def test_function_missing_marks_fails(tmp_path, capsys):
    write_function(tmp_path, *function_case())
    (tmp_path / "function.marks").unlink()
    fails(["function", "--dir", str(tmp_path)], capsys, "function.marks: file not found")


# standby

STANDBY = ["standby", "--dir", str(CASES / "standby"), "--include", r"xdut\.xcore\."]


@pytest.mark.parametrize("extra, count, names", [
    ([], 2, ["xdut.xcore.dp", "xdut.xcore.vcm"]),
    (["--exclude", "vcm"], 1, ["xdut.xcore.dp"]),
    (["--exclude", "vcm", "--exclude", r"\.dp$"], 0, []),
    (["--margin", "0.2"], 1, ["xdut.xcore.dp"]),
    (["--margin", "0.06"], 3, ["xdut.xcore.dp", "xdut.xcore.vcm", "xdut.xcore.tail"]),
])
def test_standby_floating_nodes(capsys, extra, count, names):
    code, out, err = run(STANDBY + extra, capsys)
    assert code == 0, err
    assert parse_figures(out) == {"floating_nodes": count}
    listed = next(line for line in out.splitlines() if line.startswith("floating:"))
    assert [word for word in listed.split() if word.startswith("xdut")] == names


def test_standby_supply_taken_from_named_column():
    finals = {"avdd": 1.62, "vdd": 1.8, "xdut.a": 1.55, "xdut.b": 1.75, "xdut.c#int": 0.9}
    checked, floating = figures.floating_nets(finals, r"^xdut", supply="avdd")
    assert checked == ["xdut.a", "xdut.b"]
    assert floating == ["xdut.b"]


@pytest.mark.parametrize("extra, message", [
    (["--include", "^xdut.xana"], "matches no node voltage"),
    (["--include", "dbody"], "matches no node voltage"),
    (["--include", "xcore", "--exclude", "xcore"], "no node voltage to check"),
    (["--include", "xcore", "--supply", "avdd"], "no supply column 'avdd'"),
    (["--include", "xcore("], "bad regular expression"),
])
def test_standby_bad_selection_fails(capsys, extra, message):
    fails(["standby", "--dir", str(CASES / "standby")] + extra, capsys, message)


def test_standby_missing_file_fails(tmp_path, capsys):
    fails(["standby", "--dir", str(tmp_path), "--include", "x"], capsys, "file not found")


def test_standby_second_sweep_fails(tmp_path, capsys):
    lines = (CASES / "standby" / "standby.dat").read_text().splitlines()
    (tmp_path / "standby.dat").write_text("\n".join(lines + [""] + lines[1:]) + "\n")
    fails(["standby", "--dir", str(tmp_path), "--include", "x"], capsys, "decreases")


def test_function_slow_drift_fails_against_settled_reference():
    # a bias node with a 1 us time constant, 10% off at enable: the mean of the last
    # 300 ns before the tone would sit within 2% of the drop at ready, yet the drop is
    # still about 8% off the settled value there, so the margin must be negative
    columns, marks = function_case()
    time = columns["time"]
    drift = 1 - 0.1 * np.exp(-np.clip(time - T_EN, 0, None) / (1000 * NS))
    columns["dropp"] = REF_P * drift
    window = (time > TONE_START - 300 * NS) & (time < TONE_START)
    at_ready = REF_P * (1 - 0.1 * math.exp(-(T_READY - T_EN) / (1000 * NS)))
    assert abs(at_ready / columns["dropp"][window].mean() - 1) < 0.02
    result = figures.function_figures(columns, marks)
    assert result["ready_margin_ns"] == pytest.approx((T_READY - TONE_START) / NS, abs=1e-6)
    assert result["ready_margin_ns"] < 0

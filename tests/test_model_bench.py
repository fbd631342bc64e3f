import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest
from conftest import edited_case, load_script, parse_figures, run_main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

model_bench = load_script("model_bench")
icarus = model_bench.icarus
iip3 = model_bench.iip3

BAND_FREQS = np.linspace(0.4e9, 2.4e9, 21)
DECKS = ("model_ac", "model_wake", "model_twotone")


# output responses

@pytest.mark.parametrize("low, pole, q, lead", [(5.0, 3.0e9, 0.7, 0.0), (-4.0, 2.2e9, 0.8, 12e-12),
                                                (3.0, 4.0e9, 0.4, -5e-12), (4.3, 2.5e9, 0.76, 40e-12)])
def test_response_fit_recovers_its_parameters(low, pole, q, lead):
    gain = model_bench.response(low, pole, q, lead, BAND_FREQS)
    fitted = model_bench.response_fit(BAND_FREQS, gain)
    assert fitted[:3] == pytest.approx((low, pole, q), rel=1e-6)
    assert fitted[3] == pytest.approx(lead, abs=1e-17)


def test_response_of_a_critically_damped_pair_and_a_zero():
    # two real poles at 3 GHz and a zero at 10 GHz: (1 + j f / 10 GHz) / (1 + j f / 3 GHz)^2
    gain = model_bench.response(8.0, 3.0e9, 0.5, 1 / (2 * math.pi * 10e9), 1.0e9)
    assert gain == pytest.approx(8.0 * (1 + 0.1j) / (1 + 1j / 3) ** 2, rel=1e-12)


def test_response_fit_rejects_a_lead_without_poles():
    gain = 4.0 * (1 + 1j * BAND_FREQS / 3.0e9) ** 2
    with pytest.raises(model_bench.ModelError, match="no stable pole pair"):
        model_bench.response_fit(BAND_FREQS, gain)


def test_response_fit_rejects_zero_gain():
    gain = model_bench.response(5.0, 3.0e9, 0.7, 0.0, BAND_FREQS)
    gain[4] = 0
    with pytest.raises(model_bench.ModelError, match="zero gain"):
        model_bench.response_fit(BAND_FREQS, gain)


# ac sweep

def output(parameters, side, freq):
    return model_bench.response(*(parameters[f"{name}_{side}"] for name in ("gain", "pole", "q", "lead")), freq)


def sweep_of(parameters, scale_p=1.0, scale_n=1.0, freqs=BAND_FREQS):
    rfin = np.full(len(freqs), 0.5 + 0.1j)
    return {
        "frequency": np.array(freqs),
        "src": rfin / 0.5,
        "rfin": rfin,
        "outp": scale_p * rfin * output(parameters, "p", freqs),
        "outn": scale_n * rfin * output(parameters, "n", freqs),
    }


def flat_parameters(name="kisbal_fit.txt"):
    parameters = {}
    for line in (CASES / "flat" / name).read_text().splitlines():
        code, name, value = line.split()
        parameters[name] = float(value)
    return parameters


def test_case_sweep_gives_the_responses_of_the_transistors():
    sweep = model_bench.read_sweep(CASES / "tt" / "model_ac.dat")
    responses = model_bench.output_responses(sweep)
    parameters = {f"{name}_{side}": value for side, fitted in zip("pn", responses)
                  for name, value in zip(("gain", "pole", "q", "lead"), fitted)}
    assert parameters["gain_p"] > 0 > parameters["gain_n"]
    assert 1e9 < parameters["pole_p"] < 10e9 and 1e9 < parameters["pole_n"] < 10e9
    assert 0.5 < parameters["q_p"] < 1 and 0.5 < parameters["q_n"] < 1
    assert abs(parameters["lead_p"]) < 50e-12 and abs(parameters["lead_n"]) < 50e-12
    assert model_bench.band_error_db(sweep, parameters) < 0.1


def test_band_error_of_an_exact_fit_is_zero():
    parameters = flat_parameters()
    assert model_bench.band_error_db(sweep_of(parameters), parameters) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale_p, scale_n, error", [(2.0, 2.0, 6.0206), (0.5, 0.5, 6.0206)])
def test_band_error_catches_a_factor_of_two(scale_p, scale_n, error):
    parameters = flat_parameters()
    found = model_bench.band_error_db(sweep_of(parameters, scale_p, scale_n), parameters)
    assert found == pytest.approx(error, abs=1e-3)


def test_band_error_catches_a_swapped_sign():
    parameters = {**flat_parameters(), "gain_n": -3.0}
    found = model_bench.band_error_db(sweep_of(parameters, scale_n=-1.0), parameters)
    assert found == pytest.approx(20 * math.log10(7), abs=0.1)


def test_band_error_of_no_differential_gain_fails():
    parameters = flat_parameters()
    with pytest.raises(model_bench.ModelError, match="zero differential gain"):
        model_bench.band_error_db(sweep_of(parameters, scale_n=-1.0), parameters)


def test_differential_gain_of_the_sweep():
    sweep = {"frequency": np.array([0.4e9, 1e9]), "rfin": np.array([1.0, 0.5]),
             "outp": np.array([3.0, 1.0]), "outn": np.array([-1.0, 1.0])}
    assert model_bench.differential_db(sweep, 0.4e9) == pytest.approx(20 * math.log10(4), abs=1e-9)
    sweep["outn"] = np.array([1.0, 1.0])
    assert model_bench.differential_db(sweep, 0.4e9) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_input_gain_at_the_fit_frequency():
    sweep = sweep_of(flat_parameters())
    sweep["rfin"][6] = 0.3
    assert model_bench.input_gain(sweep) == pytest.approx(0.3 / abs(1 + 0.2j), rel=1e-9)


@pytest.mark.parametrize("freq, use", [(0.4e9, "output_responses"), (2.4e9, "output_responses"), (1.0e9, "input_gain"),
                                       (0.4e9, "band_error_db")])
def test_sweep_without_a_needed_point_fails(freq, use):
    sweep = model_bench.read_sweep(CASES / "tt" / "model_ac.dat")
    keep = np.abs(sweep["frequency"] - freq) > 1
    short = {name: values[keep] for name, values in sweep.items()}
    arguments = (short, flat_parameters()) if use == "band_error_db" else (short,)
    with pytest.raises(model_bench.ModelError, match=f"has 0 points at {freq / 1e9:g} GHz, one needed"):
        getattr(model_bench, use)(*arguments)


def test_sweep_of_too_few_points_fails():
    sweep = sweep_of(flat_parameters(), freqs=[0.4e9, 1.0e9, 2.4e9])
    with pytest.raises(model_bench.ModelError, match="3 points of the ac sweep in the band"):
        model_bench.output_responses(sweep)


@pytest.mark.parametrize("edits, message", [
    ([("outn            outn", "outx            outx")], "no column 'outn'"),
    ([("1.00000000e+09  1.00000000e+00", "1.00000000e+09  one")], "non-numeric field"),
    ([(" 4.00000000e+08", "")], "fields, the header has"),
])
def test_garbled_sweep_fails(tmp_path, edits, message):
    path = edited_case(CASES / "tt" / "model_ac.dat", tmp_path, edits)
    with pytest.raises(model_bench.figures.FigureError, match=message):
        model_bench.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model_bench.figures.FigureError, match="file not found"):
        model_bench.read_sweep(tmp_path / "model_ac.dat")


# bias time constant

def wake_drop(tau, wake=50e-9, final=0.4, overshoot=0.0):
    time = np.linspace(0, 750e-9, 3001)
    after = np.clip(time - wake, 0, None)
    drop = final * (1 - np.exp(-after / tau)) + overshoot * after / 60e-9 * np.exp(1 - after / 60e-9)
    return time, np.where(time > wake, drop, 0.0)


@pytest.mark.parametrize("tau", [20e-9, 40e-9, 80e-9])
def test_settling_tau_of_an_exponential(tau):
    time, drop = wake_drop(tau)
    assert model_bench.settling_tau(time, drop, 0.4, 50e-9) == pytest.approx(tau, rel=0.01)


def test_settling_tau_waits_for_an_overshoot():
    time, plain = wake_drop(30e-9)
    time, bumped = wake_drop(30e-9, overshoot=0.3)
    assert model_bench.settling_tau(time, bumped, 0.4, 50e-9) > 1.2 * model_bench.settling_tau(time, plain, 0.4, 50e-9)


def test_settling_tau_fails_when_the_drop_never_settles():
    time, drop = wake_drop(300e-9)
    with pytest.raises(model_bench.ModelError, match="not within"):
        model_bench.settling_tau(time, drop, 0.4, 50e-9)


def test_settling_tau_fails_on_a_zero_final_drop():
    time, drop = wake_drop(30e-9)
    with pytest.raises(model_bench.ModelError, match="not positive"):
        model_bench.settling_tau(time, drop, 0.0, 50e-9)


# third-order term

def level_of(a1, a3, amplitude):
    return {"p1_db": 20 * math.log10(abs(a1) * amplitude),
            "gain_db": 20 * math.log10(abs(a1)),
            "p3_db": 20 * math.log10(0.75 * abs(a3) * amplitude ** 3)}


@pytest.mark.parametrize("a1", [8.0, -8.0])
def test_cubic_term_is_compressive(a1):
    a3 = model_bench.cubic_term(level_of(a1, 100.0, 0.01), a1)
    assert a3 == pytest.approx(-math.copysign(100.0, a1), rel=1e-9)


# transistor two-tone levels, from a stand-in for ngspice that writes a polynomial circuit

def emf(level_dbm):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def write_twotone(folder, level, g1=8.0, g3=-100.0, g5=0.0, offset_db=0.0):
    freq1, freq2, start, stop, step = 1.00e9, 1.02e9, 100e-9, 150e-9, 4e-12
    time = np.arange(start - 10 * step, stop + step / 2, step)
    source = emf(level + offset_db) * (np.sin(2 * np.pi * freq1 * time) + np.sin(2 * np.pi * freq2 * time))
    rfin = source / 2
    output = g1 * rfin + g3 * rfin ** 3 + g5 * rfin ** 5
    rows = [" time            src             rfin            outd           "]
    rows += [f" {t:.10e}  {s:.10e}  {r:.10e}  {o:.10e} " for t, s, r, o in zip(time, source, rfin, output)]
    (folder / "model_twotone.dat").write_text("\n".join(rows) + "\n")
    (folder / "model_twotone.txt").write_text(f"freq1 = {freq1:g}\nfreq2 = {freq2:g}\nlevel = {level:g}\n"
                                              f"window_start = {start:g}\nwindow_stop = {stop:g}\n")


def compression(level, g1=8.0, g3=-100.0):
    """Fall of each fundamental of two tones in g1 x + g3 x^3, in dB."""
    return 20 * math.log10(1 + 9 / 4 * g3 / g1 * (emf(level) / 2) ** 2)


def stand_in(monkeypatch, **circuit):
    def run_together(runs):
        for command, folder, log in runs:
            deck = (folder / command[-1]).read_text()
            level = float(deck.split("\n.param level=")[1].split()[0])
            write_twotone(folder, level, **circuit)
    monkeypatch.setattr(model_bench, "run_together", run_together)


def twotone(tmp_path):
    return model_bench.twotone_levels(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                      {"code": 3, "dcr": 1.0})


def test_twotone_levels_of_a_cubic(tmp_path, monkeypatch):
    stand_in(monkeypatch)
    levels = twotone(tmp_path)
    assert levels["fit"]["pin_dbm"] == pytest.approx(-30, abs=0.01)
    assert levels["check"]["pin_dbm"] == pytest.approx(-35, abs=0.01)
    assert iip3.im3_slope(levels["check"], levels["fit"]) == pytest.approx(15 / (5 + compression(-30)
                                                                                   - compression(-35)), abs=0.001)

    # a1 = 8 and a3 = -100 put the intercept at 0.327 V on RF_IN, 0.29 dBm of a source that halves
    assert iip3.intercept(levels["fit"]) == pytest.approx(10 * math.log10(4 / 3 * 8 / 100 / 0.1), abs=0.03)
    for name in ("fit", "check"):
        deck = (tmp_path / f"twotone_{name}" / "model_twotone.sp").read_text().splitlines()
        assert ".param code=3" in deck and ".param dcr=1" in deck


def test_twotone_slope_follows_a_fifth_order_term(tmp_path, monkeypatch):
    # a fifth-order term against the cubic steepens IM3 between the levels
    stand_in(monkeypatch, g5=-8.0e5)
    levels = twotone(tmp_path)
    assert iip3.im3_slope(levels["check"], levels["fit"]) > 3.3


def test_other_choke_runs_the_fit_level_alone(tmp_path, monkeypatch):
    assert [name for name, _ in model_bench.levels_to_run({"code": None, "dcr": None})] == ["fit", "check"]
    chosen = model_bench.levels_to_run({"code": None, "dcr": 1.0})
    assert chosen == (("fit", -30.0),)
    stand_in(monkeypatch)
    levels = model_bench.twotone_levels(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                        {"code": 3, "dcr": 1.0}, chosen)
    assert list(levels) == ["fit"] and not (tmp_path / "twotone_check").exists()


def test_twotone_levels_swapped_fail(tmp_path, monkeypatch):
    stand_in(monkeypatch)
    levels = twotone(tmp_path)
    with pytest.raises(iip3.Iip3Error, match="not a rise"):
        iip3.im3_slope(levels["fit"], levels["check"])


def test_twotone_source_off_its_level_fails(tmp_path, monkeypatch):
    stand_in(monkeypatch, offset_db=0.2)
    with pytest.raises(model_bench.ModelError, match="the bench sets -30"):
        twotone(tmp_path)


def test_twotone_without_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "run_together", lambda runs: None)
    with pytest.raises(model_bench.figures.FigureError, match="file not found"):
        twotone(tmp_path)


# runs side by side

def test_runs_go_side_by_side(tmp_path):
    started = time.monotonic()
    model_bench.run_together([([sys.executable, "-c", "import time; time.sleep(1)"], tmp_path, f"run{number}.log")
                              for number in range(2)])
    assert time.monotonic() - started < 1.8


def test_any_failed_run_fails(tmp_path):
    runs = [([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "bad.log"),
            ([sys.executable, "-c", "print('fine')"], tmp_path, "good.log")]
    with pytest.raises(model_bench.ModelError, match="failed with status 3"):
        model_bench.run_together(runs)
    with pytest.raises(model_bench.ModelError, match="failed with status 3"):
        model_bench.run_together(runs[::-1])
    assert (tmp_path / "good.log").read_text() == "fine\n"


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(model_bench.ModelError, match="not installed"):
        model_bench.run_together([(["no-such-simulator", "-b", "x.sp"], tmp_path, "x.log")])


# decks and settings

def test_deck_takes_the_corner_and_the_code():
    text = model_bench.deck(ROOT / "benches" / "model_ac.sp", "/run/header.spice", "/run/cells.spice", {"code": 5})
    lines = text.splitlines()
    assert lines[0].startswith("kisbal model_ac")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'circuits/kisbal.spice'}" in lines
    assert ".param code=5" in lines and ".param code=-1" not in lines


@pytest.mark.parametrize("name", DECKS)
def test_every_model_deck_takes_the_choke_resistance(name):
    lines = model_bench.deck(ROOT / "benches" / f"{name}.sp", "/run/header.spice", "/run/cells.spice",
                             {"code": 2, "dcr": 1.0}).splitlines()
    assert ".param dcr=1" in lines and ".param dcr=19.6" not in lines
    assert "xchoke rf_in 0 board_choke dcr={dcr}" in lines


@pytest.mark.parametrize("name", DECKS)
def test_deck_keeps_its_defaults(name):
    lines = model_bench.deck(ROOT / "benches" / f"{name}.sp", "/run/header.spice", "/run/cells.spice",
                             {"code": None, "dcr": None}).splitlines()
    assert ".param code=-1" in lines and ".param dcr=19.6" in lines


def test_deck_takes_the_level():
    lines = model_bench.deck(ROOT / "benches" / "model_twotone.sp", "/run/header.spice", "/run/cells.spice",
                             {"level": -25.0}).splitlines()
    assert ".param level=-25" in lines and ".param level=-30" not in lines


def test_deck_without_the_parameter_fails():
    with pytest.raises(model_bench.ModelError, match="no single .param line for level"):
        model_bench.deck(ROOT / "benches" / "model_ac.sp", "/run/header.spice", "/run/cells.spice", {"level": -25.0})


@pytest.mark.parametrize("text, value", [("1", 1.0), ("1.0", 1.0), ("19.6", 19.6), (" 3.0 ", 3.0)])
def test_setting_from_the_environment(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_DCR", text)
    assert model_bench.setting("dcr") == value


@pytest.mark.parametrize("text", [None, ""])
def test_missing_setting_keeps_the_default(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_DCR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DCR", text)
    assert model_bench.setting("dcr") is None


@pytest.mark.parametrize("text", ["one", "1 ohm", "nan", "inf"])
def test_garbled_setting_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DCR", text)
    with pytest.raises(model_bench.ModelError, match=f"SIGNOFF_DCR={text} is not a number"):
        model_bench.setting("dcr")


# ngspice init

SIGNOFF_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
                f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]


def test_init_outside_signoff_has_the_lines_of_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    model_bench.spice(tmp_path, "model_ac", "/run/header.spice", "/run/cells.spice", {"code": 5})
    assert (tmp_path / ".spiceinit").read_text().splitlines() == SIGNOFF_INIT


def test_init_under_signoff_is_the_run_init(tmp_path, monkeypatch):
    given = tmp_path / "spice"
    given.mkdir()
    (given / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\nset ngbehavior=hsa\nset own_line\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    work = tmp_path / "work"
    work.mkdir()
    model_bench.spice(work, "model_ac", "/run/header.spice", "/run/cells.spice", {"code": 5})
    assert (work / ".spiceinit").read_text() == (given / ".spiceinit").read_text()


def test_init_missing_under_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "spice"))
    with pytest.raises(model_bench.ModelError, match="can't be read"):
        model_bench.spice(tmp_path, "model_ac", "/run/header.spice", "/run/cells.spice", {"code": 5})
    assert not (tmp_path / "model_ac.sp").exists()


def test_ngspice_reads_the_folder_init_ahead_of_the_user_init(tmp_path):
    # the reason each folder gets a copy of the run's init
    given = tmp_path / "spice"
    work = tmp_path / "work"
    given.mkdir()
    work.mkdir()
    (given / ".spiceinit").write_text("set numdgt=7\n")
    (work / ".spiceinit").write_text("\n".join(SIGNOFF_INIT) + "\n")
    (work / "init.sp").write_text("init\n.control\necho numdgt=$numdgt ngbehavior=$ngbehavior\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "init.sp"], cwd=work, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(given)})
    assert "numdgt=10 ngbehavior=hsa" in result.stdout


# the model in Icarus, from a fit with known answers

def model_run(tmp_path, fit="kisbal_fit.txt", code=3, input_gain=0.5):
    shutil.copy(CASES / "flat" / fit, tmp_path / "kisbal_fit.txt")
    return model_bench.model(tmp_path, code, input_gain)


def edit_fit(tmp_path, edits):
    text = (CASES / "flat" / "kisbal_fit.txt").read_text()
    for name, value in edits.items():
        lines = [line for line in text.splitlines() if line.split()[1] == name]
        assert len(lines) == 1
        text = text.replace(lines[0], f"3 {name} {value}")
    (tmp_path / "kisbal_fit.txt").write_text(text)
    parameters = flat_parameters()
    parameters.update(edits)
    return parameters


def test_written_fit_drives_the_model(tmp_path):
    model_bench.write_fit(tmp_path / "kisbal_fit.txt", 3, flat_parameters())
    written = model_bench.model(tmp_path, 3, 0.5)
    # two real poles at 3 GHz take the gain of 8 to 8 / (1 + (1/3)^2) at 1 GHz
    assert written["gain_db"] == pytest.approx(20 * math.log10(7.2), abs=0.03)


def test_model_gives_the_intercept_of_its_fit(tmp_path):
    # a1 = 8 and a3 = -106.67 put the intercept at 0.316 V on RF_IN, 0 dBm of a source whose
    # emf reaches RF_IN halved; the pole pairs take the linear part to 7.2 at 1 GHz and the
    # intercept down by as much in power
    result = model_run(tmp_path)
    assert result["iip3_dbm"] == pytest.approx(10 * math.log10(0.9), abs=0.05)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.1)
    assert result["gain_db"] == pytest.approx(20 * math.log10(7.2), abs=0.03)


def test_model_follows_the_input_gain(tmp_path):
    halved = model_run(tmp_path, input_gain=0.25)["iip3_dbm"]
    assert halved - model_run(tmp_path)["iip3_dbm"] == pytest.approx(6.02, abs=0.05)


def expected_db(parameters, freq):
    return 20 * math.log10(abs(output(parameters, "p", freq) - output(parameters, "n", freq)))


# a critically damped pair, then a complex and a real pair on either output, with zeros in either
# half-plane
@pytest.mark.parametrize("edits", [
    {},
    {"pole_p": 2.0e9, "q_p": 0.9, "lead_p": 40e-12, "pole_n": 4.0e9, "q_n": 0.3, "lead_n": -20e-12},
    {"pole_p": 4.0e9, "q_p": 0.3, "lead_p": -20e-12, "pole_n": 2.0e9, "q_n": 0.9, "lead_n": 40e-12},
])
def test_model_gain_at_the_band_edges(tmp_path, edits):
    parameters = edit_fit(tmp_path, edits)
    gains = model_bench.model_edges(tmp_path, 3, 0.5)
    assert gains["low"][0] == 0.4e9 and gains["high"][0] == 2.4e9
    for name, freq in (("low", 0.4e9), ("high", 2.4e9)):
        assert gains[name][1] == pytest.approx(expected_db(parameters, freq), abs=0.01)


def test_model_refuses_an_unstable_pole_pair(tmp_path):
    edit_fit(tmp_path, {"q_n": -0.5})
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        model_bench.model_edges(tmp_path, 3, 0.5)


def test_model_fails_on_a_code_without_fit(tmp_path):
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        model_run(tmp_path, code=4)


@pytest.mark.parametrize("name", ["tau", "q_p", "q_n", "lead_p", "lead_n"])
def test_model_fails_on_an_incomplete_fit(tmp_path, name):
    lines = (CASES / "flat" / "kisbal_fit.txt").read_text().splitlines()
    (tmp_path / "kisbal_fit.txt").write_text("\n".join(line for line in lines if f" {name} " not in line) + "\n")
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        model_bench.model(tmp_path, 3, 0.5)


def test_model_fails_on_a_garbled_fit(tmp_path):
    (tmp_path / "kisbal_fit.txt").write_text("3 gain_p four\n")
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        model_bench.model(tmp_path, 3, 0.5)


# the whole bench, with the transistor runs stood in for

def level_figures(level, gain_db=18.0, iip3_dbm=5.0, slope=3.0):
    rfin_dbv = 20 * math.log10(emf(level) / 2)
    p1 = rfin_dbv + gain_db
    p3 = p1 - 2 * (iip3_dbm - level) + (slope - 3) * (level + 30)
    return {"pin_dbm": level, "p1_db": p1, "p3_db": p3, "gain_db": gain_db}


def whole_bench(tmp_path, monkeypatch, capsys, scale=1.0, slope=3.0):
    parameters = flat_parameters()
    sweep = sweep_of(parameters, scale, scale)
    levels = {"fit": level_figures(-30, slope=slope), "check": level_figures(-35, slope=slope)}
    monkeypatch.setattr(model_bench, "transistors", lambda folder, header, netlist, settings:
                        (3, parameters, sweep, levels))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    return run_main(model_bench.main, [], capsys)


def test_whole_bench_compares_the_model_at_the_band_edges(tmp_path, monkeypatch, capsys):
    code, out, err = whole_bench(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    found = parse_figures(out)
    assert found["gain_error_low_db"] == pytest.approx(0, abs=0.01)
    assert found["gain_error_high_db"] == pytest.approx(0, abs=0.01)
    assert found["band_fit_error_db"] == pytest.approx(0, abs=0.001)
    assert found["transistor_im3_slope"] == pytest.approx(3.0, abs=0.001)
    assert found["transistor_iip3_dbm"] == pytest.approx(5.0, abs=0.001)
    assert (tmp_path / "kisbal_fit.txt").read_text().count("\n3 q_n ") == 1


def test_whole_bench_catches_transistors_twice_as_large(tmp_path, monkeypatch, capsys):
    code, out, err = whole_bench(tmp_path, monkeypatch, capsys, scale=2.0, slope=2.0)
    assert code == 0, err
    found = parse_figures(out)
    assert found["gain_error_low_db"] == pytest.approx(6.02, abs=0.02)
    assert found["gain_error_high_db"] == pytest.approx(6.02, abs=0.02)
    assert found["transistor_im3_slope"] == pytest.approx(2.0, abs=0.001)


def test_whole_bench_fits_at_minus_30_and_checks_below(tmp_path, monkeypatch, capsys):
    # IM3 rising 3.2 dB per dB puts the intercept of the -35 dBm level 1 dB above that of -30 dBm
    code, out, err = whole_bench(tmp_path, monkeypatch, capsys, slope=3.2)
    assert code == 0, err
    found = parse_figures(out)
    assert found["transistor_iip3_dbm"] == pytest.approx(5.0, abs=0.001)
    assert found["transistor_iip3_check_dbm"] == pytest.approx(5.5, abs=0.001)
    assert found["transistor_im3_slope"] == pytest.approx(3.2, abs=0.001)


def test_main_fails_without_the_signoff_folders(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [("one", "is not a number"), ("0", "is no resistance"),
                                           ("-1", "is no resistance")])
def test_main_fails_on_a_bad_choke_resistance(tmp_path, monkeypatch, capsys, text, message):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DCR", text)
    code, out, err = run_main(model_bench.main, [], capsys)
    assert code == 1 and "=" not in out
    assert message in err


# order of the runs

def test_bias_that_never_settles_fails_before_the_two_tone_runs(tmp_path, monkeypatch):
    case = ROOT / "tests" / "cases" / "model" / "tt"
    started = []

    def run_together(runs):
        for command, folder, log in runs:
            name = command[-1].removesuffix(".sp")
            started.append(name)
            if name == "model_ac":
                for suffix in (".dat", ".txt"):
                    (folder / f"model_ac{suffix}").write_text((case / f"model_ac{suffix}").read_text())
            elif name == "model_wake":
                time, drop = wake_drop(300e-9, final=0.388896)
                rows = [" time drop outp outn"] + [f" {t:.6e} {d:.6e} 0 0" for t, d in zip(time, drop)]
                (folder / "model_wake.dat").write_text("\n".join(rows) + "\n")
                (folder / "model_wake.txt").write_text("wake = 5e-08\n")

    monkeypatch.setattr(model_bench, "run_together", run_together)
    with pytest.raises(model_bench.ModelError, match="not within"):
        model_bench.transistors(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                {"code": None, "dcr": None})
    assert started == ["model_ac", "model_wake"]

import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

model_bench = load_script("model_bench")
icarus = model_bench.icarus

FREQ = 1e9


# poles

@pytest.mark.parametrize("low, pole", [(5.0, 2.0e9), (-4.0, 3.0e9), (3.0, 0.5e9)])
def test_gain_pole_recovers_a_single_pole(low, pole):
    gain = low / (1 + 1j * FREQ / pole)
    fitted_low, fitted_pole = model_bench.gain_pole(gain, FREQ)
    assert fitted_low == pytest.approx(low, rel=1e-9)
    assert fitted_pole == pytest.approx(pole, rel=1e-9)


def test_gain_pole_rejects_a_lead():
    with pytest.raises(model_bench.ModelError, match="no lag"):
        model_bench.gain_pole(4.0 * cmath.exp(0.2j), FREQ)


def test_gain_pole_rejects_zero():
    with pytest.raises(model_bench.ModelError, match="zero gain"):
        model_bench.gain_pole(0j, FREQ)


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


# fit file

def test_written_fit_drives_the_model(tmp_path):
    parameters = {}
    for line in (CASES / "flat" / "kisbal_fit.txt").read_text().splitlines():
        code, name, value = line.split()
        parameters[name] = float(value)
    model_bench.write_fit(tmp_path / "kisbal_fit.txt", 3, parameters)
    written = model_bench.model(tmp_path, 3, 0.5)
    assert written["gain_db"] == pytest.approx(20 * math.log10(8 / math.hypot(1, 1 / 2.2)), abs=0.05)


# decks

def test_deck_takes_the_corner_and_the_code():
    text = model_bench.deck(ROOT / "benches" / "model_ac.sp", "/run/header.spice", "/run/cells.spice", 5)
    lines = text.splitlines()
    assert lines[0].startswith("kisbal model_ac")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'circuits/kisbal.spice'}" in lines
    assert ".param code=5" in lines and ".param code=-1" not in lines


def test_deck_keeps_the_datasheet_code_by_default():
    text = model_bench.deck(ROOT / "benches" / "model_ac.sp", "/run/header.spice", "/run/cells.spice")
    assert ".param code=-1" in text.splitlines()


# the model in Icarus, from a fit with known answers

def model_run(tmp_path, fit="kisbal_fit.txt", code=3, input_gain=0.5):
    shutil.copy(CASES / "flat" / fit, tmp_path / "kisbal_fit.txt")
    return model_bench.model(tmp_path, code, input_gain)


def test_model_gives_the_intercept_of_its_fit(tmp_path):
    # a1 = 8 and a3 = -106.67 put the intercept at 0.316 V on RF_IN, 0 dBm of a source whose
    # emf reaches RF_IN halved; poles at 2.2 GHz take the linear part to 8/sqrt(1 + (1/2.2)^2)
    # at 1 GHz and the intercept down by as much in power
    flat = math.hypot(1, 1 / 2.2)
    result = model_run(tmp_path)
    assert result["iip3_dbm"] == pytest.approx(-10 * math.log10(flat), abs=0.1)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.1)
    assert result["gain_db"] == pytest.approx(20 * math.log10(8 / flat), abs=0.05)


def test_model_follows_the_input_gain(tmp_path):
    halved = model_run(tmp_path, input_gain=0.25)["iip3_dbm"]
    assert halved - model_run(tmp_path)["iip3_dbm"] == pytest.approx(6.02, abs=0.05)


def test_model_fails_on_a_code_without_fit(tmp_path):
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        model_run(tmp_path, code=4)


def test_model_fails_on_an_incomplete_fit(tmp_path):
    lines = (CASES / "flat" / "kisbal_fit.txt").read_text().splitlines()
    (tmp_path / "kisbal_fit.txt").write_text("\n".join(line for line in lines if " tau " not in line) + "\n")
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        model_bench.model(tmp_path, 3, 0.5)


def test_main_fails_without_the_signoff_folders(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_model_fails_on_a_garbled_fit(tmp_path):
    (tmp_path / "kisbal_fit.txt").write_text("3 gain_p four\n")
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        model_bench.model(tmp_path, 3, 0.5)

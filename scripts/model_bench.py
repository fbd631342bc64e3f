#!/usr/bin/env python3
"""Fit of the real-number model from short transistor runs of the analog cells, then its two-tone test."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import icarus  # noqa: E402
import iip3  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
FIT_FREQ = 1e9
SETTLE_SHARE = 0.02
MODEL_TONES = (1.00e9, 1.01e9)
MODEL_LEVELS = (-40.0, -30.0)
MODEL_WINDOW_START = 1.2e-6
MODEL_SOURCES = [ROOT / "rtl/kisbal_seq.sv", ROOT / "rtl/kisbal_model.sv", ROOT / "tb/kisbal_model_twotone.sv"]
PARAMETERS = ("gain_p", "gain_n", "pole_p", "pole_n", "a3", "noise",
              "rest_p", "rest_n", "active_p", "active_n", "tau")
AC_MARKS = ("code", "outp_active", "outn_active", "drop_final", "gain_p_real", "gain_p_imag",
            "gain_n_real", "gain_n_imag", "input_real", "input_imag", "source_noise")
TWOTONE_MARKS = ("freq1", "freq2", "level", "window_start", "window_stop")
INCLUDE = re.compile(r"^\.include\s+(?P<path>\S+)\s*$", re.IGNORECASE)
CODE_PARAM = re.compile(r"^\.param\s+code\s*=", re.IGNORECASE)


class ModelError(Exception):
    pass


# fit

def gain_pole(gain, freq=FIT_FREQ):
    """Signed low-frequency gain and first-order pole that give this complex gain at freq."""
    if gain == 0:
        raise ModelError("zero gain at the fit frequency")
    sign = 1.0 if gain.real >= 0 else -1.0
    lag = -cmath.phase(gain * sign)
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"phase of {math.degrees(-lag):.2f} deg from the nearest of 0 and 180 deg "
                         f"is no lag of a single pole")
    pole = freq / math.tan(lag)
    return sign * abs(gain) * math.hypot(1.0, freq / pole), pole


def settling_tau(time, drop, final, wake, share=SETTLE_SHARE):
    """Time constant of an exponential that settles within share of final when the drop does."""
    if final <= 0:
        raise ModelError(f"final drop of {final:g} V is not positive")
    after = time > wake
    if not after.any():
        raise ModelError("no sample after PD falls")
    outside = np.abs(drop - final) > share * final
    if outside[-1]:
        raise ModelError(f"the drop ends {drop[-1]:.4g} V, not within {share:.0%} of {final:.4g} V")
    moving = np.flatnonzero(outside & after)
    settled = time[moving[-1] + 1] if moving.size else time[np.flatnonzero(after)[0]]
    return (settled - wake) / math.log(1 / share)


def cubic_term(level, a1):
    """Third-order term of RF_IN to the differential output, compressive against a1."""
    rfin = 10 ** ((level["p1_db"] - level["gain_db"]) / 20)
    im3 = 10 ** (level["p3_db"] / 20)
    return -math.copysign(4 * im3 / (3 * rfin ** 3), a1)


def output_poles(ac):
    """Signed gain and pole of OUTP and OUTN from their complex gains at the fit frequency."""
    poles = []
    for name, pin in (("gain_p", "OUTP"), ("gain_n", "OUTN")):
        try:
            poles.append(gain_pole(complex(ac[f"{name}_real"], ac[f"{name}_imag"])))
        except ModelError as error:
            raise ModelError(f"{pin} at 1 GHz: {error}") from None
    return poles


def input_gain(ac):
    return abs(complex(ac["input_real"], ac["input_imag"]))


def fit(ac, poles, wake_data, wake, level):
    """Model parameters from the ac marks and output poles, the wake-up table and one two-tone level."""
    (gain_p, pole_p), (gain_n, pole_n) = poles
    if ac["source_noise"] <= 0:
        raise ModelError("input noise density is not positive")
    return {
        "gain_p": gain_p,
        "gain_n": gain_n,
        "pole_p": pole_p,
        "pole_n": pole_n,
        "a3": cubic_term(level, gain_p - gain_n),
        "noise": ac["source_noise"] * input_gain(ac),
        "rest_p": float(wake_data.real("outp")[0]),
        "rest_n": float(wake_data.real("outn")[0]),
        "active_p": ac["outp_active"],
        "active_n": ac["outn_active"],
        "tau": settling_tau(wake_data.scale, wake_data.real("drop"), ac["drop_final"], wake),
    }


def write_fit(path, code, parameters):
    lines = [f"{code} {name} {parameters[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# runs

def deck(source, header, netlist, code=None):
    """Deck of the bench with the corner's header, the cells and the kit's standard cells."""
    lines = Path(source).read_text().splitlines()
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS / "spice/sky130_fd_sc_hd.spice"
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {cells}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match["path"]).is_absolute():
            line = f".include {ROOT / match['path']}"
        if code is not None and CODE_PARAM.match(line):
            line = f".param code={code}"
        out.append(line)
    return "\n".join(out) + "\n"


def run(command, folder, log):
    try:
        with open(folder / log, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command[:2])} failed with status {result.returncode}, see {folder / log}")


def spice(folder, name, header, netlist, code):
    (folder / f"{name}.sp").write_text(deck(ROOT / "benches" / f"{name}.sp", header, netlist, code))
    run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")


def transistors(folder, header, netlist, code):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")

    # the gains are checked before the long runs, so a circuit the model can't follow fails at once
    spice(folder, "model_ac", header, netlist, code)
    ac = figures.read_marks(folder / "model_ac.txt", AC_MARKS)
    code = iip3.read_code(ac)
    poles = output_poles(ac)
    for name in ("model_wake", "model_twotone"):
        spice(folder, name, header, netlist, code)

    wake_marks = figures.read_marks(folder / "model_wake.txt", ("wake",))
    wake_data = figures.read_table(folder / "model_wake.dat", "time")
    twotone = figures.read_marks(folder / "model_twotone.txt", TWOTONE_MARKS)
    level = iip3.level_figures(iip3.read_level(folder / "model_twotone.dat"), twotone["freq1"], twotone["freq2"],
                               twotone["window_start"], twotone["window_stop"])
    if abs(level["pin_dbm"] - twotone["level"]) > iip3.LEVEL_TOLERANCE_DB:
        raise ModelError(f"the source gives {level['pin_dbm']:.3f} dBm per tone, the deck sets {twotone['level']:g}")
    parameters = fit(ac, poles, wake_data, wake_marks["wake"], level)
    return code, parameters, input_gain(ac), level


def model(folder, code, gain):
    """IIP3 and gain of the model in its two-tone testbench, driven through the input gain."""
    image = icarus.compile_image(folder, "kisbal_model_twotone", MODEL_SOURCES)
    start = MODEL_WINDOW_START
    stop = start + 1 / (MODEL_TONES[1] - MODEL_TONES[0])
    levels = []
    for number, level in enumerate(MODEL_LEVELS):
        data = f"model_level{number}.dat"
        icarus.run_image(image, folder, [f"+freq1={MODEL_TONES[0]:.9e}", f"+freq2={MODEL_TONES[1]:.9e}",
                                         f"+level={level}", f"+input_gain={gain:.9e}", f"+code={code}",
                                         f"+window_start={start:.9e}", f"+data={data}"], f"model_level{number}")
        levels.append(iip3.level_figures(iip3.read_level(folder / data), *MODEL_TONES, start, stop))
    return iip3.iip3_figures(*levels)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"model_bench: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = os.environ.get("SIGNOFF_CODE") or None

    try:
        code, parameters, input_gain, level = transistors(folder, header, netlist, code)
        write_fit(folder / "kisbal_fit.txt", code, parameters)
        result = model(folder, code, input_gain)
    except (ModelError, icarus.IcarusError, iip3.Iip3Error, figures.FigureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"fit at code {code}: " + ", ".join(f"{name} {parameters[name]:.4g}" for name in PARAMETERS))
    print(f"code = {code}")
    print(f"iip3_dbm = {result['iip3_dbm']:.3f}")
    print(f"gain_error_db = {abs(result['gain_db'] - level['gain_db']):.3f}")
    print(f"transistor_iip3_dbm = {iip3.intercept(level):.3f}")
    print(f"transistor_gain_db = {level['gain_db']:.3f}")
    print(f"model_gain_db = {result['gain_db']:.3f}")
    print(f"model_im3_slope = {result['im3_slope']:.3f}")
    print(f"bias_tau_ns = {parameters['tau'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Fit of the real-number model from short transistor runs of the analog cells, then its two-tone test."""

import argparse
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
BAND = (0.4e9, 2.4e9)
FREQ_TOLERANCE = 1e-6
MIN_BAND_POINTS = 5
FIT_PASSES = 6
SETTLE_SHARE = 0.02
# a3 is fitted at -30 dBm, and the cubic law is checked 5 dB below it, inside the model's own span of
# -40 to -30 dBm. Above -30 dBm a fifth-order term steepens IM3 at the slow corners, which the model
# leaves out, so a check level there would judge a region where the model is not used.
TRANSISTOR_LEVELS = (("fit", -30.0), ("check", -35.0))
MODEL_TONES = (1.00e9, 1.01e9)
MODEL_LEVELS = (-40.0, -30.0)
# tone pairs of the model's band-edge runs, and which tone of each pair sits on the edge
EDGE_TONES = (("low", (BAND[0], BAND[0] + 10e6), 0), ("high", (BAND[1] - 10e6, BAND[1]), 1))
MODEL_WINDOW_START = 1.2e-6
MODEL_SOURCES = [ROOT / "rtl/kisbal_seq.sv", ROOT / "rtl/kisbal_model.sv", ROOT / "tb/kisbal_model_twotone.sv"]
PARAMETERS = ("gain_p", "gain_n", "pole_p", "pole_n", "q_p", "q_n", "lead_p", "lead_n", "a3", "noise",
              "rest_p", "rest_n", "active_p", "active_n", "tau")
AC_MARKS = ("code", "outp_active", "outn_active", "drop_final", "source_noise")
AC_COLUMNS = ("src", "rfin", "outp", "outn")
TWOTONE_MARKS = ("freq1", "freq2", "level", "window_start", "window_stop")
SETTINGS = ("code", "dcr")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
INCLUDE = re.compile(r"^\.include\s+(?P<path>\S+)\s*$", re.IGNORECASE)


class ModelError(Exception):
    pass


# fit

def response(gain, pole, q, lead, freq):
    """Complex gain of gain (1 + s lead) / (1 + s/(q w) + (s/w)^2) with w = 2 pi pole."""
    freq = np.asarray(freq)
    ratio = freq / pole
    return gain * (1 + 2j * np.pi * freq * lead) / (1 - ratio ** 2 + 1j * ratio / q)


def response_fit(freq, gain):
    """Signed low-frequency gain, natural frequency and q of the pole pair, and the lead time of the zero,
    that follow these complex gains.

    g (1 + b1 s + b2 s^2) = k + c s is linear in k, c, b1 and b2; each pass divides by g and weighs
    the points by the last denominator, so the fit settles on the relative error of the gain itself.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if np.any(gain == 0):
        raise ModelError("zero gain in the band")
    top = freq.max()
    s = 1j * freq / top
    weight = np.ones(len(freq))
    for _ in range(FIT_PASSES):
        columns = np.column_stack([1 / gain, s / gain, -s, -s ** 2]) * weight[:, None]
        rows = np.concatenate([columns.real, columns.imag])
        target = np.concatenate([weight, np.zeros(len(freq))])
        (low, numerator, first, second), *_ = np.linalg.lstsq(rows, target, rcond=None)
        weight = 1 / np.abs(1 + first * s + second * s ** 2)
    if not (math.isfinite(low) and low != 0 and first > 0 and second > 0):
        raise ModelError(f"no stable pole pair follows the gains (k {low:.4g}, b1 {first:.4g}, b2 {second:.4g} "
                         f"at the highest frequency)")
    return low, top / math.sqrt(second), math.sqrt(second) / first, numerator / low / (2 * math.pi * top)


def read_sweep(path):
    """Frequencies and complex voltages of the ac sweep."""
    table = figures.read_table(path, "frequency", min_rows=MIN_BAND_POINTS)
    sweep = {name: table.complex(name) for name in AC_COLUMNS}
    sweep["frequency"] = table.scale
    if np.any(sweep["rfin"] == 0) or np.any(sweep["src"] == 0):
        raise ModelError(f"{path}: zero source or RF_IN voltage")
    return sweep


def sweep_point(sweep, freq):
    found = np.flatnonzero(np.abs(sweep["frequency"] - freq) <= FREQ_TOLERANCE * freq)
    if found.size != 1:
        raise ModelError(f"the ac sweep has {found.size} points at {freq / 1e9:g} GHz, one needed")
    return int(found[0])


def differential_db(sweep, freq):
    index = sweep_point(sweep, freq)
    return 20 * math.log10(abs((sweep["outp"][index] - sweep["outn"][index]) / sweep["rfin"][index]))


def in_band(sweep):
    for edge in BAND:
        sweep_point(sweep, edge)
    freq = sweep["frequency"]
    inside = (freq >= BAND[0] * (1 - FREQ_TOLERANCE)) & (freq <= BAND[1] * (1 + FREQ_TOLERANCE))
    if inside.sum() < MIN_BAND_POINTS:
        raise ModelError(f"{inside.sum()} points of the ac sweep in the band, at least {MIN_BAND_POINTS} needed")
    return inside


def output_responses(sweep):
    """Signed gain, natural frequency, q and lead time of OUTP and OUTN over the band."""
    inside = in_band(sweep)
    responses = []
    for name, pin in (("outp", "OUTP"), ("outn", "OUTN")):
        try:
            responses.append(response_fit(sweep["frequency"][inside], (sweep[name] / sweep["rfin"])[inside]))
        except ModelError as error:
            raise ModelError(f"{pin}: {error}") from None
    return responses


def band_error_db(sweep, parameters):
    """Worst difference over the band between the fitted and the simulated differential gain."""
    inside = in_band(sweep)
    freq = sweep["frequency"][inside]
    fitted = (response(*(parameters[name] for name in ("gain_p", "pole_p", "q_p", "lead_p")), freq)
              - response(*(parameters[name] for name in ("gain_n", "pole_n", "q_n", "lead_n")), freq))
    simulated = ((sweep["outp"] - sweep["outn"]) / sweep["rfin"])[inside]
    if np.any(simulated == 0) or np.any(fitted == 0):
        raise ModelError("zero differential gain in the band")
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted / simulated)))))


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


def input_gain(sweep):
    """RF_IN against the source emf at the fit frequency."""
    index = sweep_point(sweep, FIT_FREQ)
    return abs(sweep["rfin"][index] / sweep["src"][index])


def fit(ac, responses, sweep, wake_data, wake, level):
    """Model parameters from the ac marks, output responses and sweep, the wake-up table and one two-tone level."""
    (gain_p, pole_p, q_p, lead_p), (gain_n, pole_n, q_n, lead_n) = responses
    if ac["source_noise"] <= 0:
        raise ModelError("input noise density is not positive")
    return {
        "gain_p": gain_p,
        "gain_n": gain_n,
        "pole_p": pole_p,
        "pole_n": pole_n,
        "q_p": q_p,
        "q_n": q_n,
        "lead_p": lead_p,
        "lead_n": lead_n,
        "a3": cubic_term(level, gain_p - gain_n),
        "noise": ac["source_noise"] * input_gain(sweep),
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

def setting(name):
    """SIGNOFF_<NAME> as a number, or None when it is not set."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable, "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ModelError(f"{variable}={text} is not a number")
    return value


def deck(source, header, netlist, settings=None):
    """Deck of the bench with the corner's header, the cells, the kit's standard cells and its .param
    lines set from settings (name: value, None keeps the deck's own)."""
    settings = {name: value for name, value in (settings or {}).items() if value is not None}
    lines = Path(source).read_text().splitlines()
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS / "spice/sky130_fd_sc_hd.spice"
    out = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
           f".include {cells}"]
    patterns = {name: re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE) for name in settings}
    replaced = dict.fromkeys(settings, 0)
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match["path"]).is_absolute():
            line = f".include {ROOT / match['path']}"
        for name, pattern in patterns.items():
            if pattern.match(line):
                line = f".param {name}={settings[name]:.9g}"
                replaced[name] += 1
        out.append(line)
    missing = [name for name, count in replaced.items() if count != 1]
    if missing:
        raise ModelError(f"{Path(source).name}: no single .param line for {', '.join(missing)}")
    return "\n".join(out) + "\n"


def run_together(runs):
    """Start every (command, folder, log) at once, wait for all, and fail if any failed."""
    started = []
    try:
        for command, folder, log in runs:
            handle = open(folder / log, "w")
            try:
                process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                handle.close()
                raise ModelError(f"{command[0]} is not installed") from None
            started.append((process, handle, command, folder / log))
    finally:
        failures = []
        for process, handle, command, log in started:
            status = process.wait()
            handle.close()
            if status != 0:
                failures.append(f"{' '.join(command[:2])} failed with status {status}, see {log}")
    if failures:
        raise ModelError("; ".join(failures))


def spice_init():
    """The ngspice init of the signoff run, or the same lines when the bench runs outside signoff."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if not given:
        return "\n".join([*SPICEINIT, f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"
    path = Path(given) / ".spiceinit"
    try:
        return path.read_text()
    except OSError:
        raise ModelError(f"SPICE_USERINIT_DIR is set, but {path} can't be read") from None


def spice(folder, name, header, netlist, settings):
    # ngspice reads a .spiceinit in its working folder ahead of SPICE_USERINIT_DIR, so each folder
    # gets a copy of the run's own init
    (folder / ".spiceinit").write_text(spice_init())
    (folder / f"{name}.sp").write_text(deck(ROOT / "benches" / f"{name}.sp", header, netlist, settings))
    return ["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log"


def levels_to_run(settings):
    """The fit level alone in a run with another choke, whose rows need IIP3 only; both levels otherwise."""
    return TRANSISTOR_LEVELS if settings["dcr"] is None else TRANSISTOR_LEVELS[:1]


def twotone_levels(folder, header, netlist, settings, chosen=TRANSISTOR_LEVELS):
    """Figures of each transistor two-tone level, the levels run side by side in folders of their own."""
    runs = []
    for name, level in chosen:
        work = folder / f"twotone_{name}"
        work.mkdir(exist_ok=True)
        runs.append(spice(work, "model_twotone", header, netlist, {**settings, "level": level}))
    run_together(runs)

    levels = {}
    for (name, level), (_, work, _) in zip(chosen, runs):
        marks = figures.read_marks(work / "model_twotone.txt", TWOTONE_MARKS)
        found = iip3.level_figures(iip3.read_level(work / "model_twotone.dat"), marks["freq1"], marks["freq2"],
                                   marks["window_start"], marks["window_stop"])
        if abs(found["pin_dbm"] - level) > iip3.LEVEL_TOLERANCE_DB:
            raise ModelError(f"{work.name}: the source gives {found['pin_dbm']:.3f} dBm per tone, "
                             f"the bench sets {level:g}")
        levels[name] = found
    return levels


def transistors(folder, header, netlist, settings):
    # the gains are checked before the long runs, so a circuit the model can't follow fails at once
    run_together([spice(folder, "model_ac", header, netlist, settings)])
    ac = figures.read_marks(folder / "model_ac.txt", AC_MARKS)
    settings = {**settings, "code": iip3.read_code(ac)}
    sweep = read_sweep(folder / "model_ac.dat")
    responses = output_responses(sweep)

    run_together([spice(folder, "model_wake", header, netlist, settings)])
    wake_marks = figures.read_marks(folder / "model_wake.txt", ("wake",))
    wake_data = figures.read_table(folder / "model_wake.dat", "time")

    # a bias that never settles fails here, ahead of the long two-tone runs
    settling_tau(wake_data.scale, wake_data.real("drop"), ac["drop_final"], wake_marks["wake"])
    levels = twotone_levels(folder, header, netlist, settings, levels_to_run(settings))

    parameters = fit(ac, responses, sweep, wake_data, wake_marks["wake"], levels["fit"])
    return settings["code"], parameters, sweep, levels


def model_run(image, folder, name, tones, level, code, gain):
    """Columns and window of one run of the model's two-tone testbench."""
    start = MODEL_WINDOW_START
    stop = start + 1 / (tones[1] - tones[0])
    data = f"{name}.dat"
    icarus.run_image(image, folder, [f"+freq1={tones[0]:.9e}", f"+freq2={tones[1]:.9e}", f"+level={level}",
                                     f"+input_gain={gain:.9e}", f"+code={code}", f"+window_start={start:.9e}",
                                     f"+data={data}"], name)
    return iip3.read_level(folder / data), start, stop


def model(folder, code, gain):
    """IIP3 and gain of the model in its two-tone testbench, driven through the input gain."""
    image = icarus.compile_image(folder, "kisbal_model_twotone", MODEL_SOURCES)
    levels = []
    for number, level in enumerate(MODEL_LEVELS):
        columns, start, stop = model_run(image, folder, f"model_level{number}", MODEL_TONES, level, code, gain)
        levels.append(iip3.level_figures(columns, *MODEL_TONES, start, stop))
    return iip3.iip3_figures(*levels)


def model_edges(folder, code, gain):
    """Edge frequency and differential gain of the model from RF_IN at each band edge, from a tone pair at the
    lower model level."""
    image = icarus.compile_image(folder, "kisbal_model_twotone", MODEL_SOURCES)
    gains = {}
    for name, tones, index in EDGE_TONES:
        columns, start, stop = model_run(image, folder, f"model_{name}_edge", tones, MODEL_LEVELS[0], code, gain)
        rfin, output = iip3.tones(columns["time"], [columns["rfin"], columns["outd"]], tones, start, stop)
        if rfin[index] <= 0 or output[index] <= 0:
            raise ModelError(f"no tone at {tones[index] / 1e9:g} GHz in the model's {name} edge run")
        gains[name] = (tones[index], iip3.db(output[index] / rfin[index]))
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"model_bench: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    try:
        settings = {name: setting(name) for name in SETTINGS}
        if settings["dcr"] is not None and settings["dcr"] <= 0:
            raise ModelError(f"SIGNOFF_DCR={settings['dcr']:g} is no resistance of a choke")
        code, parameters, sweep, levels = transistors(folder, header, netlist, settings)
        write_fit(folder / "kisbal_fit.txt", code, parameters)
        gain = input_gain(sweep)
        result = model(folder, code, gain)
        edges = {name: abs(model_db - differential_db(sweep, freq))
                 for name, (freq, model_db) in model_edges(folder, code, gain).items()}
        slope = iip3.im3_slope(levels["check"], levels["fit"]) if "check" in levels else None
        fit_error = band_error_db(sweep, parameters)
    except (ModelError, icarus.IcarusError, iip3.Iip3Error, figures.FigureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    fitted = levels["fit"]
    print(f"fit at code {code}: " + ", ".join(f"{name} {parameters[name]:.4g}" for name in PARAMETERS))
    print(f"code = {code}")
    print(f"iip3_dbm = {result['iip3_dbm']:.3f}")
    print(f"gain_error_db = {abs(result['gain_db'] - fitted['gain_db']):.3f}")
    print(f"gain_error_low_db = {edges['low']:.3f}")
    print(f"gain_error_high_db = {edges['high']:.3f}")
    print(f"band_fit_error_db = {fit_error:.3f}")
    print(f"transistor_iip3_dbm = {iip3.intercept(fitted):.3f}")
    if slope is not None:
        print(f"transistor_iip3_check_dbm = {iip3.intercept(levels['check']):.3f}")
        print(f"transistor_im3_slope = {slope:.3f}")
    print(f"transistor_gain_db = {fitted['gain_db']:.3f}")
    print(f"model_gain_db = {result['gain_db']:.3f}")
    print(f"model_im3_slope = {result['im3_slope']:.3f}")
    print(f"bias_tau_ns = {parameters['tau'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

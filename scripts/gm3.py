#!/usr/bin/env python3
"""Summed gm3 of the kisbal common-source pair, its null against the M3 gate bias, and the trim code and IIP3 at that null."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

WINDOW = 0.02
CHECK_WINDOW = 0.01
DEGREE = 7
STABILITY = 0.01
SAME_BIAS = 1e-7
SOURCE_OHMS = 50.0
TAPS = 8


class Gm3Error(Exception):
    pass


# data files

def read_columns(path, names, min_rows=1):
    """Named columns of a wrdata file as arrays."""
    try:
        header, data = figures.read_rows(path, min_rows)
    except figures.FigureError as error:
        raise Gm3Error(str(error)) from None

    columns = {}
    for name in names:
        found = [index for index, column in enumerate(header) if column == name]
        if len(found) != 1:
            raise Gm3Error(f"{path}: " + (f"no column '{name}'" if not found else f"column '{name}' appears {len(found)} times"))
        columns[name] = data[:, found[0]]
    return columns


def read_bias(folder):
    bias = read_columns(folder / "gm3_bias.dat", ["code", "g3"] + [f"t{index}" for index in range(TAPS)])
    single = {name: float(values[0]) for name, values in bias.items()}
    if any(len(values) != 1 for values in bias.values()):
        raise Gm3Error(f"{folder / 'gm3_bias.dat'}: more than one operating point")

    code = single["code"]
    if code != round(code) or not 0 <= code < TAPS:
        raise Gm3Error(f"trim code {code:g} is not an integer from 0 to {TAPS - 1}")
    taps = np.array([single[f"t{index}"] for index in range(TAPS)])
    if np.any(np.diff(taps) <= 0):
        raise Gm3Error("the tap voltages do not rise with the code: " + " ".join(f"{tap:.4f}" for tap in taps))
    return int(code), single["g3"], taps


def read_coupling(folder):
    coupling = read_columns(folder / "gm3_k.dat", ["k2", "k3"])
    for name, values in coupling.items():
        if len(values) != 1 or not 0 < values[0] <= 1:
            raise Gm3Error(f"{folder / 'gm3_k.dat'}: {name} must be one value above 0 and at most 1")
    return float(coupling["k2"][0]), float(coupling["k3"][0])


# taylor coefficients

def taylor(delta, current, window, degree=DEGREE):
    """g1 and g3 of a polynomial fit of current against delta over |delta| <= window."""
    inside = np.abs(delta) <= window * (1 + 1e-6)
    if delta.min() > -window * (1 - 1e-6) or delta.max() < window * (1 - 1e-6):
        raise Gm3Error(f"the gate step spans {delta.min() * 1e3:.4g} to {delta.max() * 1e3:.4g} mV, "
                       f"short of the +-{window * 1e3:.4g} mV fit window")
    if inside.sum() < degree + 4:
        raise Gm3Error(f"{inside.sum()} points in the +-{window * 1e3:.4g} mV fit window, "
                       f"at least {degree + 4} needed")
    coefficients = np.polynomial.polynomial.polyfit(delta[inside] / window, current[inside], degree)
    return coefficients[1] / window, coefficients[3] / window ** 3


def sweep_coefficients(delta, gate3, current):
    """g1 and g3 of the pair at each M3 gate bias, with the worst disagreement of the check fit."""
    biases = []
    for value in gate3:
        if not biases or abs(value - biases[-1]) > SAME_BIAS:
            biases.append(value)
    biases = np.array(biases)
    if np.any(np.diff(biases) <= 0):
        raise Gm3Error("the M3 gate bias does not rise from one sweep to the next")
    if len(biases) < 2:
        raise Gm3Error(f"{len(biases)} M3 gate bias in the sweep, at least 2 needed")

    g1, g3, check = [], [], []
    for bias in biases:
        same = np.abs(gate3 - bias) <= SAME_BIAS
        linear, cubic = taylor(delta[same], current[same], WINDOW)
        g1.append(linear)
        g3.append(cubic)
        check.append(taylor(delta[same], current[same], CHECK_WINDOW)[1])
    g1, g3 = np.array(g1), np.array(g3)

    # both fits must agree, else the window, the step or the solver tolerance is too coarse;
    # near a null the median magnitude stands in for the local one
    scale = np.maximum(np.abs(g3), np.median(np.abs(g3)))
    if not np.all(scale > 0):
        raise Gm3Error("gm3 is zero at every M3 gate bias")
    spread = np.abs(g3 - np.array(check)) / scale
    worst = int(np.argmax(spread))
    if spread[worst] > STABILITY:
        raise Gm3Error(f"unstable fit at {biases[worst]:.4f} V: the +-{WINDOW * 1e3:g} and +-{CHECK_WINDOW * 1e3:g} mV "
                       f"fits give gm3 of {g3[worst] * 1e3:.4g} and {check[worst] * 1e3:.4g} mA/V3, "
                       f"more than {STABILITY:.0%} apart")
    return biases, g1, g3, float(spread[worst])


# null, code and iip3

def zero_crossings(biases, g3):
    crossings = [float(bias) for bias, value in zip(biases, g3) if value == 0]
    for index in np.flatnonzero(g3[:-1] * g3[1:] < 0):
        low, high = biases[index], biases[index + 1]
        crossings.append(float(low - g3[index] * (high - low) / (g3[index + 1] - g3[index])))
    return sorted(crossings)


def nearest_code(taps, voltage):
    return int(np.argmin(np.abs(taps - voltage)))


def at_bias(biases, values, voltage, what):
    if not biases[0] - SAME_BIAS <= voltage <= biases[-1] + SAME_BIAS:
        raise Gm3Error(f"{what} at {voltage:.4f} V is outside the swept {biases[0]:.4f} to {biases[-1]:.4f} V")
    return float(np.interp(voltage, biases, values))


# the pair's IIP3 from its Taylor coefficients, after "A Volterra Series Approach for the Design
# of Low-Voltage CG-CS Active Baluns", Section II
def iip3_dbm(g1, g3, k):
    """Available source power at the IIP3 of the pair, with its gates at k times rf_in."""
    if g3 == 0:
        raise Gm3Error("gm3 is exactly zero at the nearest code, so the IIP3 is unbounded")
    if g1 <= 0:
        raise Gm3Error(f"gm of the pair is {g1 * 1e3:.4g} mS, not positive")
    amplitude = math.sqrt(4 / 3 * abs(g1 / g3))
    emf = 2 * amplitude / k
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def gm3_figures(delta, gate3, current, code, g3_bias, taps, k):
    biases, g1, g3, spread = sweep_coefficients(delta, gate3, current)

    crossings = zero_crossings(biases, g3)
    if not crossings:
        raise Gm3Error(f"the summed gm3 does not cross zero over {biases[0]:.4f} to {biases[-1]:.4f} V "
                       f"(it runs from {g3.min() * 1e3:.4g} to {g3.max() * 1e3:.4g} mA/V3)")

    # of several nulls, the one nearest the middle of the ladder is the one the trim can reach
    middle = (taps[0] + taps[-1]) / 2
    null = min(crossings, key=lambda voltage: abs(voltage - middle))
    code_null = nearest_code(taps, null)
    g1_null = at_bias(biases, g1, taps[code_null], f"tap {code_null}")
    g3_null = at_bias(biases, g3, taps[code_null], f"tap {code_null}")

    return {
        "gm3_sum_ma_v3": at_bias(biases, g3, g3_bias, f"the M3 gate at code {code}") * 1e3,
        "null_vg3_v": null,
        "null_code": code_null,
        "iip3_null_dbm": iip3_dbm(g1_null, g3_null, k),
        "crossings": crossings,
        "g1_null": g1_null,
        "g3_null": g3_null,
        "spread": spread,
    }


def run(folder):
    sweep = read_columns(folder / "gm3.dat", ["v-sweep", "gate3", "ipair"], min_rows=2)
    code, g3_bias, taps = read_bias(folder)
    k2, k3 = read_coupling(folder)
    result = gm3_figures(sweep["v-sweep"], sweep["gate3"], sweep["ipair"], code, g3_bias, taps, k2)

    values = {name: result[name] for name in ("gm3_sum_ma_v3", "null_vg3_v", "null_code", "iip3_null_dbm")}
    notes = [
        f"fit of degree {DEGREE} over +-{WINDOW * 1e3:g} mV; the +-{CHECK_WINDOW * 1e3:g} mV fit agrees "
        f"within {result['spread']:.3%}",
        f"code {code} sets the M3 gate at {g3_bias:.4f} V; taps {taps[0]:.4f} to {taps[-1]:.4f} V",
        "nulls at " + " ".join(f"{voltage:.4f}" for voltage in result["crossings"]) + " V",
        f"at tap {result['null_code']}: gm {result['g1_null'] * 1e3:.4g} mS, gm3 {result['g3_null'] * 1e3:.4g} mA/V3, "
        f"k {k2:.4f} to the M2 gate, {k3:.4f} to the M3 gate",
    ]
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gm3.py", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="run folder with the data files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        values, notes = run(figures.run_folder(args.dir))
    except (Gm3Error, figures.FigureError) as error:
        print(f"gm3.py: {error}", file=sys.stderr)
        return 1
    figures.print_result(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())

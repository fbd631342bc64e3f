#!/usr/bin/env python3
"""Figures of the kisbal benches from the data files written by the ngspice decks."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BAND = (0.4e9, 2.4e9)
EDGE_TOLERANCE = 1e-6
SETTLING_TOLERANCE = 0.02
POINTS_PER_PERIOD = 64
MIN_PERIODS = 4
FUNCTION_COLUMNS = ("en", "ready", "vdd", "dropp", "dropn", "refp", "refn", "outp", "outn", "rfin")
MIN_SUPPLY = 0.1
FUNCTION_MARKS = ("vdd", "tone_start", "tone_settle", "tone_stop", "tone_freq")


class FigureError(Exception):
    pass


# data files

class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def _columns(self, name):
        found = [index for index, column in enumerate(self.names) if column == name]
        if not found:
            raise FigureError(f"{self.path}: no column '{name}'")
        return found

    def real(self, name):
        found = self._columns(name)
        if len(found) != 1:
            raise FigureError(f"{self.path}: '{name}' has {len(found)} columns, a real vector has one")
        return self.data[:, found[0]]

    def complex(self, name):
        found = self._columns(name)
        if len(found) != 2 or found[1] != found[0] + 1:
            raise FigureError(f"{self.path}: '{name}' is not a complex vector (two adjacent columns)")
        return self.data[:, found[0]] + 1j * self.data[:, found[1]]


def read_rows(path, min_rows=1):
    """Header names and numeric rows of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: file not found")

    names, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if names is None:
            names = fields
            continue
        if len(fields) != len(names):
            raise FigureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}: line {number} has a NaN or infinite value")
        rows.append(values)

    if names is None:
        raise FigureError(f"{path}: empty file")
    if len(rows) < min_rows:
        raise FigureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    return names, np.array(rows)


def read_table(path, scale, min_rows=2):
    path = Path(path)
    names, data = read_rows(path, 0)
    if names[0] != scale:
        raise FigureError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    if len(data) < min_rows:
        raise FigureError(f"{path}: {len(data)} data rows, at least {min_rows} needed")

    # wrdata repeats the scale before each group of vectors of another type
    repeats = [index for index, name in enumerate(names) if name == scale and index > 0]
    for index in repeats:
        if not np.array_equal(data[:, index], data[:, 0]):
            raise FigureError(f"{path}: column {index + 1} '{scale}' differs from the first")
    keep = [index for index in range(len(names)) if index not in repeats]
    if np.any(np.diff(data[:, 0]) < 0):
        raise FigureError(f"{path}: '{scale}' decreases (more than one sweep in the file?)")
    return Table(path, [names[index] for index in keep], data[:, keep])


def name_values(path):
    """Line number, name and value of every 'name = number' line of a file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: file not found")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise FigureError(f"{path}: line {number} is not 'name = number'")
        yield number, name, value


def read_marks(path, keys):
    marks = {}
    for number, name, value in name_values(path):
        if name in marks:
            raise FigureError(f"{path}: '{name}' is given twice")
        marks[name] = value

    missing = [key for key in keys if key not in marks]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return marks


# small-signal

def wrap180(degrees):
    return (degrees + 180) % 360 - 180


def band_mask(freq, low, high):
    if not 0 < low < high:
        raise FigureError(f"band {low:g} to {high:g} Hz is not a frequency range")
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise FigureError(f"data spans {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, "
                          f"short of the band {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    inside = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if inside.sum() < 3:
        raise FigureError(f"{inside.sum()} frequency points in the band, at least 3 needed")
    return inside


def ac_figures(columns, band=BAND):
    """Worst point over the band of each figure, as name: (value, frequency)."""
    inside = band_mask(columns["frequency"], *band)
    freq, src, port, rfin, outp, outn = (columns[name][inside] for name in
                                         ("frequency", "src", "port", "rfin", "outp", "outn"))

    with np.errstate(divide="ignore", invalid="ignore"):
        curves = {
            "gain_db": (20 * np.log10(np.abs((outp - outn) / rfin)), np.argmin),
            "s11_db": (20 * np.log10(np.abs(2 * port / src - 1)), np.argmax),
            "gain_imbalance_db": (np.abs(20 * np.log10(np.abs(outp / rfin))
                                         - 20 * np.log10(np.abs(outn / rfin))), np.argmax),
            "phase_imbalance_deg": (np.abs(wrap180(np.degrees(np.angle(outp / rfin)
                                                              - np.angle(-outn / rfin)))), np.argmax),
        }

    figures = {}
    for name, (curve, pick) in curves.items():
        bad = ~np.isfinite(curve)
        if bad.any():
            raise FigureError(f"{name} is not finite at {freq[bad][0] / 1e9:.4g} GHz (a zero voltage)")
        index = pick(curve)
        figures[name] = (float(curve[index]), float(freq[index]))
    return figures


# transient

def rising_crossing(time, signal, level, after=-math.inf):
    """First time at or after 'after' where signal rises through level, or None."""
    rising = (signal[:-1] < level) & (signal[1:] >= level)
    for index in np.flatnonzero(rising):
        crossing = time[index] + ((level - signal[index]) * (time[index + 1] - time[index])
                                  / (signal[index + 1] - signal[index]))
        if crossing >= after:
            return float(crossing)
    return None


def settled_at(time, drop, reference, start, stop, tolerance=SETTLING_TOLERANCE):
    """Last entry of drop into the band around reference, searched over [start, stop]."""
    inner = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(times, time, drop)
    band = tolerance * abs(reference)
    outside = np.abs(values - reference) > band
    if outside[-1]:
        return float(stop)
    if not outside.any():
        return float(start)

    last = np.flatnonzero(outside)[-1]
    edge = reference + math.copysign(band, values[last] - reference)
    return float(times[last] + (edge - values[last]) * (times[last + 1] - times[last])
                 / (values[last + 1] - values[last]))


def tone_amplitude(time, signal, freq, start, stop):
    """Amplitude at freq over the whole periods in [start, stop], by a single-bin DFT."""
    period = 1 / freq
    periods = math.floor((stop - start) / period + 1e-6)
    if periods < MIN_PERIODS:
        raise FigureError(f"{max(periods, 0)} whole tone periods fit in the window, at least {MIN_PERIODS} needed")
    if time[0] > start or time[-1] < stop - 1e-6 * period:
        raise FigureError(f"data spans {time[0]:.6g} to {time[-1]:.6g} s, short of the tone window")

    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, signal)
    samples -= samples.mean()
    bin_phase = np.exp(-2j * np.pi * np.arange(count) / POINTS_PER_PERIOD)
    return 2 * abs(np.dot(samples, bin_phase)) / count


def high_rises(time, signal, supply, min_supply=MIN_SUPPLY):
    """Times where signal rises above half of the instantaneous supply."""
    # below min_supply the comparison is numerical noise against 0 V
    kept = supply >= min_supply
    excess = signal - supply / 2
    high = excess >= 0

    rises = []
    for index in np.flatnonzero(kept & high):
        if index == 0 or not kept[index - 1]:
            rises.append(float(time[index]))
        elif not high[index - 1]:
            before, after = excess[index - 1], excess[index]
            rises.append(float(time[index - 1] + (time[index] - time[index - 1]) * -before / (after - before)))
    return rises


def function_figures(columns, marks):
    """wake_ns, ready_margin_ns, gain_db and the times behind them."""
    time = columns["time"]
    vdd, tone_start, tone_stop = marks["vdd"], marks["tone_start"], marks["tone_stop"]
    if vdd <= 0 or marks["tone_freq"] <= 0 or marks["tone_settle"] < 0:
        raise FigureError("vdd and tone_freq must be positive, tone_settle must not be negative")

    # enable and ready edges
    t_en = rising_crossing(time, columns["en"], vdd / 2)
    if t_en is None:
        raise FigureError("EN never rises through vdd/2")
    if t_en >= tone_start:
        raise FigureError(f"EN rises at {t_en:.6g} s, not before tone_start")
    rises = high_rises(time, columns["ready"], columns["vdd"])
    after_en = [rise for rise in rises if rise >= t_en]
    if not after_en:
        raise FigureError("READY never rises through vdd/2 after EN")
    t_ready = after_en[0]

    # settling of the load drops
    window = (time >= t_en) & (time <= tone_start)
    if not window.any():
        raise FigureError("no sample between the EN rise and tone_start")
    settled = {}
    for load, drop, ref in (("R1", "dropp", "refp"), ("R2", "dropn", "refn")):
        reference = float(columns[ref][window].mean())
        if reference == 0:
            raise FigureError(f"settled drop across {load} ({ref}) is zero")
        settled[load] = settled_at(time, columns[drop], reference, t_en, tone_start)
    t_last = max(settled.values())

    # tone gain
    start = tone_start + marks["tone_settle"]
    differential = columns["outp"] - columns["outn"]
    output = tone_amplitude(time, differential, marks["tone_freq"], start, tone_stop)
    source = tone_amplitude(time, columns["rfin"], marks["tone_freq"], start, tone_stop)
    if output == 0 or source == 0:
        raise FigureError("no tone at tone_freq on " + ("rfin" if source == 0 else "outp - outn"))

    return {
        "wake_ns": (t_ready - t_en) * 1e9,
        "ready_margin_ns": (rises[0] - t_last) * 1e9,
        "gain_db": 20 * math.log10(output / source),
        "t_en": t_en,
        "t_ready": t_ready,
        "rises": rises,
        "settled": settled,
    }


# power-down

def floating_nets(finals, include, exclude=(), supply="vdd", margin=0.1):
    """Checked and floating node voltages among finals (name: final value)."""
    try:
        include = re.compile(include)
        exclude = [re.compile(pattern) for pattern in exclude]
    except re.error as error:
        raise FigureError(f"bad regular expression: {error}") from None
    if supply not in finals:
        raise FigureError(f"no supply column '{supply}'")
    vdd = finals[supply]

    nodes = [name for name in finals if "#" not in name and not name.startswith("@")]
    matched = [name for name in nodes if include.search(name)]
    if not matched:
        raise FigureError(f"--include '{include.pattern}' matches no node voltage")
    checked = [name for name in matched if not any(pattern.search(name) for pattern in exclude)]
    if not checked:
        raise FigureError("--exclude leaves no node voltage to check")

    floating = [name for name in checked if min(abs(finals[name]), abs(finals[name] - vdd)) > margin]
    return checked, floating


# commands

def run_ac(folder, args):
    table = read_table(folder / "ac.dat", "frequency", min_rows=3)
    columns = {name: table.complex(name) for name in ("src", "port", "rfin", "outp", "outn")}
    columns["frequency"] = table.scale
    result = ac_figures(columns, tuple(args.band))

    labels = {"gain_db": "gain", "s11_db": "s11", "gain_imbalance_db": "gain imbalance",
              "phase_imbalance_deg": "phase imbalance"}
    figures = {name: value for name, (value, _) in result.items()}
    notes = [f"worst {labels[name]} at {freq / 1e9:.3f} GHz" for name, (_, freq) in result.items()]
    return figures, notes


def run_function(folder, args):
    table = read_table(folder / "function.dat", "time")
    columns = {name: table.real(name) for name in FUNCTION_COLUMNS}
    columns["time"] = table.scale
    marks = read_marks(folder / "function.marks", FUNCTION_MARKS)
    result = function_figures(columns, marks)

    figures = {name: result[name] for name in ("gain_db", "wake_ns", "ready_margin_ns")}
    settled = result["settled"]
    notes = [f"EN rises at {result['t_en'] * 1e9:.3f} ns, READY at {result['t_ready'] * 1e9:.3f} ns"]
    early = [rise for rise in result["rises"] if rise < result["t_ready"]]
    if early:
        notes.append("READY above vdd/2 before that at " + ", ".join(f"{rise * 1e9:.3f}" for rise in early) + " ns")
    notes += [f"drop across {load} within 2% from {time * 1e9:.3f} ns" for load, time in settled.items()]
    return figures, notes


def run_standby(folder, args):
    if args.margin < 0:
        raise FigureError("--margin must not be negative")
    table = read_table(folder / "standby.dat", "time")
    finals = {name: float(table.real(name)[-1]) for name in table.names[1:]}
    checked, floating = floating_nets(finals, args.include, args.exclude, args.supply, args.margin)

    notes = [f"{len(checked)} nets checked against 0 and {finals[args.supply]:.3f} V"]
    notes.append("floating: " + (" ".join(f"{name} ({finals[name]:.3f} V)" for name in floating) or "none"))
    return {"floating_nodes": len(floating)}, notes


def build_parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder with the data files (default: $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="figures.py", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", parents=[common], help="gain, S11 and balance from ac.dat")
    ac.add_argument("--band", nargs=2, type=float, default=list(BAND), metavar=("LOW", "HIGH"),
                    help="band edges in Hz, inclusive (default 0.4e9 2.4e9)")
    ac.set_defaults(run=run_ac)

    function = commands.add_parser("function", parents=[common],
                                   help="wake-up, READY margin and tone gain from function.dat")
    function.set_defaults(run=run_function)

    standby = commands.add_parser("standby", parents=[common], help="floating nets from standby.dat")
    standby.add_argument("--include", required=True, help="regular expression (searched) for the nets to check")
    standby.add_argument("--exclude", action="append", default=[], help="regular expression of nets to skip")
    standby.add_argument("--supply", default="vdd", help="supply column (default vdd)")
    standby.add_argument("--margin", type=float, default=0.1, help="distance from the rails in V (default 0.1)")
    standby.set_defaults(run=run_standby)
    return parser


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("no run folder (give --dir or set SIGNOFF_DIR)")
    return Path(folder)


def print_result(values, notes):
    # called once every figure is known, to avoid a partial result on failure
    for name, value in values.items():
        print(f"{name} = {format_value(value)}")
    for note in notes:
        print(note)


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        values, notes = args.run(run_folder(args.dir), args)
    except FigureError as error:
        print(f"figures.py {args.command}: {error}", file=sys.stderr)
        return 1
    print_result(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())

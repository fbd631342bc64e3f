#!/usr/bin/env python3
"""Input third-order intercept of the kisbal two-tone bench, and its table against trim code."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

SOURCE_OHMS = 50.0
SLOPE_RANGE = (2.5, 3.5)
LEVEL_TOLERANCE_DB = 0.05
MIN_LEVEL_STEP_DB = 3.0
MIN_POINTS_PER_PERIOD = 200
GRID_POINTS_PER_PERIOD = 256
COHERENCE = 1e-6
NO_TONE = 1e-6
TIME_TOLERANCE = 1e-15
CODES = 8
LEVELS = (("low", "twotone_low.dat"), ("high", "twotone_high.dat"))
COLUMNS = ("src", "rfin", "outd")
MARKS = ("code", "freq1", "freq2", "level_low", "level_high", "window_start", "window_stop")
RUN_NAME = re.compile(r"^(?P<corner>[a-z0-9_]+)_code(?P<code>[0-9]+)$")
TABLE_FIGURES = ("iip3_dbm", "iip3_high_dbm", "im3_slope", "gain_db", "code")


class Iip3Error(Exception):
    pass


def dbm(amplitude):
    """Available power of a 50 ohm source of this open-circuit amplitude."""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def db(amplitude):
    return 20 * math.log10(amplitude)


# spectrum

def tones(time, signals, freqs, start, stop):
    """Amplitude of each signal at each frequency, by single-bin DFTs over [start, stop]."""
    span = stop - start
    if span <= 0:
        raise Iip3Error(f"window {start:.6g} to {stop:.6g} s is empty")
    for freq in freqs:
        periods = freq * span
        if round(periods) < 1 or abs(periods - round(periods)) > COHERENCE * periods:
            raise Iip3Error(f"the {span * 1e9:.6g} ns window holds {periods:.6g} periods of "
                            f"{freq / 1e9:.6g} GHz, not a whole number")
    if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise Iip3Error(f"data spans {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns, "
                        f"short of the window {start * 1e9:.6g} to {stop * 1e9:.6g} ns")

    highest = max(freqs)
    inside = (time >= start - TIME_TOLERANCE) & (time <= stop + TIME_TOLERANCE)
    edges = np.concatenate(([start], time[inside], [stop]))
    largest = float(np.max(np.diff(edges)))
    if largest * highest * MIN_POINTS_PER_PERIOD > 1:
        raise Iip3Error(f"time step of up to {largest * 1e12:.4g} ps in the window, "
                        f"more than 1/{MIN_POINTS_PER_PERIOD} of a period at {highest / 1e9:.6g} GHz")

    count = math.ceil(span * highest) * GRID_POINTS_PER_PERIOD
    grid = start + np.arange(count) * (span / count)
    amplitudes = []
    for signal in signals:
        samples = np.interp(grid, time, signal)
        row = []
        for freq in freqs:
            cycles = round(freq * span)
            phase = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
            row.append(2 * abs(np.dot(samples, phase)) / count)
        amplitudes.append(row)
    return amplitudes


def level_figures(columns, freq1, freq2, start, stop):
    """Source level, fundamentals and third-order products of one two-tone run."""
    lower, upper = 2 * freq1 - freq2, 2 * freq2 - freq1
    source, rfin, output = tones(columns["time"], [columns[name] for name in COLUMNS],
                                 (freq1, freq2, lower, upper), start, stop)

    if min(source[:2]) <= 0:
        raise Iip3Error("no tone in the source voltage")
    for name, values in (("rf_in", rfin[:2]), ("output", output[:2])):
        if min(values) < NO_TONE * max(source[:2]):
            raise Iip3Error(f"no tone in the {name} voltage")
    if min(output[2:]) <= 0:
        raise Iip3Error("no third-order product in the output voltage")

    levels = [dbm(amplitude) for amplitude in source[:2]]
    if abs(levels[0] - levels[1]) > LEVEL_TOLERANCE_DB:
        raise Iip3Error(f"the tones have {levels[0]:.3f} and {levels[1]:.3f} dBm of available power, "
                        f"not equal within {LEVEL_TOLERANCE_DB} dB")

    fundamental = (db(output[0]) + db(output[1])) / 2
    worst = 2 if output[2] >= output[3] else 3
    return {
        "pin_dbm": sum(levels) / 2,
        "p1_db": fundamental,
        "p3_db": db(output[worst]),
        "im3_freq": (lower, upper)[worst - 2],
        "im3_low_db": db(output[2]),
        "im3_high_db": db(output[3]),
        "gain_db": (db(output[0] / rfin[0]) + db(output[1] / rfin[1])) / 2,
    }


def intercept(level):
    return level["pin_dbm"] + (level["p1_db"] - level["p3_db"]) / 2


def im3_slope(low, high):
    """Rise of IM3 per dB of fundamental from the lower level to the higher."""
    rise = high["p1_db"] - low["p1_db"]
    if high["pin_dbm"] - low["pin_dbm"] < MIN_LEVEL_STEP_DB or rise <= 0:
        raise Iip3Error(f"the levels {low['pin_dbm']:.2f} and {high['pin_dbm']:.2f} dBm give fundamentals of "
                        f"{low['p1_db']:.2f} and {high['p1_db']:.2f} dB, not a rise of {MIN_LEVEL_STEP_DB:g} dB "
                        f"or more in input and a rise in output")
    return (high["p3_db"] - low["p3_db"]) / rise


def iip3_figures(low, high):
    """IIP3 at each level and the slope of IM3 against the fundamental between them."""
    slope = im3_slope(low, high)
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise Iip3Error(f"IM3 rises {slope:.3f} dB per dB of fundamental between {low['pin_dbm']:.2f} and "
                        f"{high['pin_dbm']:.2f} dBm, outside {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}, so the "
                        f"levels are not both weakly nonlinear (or IM3 is at the numerical floor)")
    return {
        "iip3_dbm": intercept(low),
        "iip3_high_dbm": intercept(high),
        "im3_slope": slope,
        "gain_db": low["gain_db"],
    }


# run folder

def read_level(path):
    table = figures.read_table(path, "time")
    columns = {name: table.real(name) for name in COLUMNS}
    columns["time"] = table.scale
    return columns


def read_code(marks):
    code = marks["code"]
    if code != round(code) or not 0 <= code < CODES:
        raise Iip3Error(f"trim code {code:g} read from the circuit is not an integer from 0 to {CODES - 1}")
    return int(code)


def run(folder):
    marks = figures.read_marks(folder / "twotone.marks", MARKS)
    code = read_code(marks)
    freq1, freq2 = marks["freq1"], marks["freq2"]
    if not 0 < freq1 < freq2 < 2 * freq1:
        raise Iip3Error(f"tones at {freq1:g} and {freq2:g} Hz must rise and lie within an octave")

    levels = {}
    for name, file in LEVELS:
        level = level_figures(read_level(folder / file), freq1, freq2, marks["window_start"], marks["window_stop"])
        marked = marks[f"level_{name}"]
        if abs(level["pin_dbm"] - marked) > LEVEL_TOLERANCE_DB:
            raise Iip3Error(f"{file}: the source gives {level['pin_dbm']:.3f} dBm per tone, the deck "
                            f"sets {marked:g} dBm")
        levels[name] = level
    values = iip3_figures(levels["low"], levels["high"])
    values["code"] = code

    notes = ["iip3_dbm is taken at the lower level"]
    for name, level in levels.items():
        notes.append(f"{name} level {level['pin_dbm']:.2f} dBm per tone: fundamental {level['p1_db']:.2f} dBV, "
                     f"IM3 {level['im3_low_db']:.2f} dBV at {(2 * freq1 - freq2) / 1e9:.3f} GHz and "
                     f"{level['im3_high_db']:.2f} dBV at {(2 * freq2 - freq1) / 1e9:.3f} GHz, "
                     f"IIP3 {intercept(level):.2f} dBm from the {level['im3_freq'] / 1e9:.3f} GHz product")
    return values, notes


# table of runs

def read_post(path):
    """Figures printed by a post run, as name: value."""
    if not path.is_file():
        raise Iip3Error(f"{path}: file not found")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, text = line.partition("=")
        if not equals or " " in name.strip():
            continue
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise Iip3Error(f"{path}: '{line.strip()}' is not 'name = number'") from None
    return values


def read_figures(path, required):
    """The figures of read_post, failing on any required name that the file lacks."""
    values = read_post(path)
    missing = [name for name in required if name not in values]
    if missing:
        lines = path.read_text().strip().splitlines()
        reason = lines[-1] if lines else f"empty {path.name}"
        raise Iip3Error(f"{path}: no {', '.join(missing)} ({reason})")
    return values


def twotone_post(folder):
    """The one post.log of bench twotone in a signoff sim run folder."""
    posts = sorted(folder.glob("spec/twotone/*/post.log"))
    if len(posts) != 1:
        raise Iip3Error(f"{folder}: {len(posts)} post.log files of bench twotone, one expected")
    return posts[0]


def read_run(folder):
    """Figures and minutes of one signoff sim run of the bench, kept in its own folder."""
    values = read_figures(twotone_post(folder), TABLE_FIGURES)

    seconds = folder.parent / f"{folder.name}.seconds"
    if not seconds.is_file():
        raise Iip3Error(f"{seconds}: file not found")
    try:
        values["minutes"] = float(seconds.read_text()) / 60
    except ValueError:
        raise Iip3Error(f"{seconds}: not a number of seconds") from None
    return values


def collect(folder, runs):
    """Rows of the table and the failures, one per run name."""
    rows, failures = [], []
    for name in runs:
        match = RUN_NAME.match(name)
        if not match:
            raise Iip3Error(f"run name '{name}' is not CORNER_codeN")
        corner, code = match["corner"], int(match["code"])
        try:
            values = read_run(folder / name)
            if values["code"] != code:
                raise Iip3Error(f"{name}: the circuit ran code {values['code']:g}")
        except Iip3Error as error:
            failures.append(str(error))
            continue
        rows.append({"corner": corner, "code": code, **{key: values[key] for key in
                     ("iip3_dbm", "iip3_high_dbm", "im3_slope", "gain_db", "minutes")}})
    return rows, failures


def best_codes(rows):
    best = {}
    for row in rows:
        if row["corner"] not in best or row["iip3_dbm"] > best[row["corner"]]["iip3_dbm"]:
            best[row["corner"]] = row
    return best


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "code", "iip3_dbm", "iip3_high_dbm", "im3_slope", "gain_db", "minutes"])
        for row in rows:
            writer.writerow([row["corner"], row["code"], f"{row['iip3_dbm']:.3f}", f"{row['iip3_high_dbm']:.3f}",
                             f"{row['im3_slope']:.3f}", f"{row['gain_db']:.3f}", f"{row['minutes']:.1f}"])


def run_table(args):
    if not args.runs:
        raise Iip3Error("no runs named")
    rows, failures = collect(Path(args.folder), args.runs)
    write_table(Path(args.output), rows)
    for corner, row in best_codes(rows).items():
        print(f"best code at {corner}: {row['code']} ({row['iip3_dbm']:.2f} dBm)")
    for failure in failures:
        print(f"iip3.py table: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iip3.py", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="run folder with the data files (default: $SIGNOFF_DIR)")
    parser.add_argument("--table", metavar="CSV", dest="output",
                        help="write the table of the runs named in RUNS under --runs-in to CSV instead")
    parser.add_argument("--runs-in", dest="folder", help="folder that holds one folder per run")
    parser.add_argument("runs", nargs="*", help="run names, CORNER_codeN")
    args = parser.parse_args(argv)

    if args.output:
        try:
            if not args.folder:
                raise Iip3Error("--table needs --runs-in")
            return run_table(args)
        except Iip3Error as error:
            print(f"iip3.py table: {error}", file=sys.stderr)
            return 1

    if args.runs:
        parser.error("run names are only taken with --table")
    try:
        values, notes = run(figures.run_folder(args.dir))
    except (Iip3Error, figures.FigureError) as error:
        print(f"iip3.py: {error}", file=sys.stderr)
        return 1
    figures.print_result(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())

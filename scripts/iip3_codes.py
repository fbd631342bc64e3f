#!/usr/bin/env python3
"""IIP3 of the model against trim code at each corner, beside the transistor two-tone, M3-off and gm3 records."""

import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import iip3  # noqa: E402

RUN_FIGURES = ("code", "iip3_dbm", "transistor_iip3_dbm", "gain_error_db")
GM3_NO_NULL = re.compile(r"^gm3 (?P<corner>[a-z0-9_]+): .*the summed gm3 does not cross zero")
GM3_LINE = re.compile(r"^gm3 (?P<corner>[a-z0-9_]+): .*\bnull_code=(?P<code>-?[0-9]+)\b.*"
                      r"\biip3_null_dbm=(?P<iip3>-?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


class CodesError(Exception):
    pass


def read_run(folder, name):
    """Figures of one model bench run, from the command log that signoff keeps."""
    match = iip3.RUN_NAME.match(name)
    if not match:
        raise CodesError(f"run name '{name}' is not CORNER_codeN")
    logs = sorted((folder / name).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise CodesError(f"{folder / name}: {len(logs)} model command logs, expected one")
    try:
        values = iip3.read_figures(logs[0], RUN_FIGURES)
    except iip3.Iip3Error as error:
        raise CodesError(str(error)) from None
    if values["code"] != int(match["code"]):
        raise CodesError(f"{logs[0]}: the circuit ran code {values['code']:g}, the run is named {name}")
    return match["corner"], int(match["code"]), values


def read_csv(path, key, figure, names):
    """One figure of a CSV table by the key that key(row) makes, failing on a missing file or cell."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"{path}: file not found")
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                table[key(row)] = float(row[figure])
            except (KeyError, TypeError, ValueError):
                raise CodesError(f"{path}: row {row} lacks {names}") from None
    if not table:
        raise CodesError(f"{path}: no rows")
    return table


def read_transistor(path):
    """Transistor two-tone IIP3 by (corner, code) from the two-tone table."""
    return read_csv(path, lambda row: (row["corner"], int(row["code"])), "iip3_dbm", "corner, code or iip3_dbm")


def read_gm3(path):
    """Null code and the IIP3 that the pair's gm3 predicts there, by corner, from the gm3 record;
    None where the summed gm3 crosses zero nowhere over the swept bias."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"{path}: file not found")
    nulls = {}
    for line in path.read_text().splitlines():
        if not line.startswith("gm3 "):
            continue
        no_null = GM3_NO_NULL.match(line)
        if no_null:
            nulls[no_null["corner"]] = None
            continue
        match = GM3_LINE.match(line)
        if not match:
            raise CodesError(f"{path}: '{line}' has no null_code and iip3_null_dbm")
        nulls[match["corner"]] = (int(match["code"]), float(match["iip3"]))
    if not nulls:
        raise CodesError(f"{path}: no gm3 lines")
    return nulls


def read_m3_off(path):
    """Transistor two-tone IIP3 with M3 off by corner, from the table of make m3-off."""
    return read_csv(path, lambda row: row["corner"], "iip3_m3_off_dbm", "corner or iip3_m3_off_dbm")


def peaks(rows):
    """Code of the highest model IIP3 at each corner."""
    best = {}
    for corner, code, values in rows:
        if corner not in best or values["iip3_dbm"] > best[corner][1]:
            best[corner] = (code, values["iip3_dbm"])
    return best


def write_table(path, rows, transistor):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "model_iip3_dbm", "fit_run_iip3_dbm", "two_tone_iip3_dbm", "gain_error_db"])
        for corner, code, values in rows:
            two_tone = transistor.get((corner, code))
            writer.writerow([corner, code, f"{values['iip3_dbm']:.3f}", f"{values['transistor_iip3_dbm']:.3f}",
                             "" if two_tone is None else f"{two_tone:.3f}", f"{values['gain_error_db']:.3f}"])


def plot(path, rows, transistor, label, m3_off=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    corners = list(dict.fromkeys(corner for corner, _, _ in rows))
    for corner in corners:
        points = sorted((code, values["iip3_dbm"]) for name, code, values in rows if name == corner)
        line, = axes.plot(*zip(*points), marker="o", label=f"{corner}, model")
        if m3_off and corner in m3_off:
            axes.axhline(m3_off[corner], color=line.get_color(), linestyle="--", linewidth=1,
                         label=f"{corner}, transistors, M3 off")
    measured = sorted((code, value) for (corner, code), value in transistor.items() if corner == "tt")
    if measured:
        axes.plot(*zip(*measured), linestyle="none", marker="x", markersize=9, color="black",
                  label="tt, transistor two-tone")
    axes.axhline(-10, color="black", linestyle="-.", linewidth=1, label="limit, -10 dBm")
    axes.axhline(-5, color="orange", linestyle=":", linewidth=1, label="stretch at tt, -5 dBm")
    axes.set_xlabel("trim code")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_xticks(range(iip3.CODES))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    axes.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders named CORNER_codeN")
    parser.add_argument("--runs-in", type=Path, required=True)
    parser.add_argument("--transistor", type=Path, required=True, help="two-tone table of make twotone")
    parser.add_argument("--gm3", type=Path, required=True, help="record of make gm3")
    parser.add_argument("--m3-off", type=Path, help="table of make m3-off")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)

    try:
        rows = [read_run(args.runs_in, name) for name in args.runs]
        transistor = read_transistor(args.transistor)
        nulls = read_gm3(args.gm3)
        m3_off = read_m3_off(args.m3_off) if args.m3_off else {}
    except CodesError as error:
        print(f"iip3_codes: {error}", file=sys.stderr)
        return 1

    write_table(args.table, rows, transistor)
    for corner, (code, value) in peaks(rows).items():
        line = f"{corner}: model peak {value:.2f} dBm at code {code}"
        if corner in nulls and nulls[corner] is None:
            line += ", no gm3 null over the swept M3 bias"
        elif corner in nulls:
            null, predicted = nulls[corner]
            line += (f", gm3 null at code {null} ({null - code:+d} codes), where the gm3 bench predicts "
                     f"{predicted:.1f} dBm")
        if (corner, code) in transistor:
            line += f", transistor two-tone {transistor[(corner, code)]:.2f} dBm at that code"
        if corner in m3_off:
            line += f", transistor two-tone with M3 off {m3_off[corner]:.2f} dBm"
        print(line)
    if args.plot:
        plot(args.plot, rows, transistor, args.label, m3_off)
    return 0


if __name__ == "__main__":
    sys.exit(main())

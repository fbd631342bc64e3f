import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402

STOP = 1.2e-6


def wake_up(folder, stop=STOP):
    """Columns up to stop and the edges and settling times that the function figures use."""
    folder = pathlib.Path(folder)
    table = figures.read_table(folder / "function.dat", "time")
    columns = {name: table.real(name) for name in figures.FUNCTION_COLUMNS}
    columns["time"] = table.scale
    marks = figures.read_marks(folder / "function.marks", figures.FUNCTION_MARKS)
    result = figures.function_figures(columns, marks)

    if stop <= 0 or table.scale[-1] < stop:
        raise figures.FigureError(f"data ends at {table.scale[-1]:.6g} s, short of the window end {stop:.6g} s")
    if result["t_ready"] > stop:
        raise figures.FigureError(f"READY rises at {result['t_ready']:.6g} s, after the window end")
    kept = table.scale <= stop
    shown = {name: values[kept] for name, values in columns.items()}
    return shown, result, marks


def plot(columns, result, marks, output, label):
    # imported here, so the readers can be tested where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = columns["time"] * 1e9
    fig, (pins, drops) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 2]})
    pins.plot(time, columns["en"], label="EN")
    pins.plot(time, columns["ready"], label="READY")
    pins.set_ylabel("V")
    pins.legend(fontsize=8, loc="center right")

    for drop, ref, load, color in (("dropp", "refp", "R1", "C0"), ("dropn", "refn", "R2", "C1")):
        drops.plot(time, columns[drop], color=color, label=f"drop across {load} ({drop})")
        drops.plot(time, columns[ref], color=color, linestyle="--", linewidth=0.8, label=f"settled ({ref})")
        drops.axvline(result["settled"][load] * 1e9, color=color, linestyle=":", linewidth=0.8,
                      label=f"{load} within 2%")
    drops.set_ylabel("V")
    drops.set_xlabel("time (ns)")
    drops.legend(fontsize=8, loc="lower right")

    for axis in (pins, drops):
        for edge in ("t_en", "t_ready"):
            axis.axvline(result[edge] * 1e9, color="0.5", linewidth=0.8)
        if marks["tone_start"] < time[-1] * 1e-9:
            axis.axvspan(marks["tone_start"] * 1e9, time[-1], color="0.92")
        axis.grid(True, linewidth=0.3)
    drops.text(marks["tone_start"] * 1e9, drops.get_ylim()[1], " 1 GHz tone", fontsize=7, va="top", ha="right")
    pins.set_title(label, fontsize=9)
    fig.tight_layout()
    fig.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="EN, READY and the load drops of a function run")
    parser.add_argument("run", help="function run folder (function.dat and function.marks)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="names the run in the figure")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the plot in s (default 1.2e-6)")
    args = parser.parse_args(argv)

    try:
        columns, result, marks = wake_up(args.run, args.stop)
    except figures.FigureError as error:
        print(f"plot_wake_up.py: {error}", file=sys.stderr)
        return 1

    print(f"EN rises at {result['t_en'] * 1e9:.1f} ns, READY at {result['t_ready'] * 1e9:.1f} ns")
    for load, time in result["settled"].items():
        print(f"drop across {load} within 2% from {time * 1e9:.1f} ns")
    plot(columns, result, marks, args.output, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290
SOURCE_OHMS = 50
LIMIT_DB = 5.5


def noise_figure(path, band=figures.BAND):
    """Frequency and noise figure (dB) from the input-referred density of a noise_band run."""
    table = figures.read_table(path, "frequency", min_rows=3)
    density = table.real("inoise_spectrum")
    if np.any(density <= 0):
        raise figures.FigureError(f"{path}: inoise_spectrum is not positive")
    figures.band_mask(table.scale, *band)

    # the deck's source resistor is noiseless, so its 290 K noise is added here
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    return table.scale, 10 * np.log10(1 + density ** 2 / source)


def worst_point(freq, nf, band=figures.BAND):
    inside = figures.band_mask(freq, *band)
    index = np.argmax(np.where(inside, nf, -np.inf))
    return float(nf[index]), float(freq[index])


def read_corners(run, corners):
    """Curve of each corner and a line on its worst point, read before anything is drawn."""
    curves, lines = {}, []
    for corner in corners:
        freq, nf = noise_figure(pathlib.Path(run) / corner / "noise_band.dat")
        value, at = worst_point(freq, nf)
        curves[corner] = (freq, nf)
        lines.append(f"{corner}: worst noise figure {value:.3f} dB at {at / 1e9:.3f} GHz")
    return curves, lines


def plot(curves, output, label, limit):
    # imported here, so the readers can be tested where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, (freq, nf) in curves.items():
        axis.plot(freq / 1e9, nf, marker=".", label=corner)
    axis.axhline(limit, color="black", linewidth=0.8, linestyle="--", label=f"limit {limit:g} dB, judged at 1 GHz")
    axis.axvline(1.0, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(bottom=0)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(label, fontsize=9)
    fig.tight_layout()
    fig.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise figure over the band at each corner")
    parser.add_argument("run", help="folder holding one noise_band run folder per corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="names the run in the figure")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--limit", type=float, default=LIMIT_DB, help="limit line in dB (default 5.5)")
    args = parser.parse_args(argv)

    try:
        curves, lines = read_corners(args.run, args.corners)
    except figures.FigureError as error:
        print(f"plot_noise.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    plot(curves, args.output, args.label, args.limit)
    return 0


if __name__ == "__main__":
    sys.exit(main())

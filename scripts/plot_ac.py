import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain and S11 of the ac bench at each corner")
    parser.add_argument("run", help="folder holding one ac run folder per corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="names the run in the figure")
    args = parser.parse_args(argv)

    fig, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        table = figures.read_table(pathlib.Path(args.run) / corner / "ac.dat", "frequency")
        outp, outn, rfin = table.complex("outp"), table.complex("outn"), table.complex("rfin")
        freq = table.scale / 1e9
        gain = 20 * np.log10(abs((outp - outn) / rfin))
        s11 = 20 * np.log10(abs(2 * table.complex("port") / table.complex("src") - 1))
        gain_axis.plot(freq, gain, label=corner)
        s11_axis.plot(freq, s11, label=corner)

    for axis, title, limit in ((gain_axis, "differential gain (dB)", 10), (s11_axis, "S11 (dB)", -7)):
        axis.axhline(limit, color="black", linewidth=0.8, linestyle="--")
        axis.axvspan(0.4, 2.4, color="0.92")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, linewidth=0.3)
    gain_axis.legend(fontsize=7)
    fig.suptitle(args.label, fontsize=8)
    fig.tight_layout()
    fig.savefig(args.output)


if __name__ == "__main__":
    main()

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import assert_fails, load_script, run_main

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "plot_noise"

plot_noise = load_script("plot_noise")
figures = plot_noise.figures

GHZ = 1e9
FREQ = np.linspace(0.4, 2.4, 21) * GHZ
SOURCE = 4 * 1.380649e-23 * 290 * 50


def density_for(nf_db):
    """Input-referred density (V/rtHz) that gives nf_db with a 290 K, 50 ohm source."""
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * SOURCE)


def write_band(path, freq, density):
    lines = [" frequency         inoise_spectrum   onoise_spectrum  "]
    lines += [f" {f: .10e} {d: .10e} {4 * d: .10e} " for f, d in zip(freq, density)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_matched_pad_density_reads_3_01_db(tmp_path):
    # a matched 3 dB pad adds the source's own noise again: density^2 = 4 k T0 R
    path = tmp_path / "noise_band.dat"
    write_band(path, FREQ, np.full(FREQ.size, math.sqrt(SOURCE)))
    freq, nf = plot_noise.noise_figure(path)
    assert freq == pytest.approx(FREQ)
    assert nf == pytest.approx(np.full(FREQ.size, 10 * math.log10(2)), abs=1e-9)


def test_density_is_squared_not_taken_as_power(tmp_path):
    # 1.1003 nV/rtHz is 4.00 dB, and twice that density would read 8.5 dB
    path = tmp_path / "noise_band.dat"
    write_band(path, FREQ, np.full(FREQ.size, 1.1003104126e-9))
    _, nf = plot_noise.noise_figure(path)
    assert nf == pytest.approx(np.full(FREQ.size, 4.0), abs=1e-6)


@pytest.mark.parametrize("worst, at", [(0, 0.4 * GHZ), (-1, 2.4 * GHZ)])
def test_worst_point_at_either_edge(tmp_path, worst, at):
    nf_db = np.full(FREQ.size, 3.0)
    nf_db[worst] = 5.0
    path = tmp_path / "noise_band.dat"
    write_band(path, FREQ, density_for(nf_db))
    value, freq = plot_noise.worst_point(*plot_noise.noise_figure(path))
    assert value == pytest.approx(5.0, abs=1e-9)
    assert freq == at


def test_points_outside_band_are_not_worst():
    freq = np.concatenate(([0.3 * GHZ], FREQ, [2.5 * GHZ]))
    nf_db = np.full(freq.size, 4.0)
    nf_db[[0, -1]] = 9.0
    nf_db[7] = 4.5
    assert plot_noise.worst_point(freq, nf_db) == (4.5, freq[7])


def test_typed_case():
    curves, lines = plot_noise.read_corners(CASE, ["tt", "ff_hot"])
    assert list(curves) == ["tt", "ff_hot"]
    assert lines == ["tt: worst noise figure 4.000 dB at 0.400 GHz",
                     "ff_hot: worst noise figure 5.000 dB at 2.400 GHz"]
    assert curves["tt"][1][10] == pytest.approx(3.9, abs=1e-6)


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def edit_case(run, corner, old, new):
    path = run / corner / "noise_band.dat"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("inoise_spectrum", "inoise_spectrun", "no column 'inoise_spectrum'"),
    ("frequency", "time", "first column"),
    (" 1.1003104126e-09", " 1.1OO3104126e-09", "line 2 has a non-numeric"),
    (" 1.1003104126e-09", " nan", "NaN"),
    (" 1.1003104126e-09", "-1.1003104126e-09", "not positive"),
    (" 1.1003104126e-09  ", " ", "line 2 has 2 fields"),
    (" 2.4000000000e+09", " 2.2000000000e+09", "decreases"),
])
def test_garbled_file_fails(tmp_path, capsys, old, new, message):
    run = copy_case(tmp_path)
    edit_case(run, "tt", old, new)
    assert_fails(run_main(plot_noise.main, [str(run), str(tmp_path / "nf.png"), "--label", "case",
                                            "--corners", "tt", "ff_hot"], capsys), message)
    assert not (tmp_path / "nf.png").exists()


def test_band_not_covered_fails(tmp_path):
    path = tmp_path / "noise_band.dat"
    write_band(path, FREQ[:-1], density_for(np.full(FREQ.size - 1, 4.0)))
    with pytest.raises(figures.FigureError, match="short of the band"):
        plot_noise.noise_figure(path)


def test_missing_corner_fails(tmp_path, capsys):
    assert_fails(run_main(plot_noise.main, [str(CASE), str(tmp_path / "nf.png"), "--label", "case",
                                            "--corners", "tt", "ss_cold"], capsys),
                 "ss_cold/noise_band.dat: file not found")
    assert not (tmp_path / "nf.png").exists()


def test_empty_file_fails(tmp_path):
    path = tmp_path / "noise_band.dat"
    path.write_text("")
    with pytest.raises(figures.FigureError, match="empty file"):
        plot_noise.noise_figure(path)

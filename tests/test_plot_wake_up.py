import shutil
from pathlib import Path

import pytest
from conftest import assert_fails, load_script, run_main

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "figures" / "function"

plot_wake_up = load_script("plot_wake_up")
figures = plot_wake_up.figures

NS = 1e-9


def test_edges_and_settling_of_typed_case():
    # the case's READY glitch at 47 ns comes before EN and is not the wake-up edge
    columns, result, marks = plot_wake_up.wake_up(CASE, stop=1000 * NS)
    assert result["t_en"] == pytest.approx(250.5 * NS, abs=1e-3 * NS)
    assert result["t_ready"] == pytest.approx(701 * NS, abs=1e-3 * NS)
    assert result["settled"]["R1"] == pytest.approx(495.2 * NS, abs=1e-3 * NS)
    assert result["settled"]["R2"] == pytest.approx(592 * NS, abs=1e-3 * NS)
    assert columns["time"][-1] <= 1000 * NS
    assert columns["time"][-1] > 990 * NS
    assert all(len(values) == len(columns["time"]) for values in columns.values())
    assert marks["tone_start"] == pytest.approx(1000 * NS)


def test_window_past_the_data_fails():
    with pytest.raises(figures.FigureError, match="short of the window end"):
        plot_wake_up.wake_up(CASE)


def test_ready_after_the_window_fails():
    with pytest.raises(figures.FigureError, match="after the window end"):
        plot_wake_up.wake_up(CASE, stop=600 * NS)


def test_missing_data_fails(tmp_path, capsys):
    shutil.copy(CASE / "function.marks", tmp_path)
    assert_fails(run_main(plot_wake_up.main, [str(tmp_path), str(tmp_path / "wake.png"), "--label", "case",
                                              "--stop", "1e-6"], capsys), "function.dat: file not found")
    assert not (tmp_path / "wake.png").exists()


def test_missing_marks_fails(tmp_path, capsys):
    shutil.copy(CASE / "function.dat", tmp_path)
    assert_fails(run_main(plot_wake_up.main, [str(tmp_path), str(tmp_path / "wake.png"), "--label", "case",
                                              "--stop", "1e-6"], capsys), "function.marks: file not found")
    assert not (tmp_path / "wake.png").exists()


@pytest.mark.parametrize("old, new, message", [
    (" refn ", " refm ", "no column 'refn'"),
    ("e-08", "e-O8", "non-numeric"),
])
def test_garbled_data_fails(tmp_path, capsys, old, new, message):
    shutil.copy(CASE / "function.marks", tmp_path)
    text = (CASE / "function.dat").read_text()
    assert old in text
    (tmp_path / "function.dat").write_text(text.replace(old, new, 1))
    assert_fails(run_main(plot_wake_up.main, [str(tmp_path), str(tmp_path / "wake.png"), "--label", "case",
                                              "--stop", "1e-6"], capsys), message)
    assert not (tmp_path / "wake.png").exists()

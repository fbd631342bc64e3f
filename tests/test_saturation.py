import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import assert_fails, load_script, parse_figures, run_main

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "saturation.py"
CASE = ROOT / "tests" / "cases" / "saturation" / "core"

saturation = load_script("saturation")

# margins of the stored case, vds - vdsat of the least finger
KNOWN = {"m1": 0.26, "m1c": 0.80, "m2": 0.35, "m3": 0.41, "mc": 0.83,
         "mfp": 0.90, "mfn": 0.93, "mtp": 0.13, "mtn": 0.12}


def run(folder, capsys, *extra):
    return run_main(saturation.main, ["--dir", str(folder), *extra], capsys)


def fails(folder, capsys, message):
    assert_fails(run(folder, capsys), message)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def set_point(folder, finger, vds=None, vdsat=None):
    """New vds or vdsat of one finger of the core in the case's dump."""
    dump = folder / "mos_op.txt"
    lines = dump.read_text().splitlines()
    start = lines.index(f"m.xbench.xdut.xcore.{finger}.msky130_fd_pr__nfet_01v8:")
    for index in (start + 2, start + 3):
        name = lines[index].split()[0]
        value = {"vds": vds, "vdsat": vdsat}[name]
        if value is not None:
            lines[index] = f"{name:>11}{value:>22g}"
    dump.write_text("\n".join(lines) + "\n")


def drop_block(folder, finger):
    dump = folder / "mos_op.txt"
    lines = dump.read_text().splitlines()
    start = lines.index(f"m.xbench.xdut.xcore.{finger}.msky130_fd_pr__nfet_01v8:")
    dump.write_text("\n".join(lines[:start] + lines[start + 4:]) + "\n")


# known answers

def test_stored_case_from_command_line():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASE))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT, check=False)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["sat_margin_v"] == pytest.approx(0.12, abs=1e-9)
    for device, margin in KNOWN.items():
        assert figures[f"sat_margin_{device}_v"] == pytest.approx(margin, abs=1e-9)
    assert "least margin in mtn, finger x10" in result.stdout
    assert "10 instances of 9 devices read, 2 dummies and 2 switches and clamps left out" in result.stdout


def test_every_line_is_a_figure_or_a_note(case, capsys):
    code, out, err = run(case, capsys)
    assert code == 0, err
    for line in out.splitlines():
        assert re.fullmatch(r"\w+ = \S+", line) or "=" not in line


def test_reversed_finger_reads_its_true_drain(case, capsys):
    # x2 is drawn with rf_in first; its dump vds of -0.38 V is 0.38 V from d1 to rf_in
    set_point(case, "x2", vds=0.38)
    code, out, err = run(case, capsys)
    figures = parse_figures(out)
    assert figures["sat_margin_m1_v"] == pytest.approx(-0.50, abs=1e-9)
    assert figures["sat_margin_v"] == pytest.approx(-0.50, abs=1e-9)
    assert "least margin in m1, finger x2" in out


def test_margin_is_vds_less_vdsat(case, capsys):
    set_point(case, "x10", vds=0.50, vdsat=0.45)
    figures = parse_figures(run(case, capsys)[1])
    assert figures["sat_margin_mtn_v"] == pytest.approx(0.05, abs=1e-9)
    assert figures["sat_margin_v"] == pytest.approx(0.05, abs=1e-9)


# worst pick, both orders

@pytest.mark.parametrize("tails, device, margin", [
    (((0.43, 0.30), (0.44, 0.32)), "mtn", 0.12),
    (((0.41, 0.30), (0.44, 0.32)), "mtp", 0.11),
])
def test_worst_device_in_both_orders(case, capsys, tails, device, margin):
    for finger, (vds, vdsat) in zip(("x9", "x10"), tails):
        set_point(case, finger, vds, vdsat)
    code, out, err = run(case, capsys)
    assert parse_figures(out)["sat_margin_v"] == pytest.approx(margin, abs=1e-9)
    assert f"least margin in {device}," in out


@pytest.mark.parametrize("first, second, finger, margin", [
    (0.40, -0.38, "x2", 0.26),
    (0.36, -0.39, "x1", 0.24),
])
def test_worst_finger_in_both_orders(case, capsys, first, second, finger, margin):
    set_point(case, "x1", vds=first)
    set_point(case, "x2", vds=second)
    set_point(case, "x9", vdsat=0.0)
    set_point(case, "x10", vdsat=0.0)
    code, out, err = run(case, capsys)
    figures = parse_figures(out)
    assert figures["sat_margin_m1_v"] == pytest.approx(margin, abs=1e-9)
    assert figures["sat_margin_v"] == pytest.approx(margin, abs=1e-9)
    assert f"least margin in m1, finger {finger}:" in out


# devices left out

@pytest.mark.parametrize("finger", ["x11", "x12", "x14"])
def test_dummies_and_clamps_left_out(case, capsys, finger):
    # their dump margins are far below every signal-path device, and missing blocks are not asked for
    figures = parse_figures(run(case, capsys)[1])
    assert figures["sat_margin_v"] == pytest.approx(0.12, abs=1e-9)
    drop_block(case, finger)
    figures = parse_figures(run(case, capsys)[1])
    assert figures["sat_margin_v"] == pytest.approx(0.12, abs=1e-9)


def test_other_cells_and_copies_left_out(case, capsys):
    # the bias cell's x1 and x10 of another core copy read far below the core's tails
    code, out, err = run(case, capsys)
    assert code == 0, err
    assert parse_figures(out)["sat_margin_v"] == pytest.approx(0.12, abs=1e-9)


def test_net_pieces_of_wire_resistance(case, capsys):
    cells = case / "cells.spice"
    replace(cells, "X4 cx g2 vss vss", "X4 cx__a_3142_10412t100 g2__label4xt58 vss__label1xt263 vss__label1xt262")
    replace(cells, "X10 outn vbf vss vss", "X10 outn__label7xt3 vbf__a_20_30t1 vss__label1xt5 vss__label1xt6")
    code, out, err = run(case, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["sat_margin_m2_v"] == pytest.approx(0.35, abs=1e-9)
    assert figures["sat_margin_v"] == pytest.approx(0.12, abs=1e-9)


# refusals

def test_missing_device_fails(case, capsys):
    replace(case / "cells.spice", "X5 vss g3 cx vss", "X5 vss g2 cx vss")
    fails(case, capsys, "no finger of m3")


def test_missing_finger_in_dump_fails(case, capsys):
    drop_block(case, "x4")
    fails(case, capsys, "0 operating points of xbench.xdut.xcore.x4 (m2)")


def test_wrong_instance_fails(case, capsys):
    assert_fails(run(case, capsys, "--instance", "xbench.xcore"), "0 operating points of xbench.xcore.x1")


def test_unknown_device_fails(case, capsys):
    replace(case / "cells.spice", "X15 vdd dp vss", "X16 dp vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\nX15 vdd dp vss")
    fails(case, capsys, "x16 (dp vbf vss) is neither on the signal path")


def test_pmos_on_signal_path_fails(case, capsys):
    replace(case / "cells.spice", "X7 fdp dp outp outp sky130_fd_pr__nfet_01v8",
            "X7 fdp dp outp outp sky130_fd_pr__pfet_01v8")
    fails(case, capsys, "x7 of mfp is a pmos")


@pytest.mark.parametrize("old, new, message", [
    ("        vds                  0.45\n", "        vds                 0.45V\n", "'0.45V' is not a finite number"),
    ("        vds                  0.45\n", "        vds                   nan\n", "'nan' is not a finite number"),
    ("        vds                  0.45\n", "        vds\n", "is not a device, model or parameter line"),
    ("      vdsat                  0.09\n", "", "lacks vdsat"),
    ("      vdsat                  0.09\n", "      vdsat                  0.09\nNo matching instances or models\n",
     "is not a device, model or parameter line"),
])
def test_garbled_dump_fails(case, capsys, old, new, message):
    replace(case / "mos_op.txt", old, new)
    fails(case, capsys, message)


def test_repeated_device_fails(case, capsys):
    dump = case / "mos_op.txt"
    lines = dump.read_text().splitlines()
    start = lines.index("m.xbench.xdut.xcore.x4.msky130_fd_pr__nfet_01v8:")
    dump.write_text("\n".join(lines + lines[start:start + 4]) + "\n")
    fails(case, capsys, "m.xbench.xdut.xcore.x4.msky130_fd_pr__nfet_01v8 is given twice")


def test_text_before_first_device_fails(case, capsys):
    dump = case / "mos_op.txt"
    dump.write_text(" BSIM4v5: Berkeley Short Channel IGFET Model-4\n" + dump.read_text())
    fails(case, capsys, "line 1 is not a device, model or parameter line")


@pytest.mark.parametrize("name, message", [
    ("mos_op.txt", "mos_op.txt: file not found"),
    ("run.sp", "run.sp: file not found"),
    ("cells.spice", "included netlist"),
])
def test_missing_file_fails(case, capsys, name, message):
    (case / name).unlink()
    fails(case, capsys, message)


def test_empty_dump_fails(case, capsys):
    (case / "mos_op.txt").write_text("\n")
    fails(case, capsys, "no device")


@pytest.mark.parametrize("old, new, message", [
    (".subckt kisbal_core ", ".subckt kisbal_core_old ", "defines 0 cells named kisbal_core"),
    (".subckt kisbal_bias ", ".subckt kisbal_core ", "defines 2 cells named kisbal_core"),
    ("X15 vdd dp vss sky130_fd_pr__res_high_po_2p85", "X15 iref vbf vss kisbal_bias", "instantiates kisbal_bias"),
    ("X3 dp vcas d1 vss sky130_fd_pr__nfet_01v8", "X3 dp vcas d1 sky130_fd_pr__nfet_01v8", "X3 has 3 nodes"),
])
def test_unread_netlist_fails(case, capsys, old, new, message):
    replace(case / "cells.spice", old, new)
    fails(case, capsys, message)


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails(run_main(saturation.main, [], capsys), "no run folder")

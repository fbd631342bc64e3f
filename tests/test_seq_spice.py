import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "seq_spice.py"
CASES = ROOT / "tests" / "cases" / "seq_spice"
TYPED_CELLS = CASES / "cells.spice"


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, the kit cell netlist cannot be found"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert path.is_file(), f"kit cell netlist not found at {path}"
    return path


def run(netlist, output, cells=TYPED_CELLS):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "--cells", str(cells), "-o", str(output)],
        capture_output=True,
        text=True,
    )


def convert(tmp_path, case, cells=TYPED_CELLS):
    output = tmp_path / "out.spice"
    result = run(CASES / case, output, cells)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    header = next(line.split() for line in lines if line.lower().startswith(".subckt"))
    instances = {line.split()[0]: line.split()[1:] for line in lines if line[:1] in "xX"}
    return header, instances, lines


def rejected(tmp_path, case_path, cells=TYPED_CELLS):
    output = tmp_path / "out.spice"
    result = run(case_path, output, cells)
    assert result.returncode != 0
    assert not output.exists()
    assert "error" in result.stderr
    return result.stderr


# pin order

@pytest.mark.parametrize("cells", ["typed", "kit"])
def test_flop_and_gate_follow_kit_order(tmp_path, cells):
    header, instances, _ = convert(tmp_path, "flop_gate.v", TYPED_CELLS if cells == "typed" else kit_cells())
    assert header == [".subckt", "probe", "clk", "rst_n", "d", "q", "y", "vdd", "vss"]
    assert instances["x_1_"] == ["clk", "d", "rst_n", "vss", "vss", "vdd", "vdd", "q", "sky130_fd_sc_hd__dfrtp_1"]
    assert instances["x_2_"] == ["d", "q", "vss", "vss", "vdd", "vdd", "y", "sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("cells", ["typed", "kit"])
def test_tie_cell_order(tmp_path, cells):
    _, instances, _ = convert(tmp_path, "tie.v", TYPED_CELLS if cells == "typed" else kit_cells())
    assert instances["x_0_"] == ["vss", "vss", "vdd", "vdd", "high", "low", "sky130_fd_sc_hd__conb_1"]


def test_order_is_read_from_cell_file(tmp_path):
    _, instances, _ = convert(tmp_path, "order_probe.v")
    assert instances["xu0"] == ["y", "vdd", "b", "vss", "a", "vss", "vdd", "order_probe"]


def test_continuation_line_in_cell_file(tmp_path):
    netlist = tmp_path / "a21oi.v"
    netlist.write_text(
        "module probe(a, b, c, y);\n  input a;\n  input b;\n  input c;\n  output y;\n"
        "  sky130_fd_sc_hd__a21oi_1 _1_ (.Y(y), .B1(c), .A2(b), .A1(a));\nendmodule\n"
    )
    output = tmp_path / "out.spice"
    result = run(netlist, output)
    assert result.returncode == 0, result.stderr
    line = next(line for line in output.read_text().splitlines() if line.startswith("x"))
    assert line.split()[1:] == ["a", "b", "c", "vss", "vss", "vdd", "vdd", "y", "sky130_fd_sc_hd__a21oi_1"]


# nets

def test_assign_alias_is_merged_under_port_name(tmp_path):
    header, instances, lines = convert(tmp_path, "alias.v")
    assert header == [".subckt", "alias_probe", "en", "pd", "pd_b", "vdd", "vss"]
    assert instances["x_1_"][-2] == "pd_b"
    assert instances["x_2_"][0] == "pd_b"
    assert not any(re.search(r"\bawake", line) for line in lines)


def test_supplies_are_tied(tmp_path):
    _, instances, lines = convert(tmp_path, "flop_gate.v")
    flop = dict(zip("CLK D RESET_B VGND VNB VPB VPWR Q".split(), instances["x_1_"]))
    gate = dict(zip("A B VGND VNB VPB VPWR Y".split(), instances["x_2_"]))
    for pins in (flop, gate):
        assert (pins["VPWR"], pins["VPB"], pins["VGND"], pins["VNB"]) == ("vdd", "vdd", "vss", "vss")
    assert lines[-1].lower().startswith(".ends")


def test_bus_bits_and_escaped_names_are_legal_and_unique(tmp_path):
    header, instances, _ = convert(tmp_path, "names.v")
    assert header[2:] == ["a", "y", "vdd", "vss"]
    legal = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
    assert all(legal.fullmatch(name) for name in instances)
    assert len({name.lower() for name in instances}) == len(instances) == 8

    # names.v is one inverter chain from a to y through eight distinct nets
    stages = list(instances.values())
    assert stages[0][0] == "a" and stages[-1][-2] == "y"
    for previous, following in zip(stages, stages[1:]):
        assert following[0] == previous[-2]
    internal = [nets[-2] for nets in stages[:-1]]
    assert len({net.lower() for net in internal}) == 7
    for net in internal:
        assert legal.fullmatch(net)
        assert net.lower() not in ("a", "y", "vdd", "vss", "0", "gnd")


# failures

def test_garbled_netlist_fails(tmp_path):
    message = rejected(tmp_path, CASES / "garbled.v")
    assert "garbled.v:6" in message


def test_unparsable_characters_fail(tmp_path):
    netlist = tmp_path / "junk.v"
    netlist.write_text("module probe(a);\n  input a;\n  @@@ junk\nendmodule\n")
    message = rejected(tmp_path, netlist)
    assert "junk.v:3" in message and "cannot parse" in message


def test_truncated_netlist_fails(tmp_path):
    netlist = tmp_path / "truncated.v"
    netlist.write_text((CASES / "flop_gate.v").read_text().replace("endmodule", ""))
    assert "end of file" in rejected(tmp_path, netlist)


def test_missing_netlist_fails(tmp_path):
    message = rejected(tmp_path, tmp_path / "absent.v")
    assert "cannot read netlist" in message and "absent.v" in message


def test_missing_cell_file_fails(tmp_path):
    message = rejected(tmp_path, CASES / "flop_gate.v", tmp_path / "nokit.spice")
    assert "cannot read cell file" in message


def test_unknown_cell_fails(tmp_path):
    message = rejected(tmp_path, CASES / "unknown_cell.v")
    assert "sky130_fd_sc_hd__inv_4" in message and "not in the cell file" in message


def test_unknown_pin_fails(tmp_path):
    assert "has no pin Z" in rejected(tmp_path, CASES / "unknown_pin.v")


def test_missing_pin_fails(tmp_path):
    assert "pin B of instance '_1_'" in rejected(tmp_path, CASES / "missing_pin.v")


def test_constant_on_pin_fails(tmp_path):
    message = rejected(tmp_path, CASES / "constant_pin.v")
    assert "1'h1" in message and "conb" in message


def test_constant_in_assign_fails(tmp_path):
    message = rejected(tmp_path, CASES / "constant_assign.v")
    assert "1'b0" in message and "conb" in message


def test_more_than_one_module_fails(tmp_path):
    message = rejected(tmp_path, CASES / "two_modules.v")
    assert "found 2" in message and "inner" in message


def test_open_pin_fails(tmp_path):
    netlist = tmp_path / "open.v"
    netlist.write_text("module probe(a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y());\nendmodule\n")
    assert "unconnected" in rejected(tmp_path, netlist)


def test_joined_ports_fail(tmp_path):
    netlist = tmp_path / "joined.v"
    netlist.write_text(
        "module probe(a, y, z);\n  input a;\n  output y;\n  output z;\n"
        "  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));\n  assign z = y;\nendmodule\n"
    )
    assert "joined by an assign" in rejected(tmp_path, netlist)

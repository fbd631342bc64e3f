from pathlib import Path

import pytest
from conftest import load_script, run_main

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers" / "magic.spice"

merge = load_script("merge_fingers")


def instances(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {fields[0]: fields[1:] for fields in lines}


def parameters(fields):
    return dict(text.split("=") for text in fields if "=" in text)


def merged():
    text, fingers, count = merge.merge_fingers(CASE.read_text())
    return instances(text), fingers, count


def test_counts():
    devices, fingers, count = merged()
    assert (fingers, count) == (9, 5)
    assert set(devices) == {"X0", "X3", "X5", "X6", "X7", "X9", "X10", "X11"}


def test_both_orientations_merge_with_source_on_body():
    devices, _, _ = merged()
    assert devices["X0"][:5] == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert parameters(devices["X0"]) == {"ad": "0.29", "as": "0.29", "pd": "2.29", "ps": "2.29",
                                         "w": "2", "l": "0.15", "m": "3", "mult": "3"}
    assert devices["X7"][:4] == ["a", "g", "vdd", "vdd"]
    assert parameters(devices["X7"])["m"] == "2"


def test_junction_areas_follow_the_swap():
    devices, _, _ = merged()
    assert devices["X3"][:4] == ["a", "g", "vss", "vss"]
    assert parameters(devices["X3"]) == {"ad": "0.29", "as": "0.58", "pd": "2.29", "ps": "4.58",
                                         "w": "2", "l": "0.15", "m": "2", "mult": "2"}


def test_other_sizes_stay_apart_and_single_fingers_get_no_copies():
    devices, _, _ = merged()
    assert parameters(devices["X5"])["l"] == "0.15" and parameters(devices["X6"])["l"] == "0.65"
    assert "m" not in parameters(devices["X5"]) and "mult" not in parameters(devices["X6"])


def test_gate_width_is_kept():
    def width(devices):
        return sum(float(parameters(fields)["w"]) * int(parameters(fields).get("m", 1))
                   for fields in devices.values() if "fet" in fields[4])
    assert width(merged()[0]) == pytest.approx(width(instances(CASE.read_text())))


def test_other_lines_unchanged():
    text, _, _ = merge.merge_fingers(CASE.read_text())
    source = CASE.read_text().splitlines()
    for line in source:
        if not line.startswith("X") or "fet" not in line:
            assert line in text.splitlines()


@pytest.mark.parametrize("old, new, message", [
    (".subckt pair", ".subckt pair x\n.ends\n.subckt other", "2 subcircuits"),
    (".ends pair", "", "no .ends"),
    ("Cw1 a vss 2.25e-14", "Cw1 a vss\n+ 2.25e-14", "continuation"),
    ("w=4 l=0.18", "w=4 l=0.18 m=2", "is not four nets"),
    ("ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15", "ad=0.58 pd=4.29 as=0.58 ps=4.29 nf=2 l=0.15", "'nf=2'"),
    ("X5 b g vss vss", "X5 b g vss", "is not four nets"),
])
def test_garbled_netlist_fails(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(merge.NetlistError, match=message):
        merge.merge_fingers(text.replace(old, new, 1))


def test_command_line(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    code, stdout, err = run_main(merge.main, [str(CASE), "-o", str(out)], capsys)
    assert code == 0 and err == ""
    assert "9 MOS fingers written as 5 instances" in stdout
    assert "m=3 mult=3" in out.read_text()


def test_command_line_missing_file_fails(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    code, _, err = run_main(merge.main, [str(tmp_path / "none.spice"), "-o", str(out)], capsys)
    assert code != 0 and "file not found" in err
    assert not out.exists()


def test_command_line_netlist_without_mos_fails(tmp_path, capsys):
    netlist = tmp_path / "passive.spice"
    netlist.write_text(".subckt passive a b\nR1 a b 50\n.ends passive\n")
    out = tmp_path / "merged.spice"
    code, _, err = run_main(merge.main, [str(netlist), "-o", str(out)], capsys)
    assert code != 0 and "no MOS finger" in err
    assert not out.exists()

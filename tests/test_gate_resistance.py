from pathlib import Path

import pytest
from conftest import load_script, run_main

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "tests" / "cases" / "gate_resistance" / "core.spice"

gate = load_script("gate_resistance")


def devices_of(text, subckt):
    inside, lines = False, []
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {subckt} "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.strip():
            lines.append(line.split())
    return lines


def test_gate_moves_behind_resistor():
    text = gate.add_gate_resistors(CORE.read_text(), "core", {"xm2": 2.0})
    lines = devices_of(text, "core")
    device = next(fields for fields in lines if fields[0] == "xm2")
    resistor = next(fields for fields in lines if fields[0] == "rgate_xm2")
    assert device[1:4] == ["cx", "g2__rg_xm2", "vss"]
    assert resistor[1:] == ["g2", "g2__rg_xm2", "2"]


def test_other_subcircuit_untouched():
    text = gate.add_gate_resistors(CORE.read_text(), "core", {"xm2": 2.0})
    other = devices_of(text, "other")
    assert other == [["xm2", "a", "b", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=4", "l=0.15"]]


def test_each_device_gets_its_own_value():
    text = gate.add_gate_resistors(CORE.read_text(), "core", {"xm1": 7.5, "xm2": 2.0})
    values = {fields[0]: fields[3] for fields in devices_of(text, "core") if fields[0].startswith("rgate_")}
    assert values == {"rgate_xm1": "7.5", "rgate_xm2": "2"}


@pytest.mark.parametrize("devices, message", [
    ({"xm9": 1.0}, "no device xm9"),
    ({"cw": 1.0}, "has no drain"),
])
def test_bad_device_fails(devices, message):
    with pytest.raises(gate.NetlistError, match=message):
        gate.add_gate_resistors(CORE.read_text(), "core", devices)


def test_missing_subcircuit_fails():
    with pytest.raises(gate.NetlistError, match="no subcircuit 'nokit_core'"):
        gate.add_gate_resistors(CORE.read_text(), "nokit_core", {"xm2": 1.0})


def test_unterminated_subcircuit_fails():
    text = CORE.read_text().replace(".ends core", "")
    with pytest.raises(gate.NetlistError, match="no .ends"):
        gate.add_gate_resistors(text, "core", {"xm2": 1.0})


@pytest.mark.parametrize("text", ["xm2", "xm2=", "xm2=-1", "xm2=0", "=2", "xm2=abc"])
def test_garbled_value_fails(text):
    with pytest.raises(gate.NetlistError):
        gate.parse_device(text)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "out.spice"
    code, _, err = run_main(gate.main, [str(CORE), "--subckt", "core", "--device", "xm2=2", "-o", str(out)], capsys)
    assert code == 0 and err == ""
    assert "rgate_xm2 g2 g2__rg_xm2 2" in out.read_text()


def test_command_line_missing_file_fails(tmp_path, capsys):
    code, _, err = run_main(gate.main, [str(tmp_path / "none.spice"), "--subckt", "core",
                                        "--device", "xm2=2", "-o", str(tmp_path / "out.spice")], capsys)
    assert code != 0 and "file not found" in err
    assert not (tmp_path / "out.spice").exists()

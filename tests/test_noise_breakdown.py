from pathlib import Path

import pytest
from conftest import load_script, parse_figures, run_main

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "noise_breakdown" / "two_devices.txt"
GROUPS = ["--group", "M2=xm2$", "--group", "R1=xr1[a-z]$"]

breakdown = load_script("noise_breakdown")


def test_shares_add_powers_not_densities(tmp_path, capsys):
    # 4 nV and two 2 nV sources make 16 + 4 + 4 = 24 (nV)^2, so the total is 4.899 nV, not 8
    path = tmp_path / "total.txt"
    path.write_text(CASE.read_text().replace("onoise_spectrum = 5.000000e-09", "onoise_spectrum = 4.898979e-09"))
    code, out, err = run_main(breakdown.main, [str(path)] + GROUPS, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["M2"] == pytest.approx(66.7, abs=0.05)
    assert figures["R1"] == pytest.approx(33.3, abs=0.05)


def test_sum_against_total_fails_when_off(capsys):
    code, out, err = run_main(breakdown.main, [str(CASE)] + GROUPS, capsys)
    assert code != 0 and "the total is" in err


def test_first_matching_group_wins():
    devices = {"xcore.xm2": 1.0, "xcore.xm3": 3.0}
    groups = breakdown.group(devices, [("M2", breakdown.re.compile("xm2")), ("pair", breakdown.re.compile("xm"))])
    assert groups == {"M2": 1.0, "pair": 3.0}


def test_unmatched_devices_are_other():
    groups = breakdown.group({"xchoke": 2.0}, [("M2", breakdown.re.compile("xm2"))])
    assert groups == {"other": 2.0}


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(CASE.read_text().replace("= 4.000000e-09", "= four"))
    with pytest.raises(breakdown.BreakdownError, match="line 4"):
        breakdown.read_densities(path)


def test_missing_total_fails(tmp_path):
    path = tmp_path / "no_total.txt"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if "onoise_spectrum" not in line))
    with pytest.raises(breakdown.BreakdownError, match="no onoise_spectrum"):
        breakdown.read_densities(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(breakdown.BreakdownError, match="file not found"):
        breakdown.read_densities(tmp_path / "none.txt")


def test_bad_rule_fails(capsys):
    code, out, err = run_main(breakdown.main, [str(CASE), "--group", "M2"], capsys)
    assert code != 0 and "LABEL=PATTERN" in err


EXTRACTED = ROOT / "tests" / "cases" / "noise_breakdown" / "extracted"
EXTRACTED_GROUPS = ["--netlist", str(EXTRACTED.with_suffix(".spice")), "--group", "M2=nfet d=\\S+ g=g2 ",
                    "--group", "MC=nfet d=\\S+ g=vcas ", "--group", "R2=res vdd dn", "--group", "g2 wiring=wire g2",
                    "--group", "vss wiring=wire vss"]


def test_extracted_devices_are_named_by_their_nets(capsys):
    # 16, 1, 4 + 1 (body and head), 1 and 1 (nV)^2 of 24
    code, out, err = run_main(breakdown.main, [str(EXTRACTED.with_suffix(".txt"))] + EXTRACTED_GROUPS, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["M2"] == pytest.approx(66.7, abs=0.05)
    assert figures["MC"] == pytest.approx(4.2, abs=0.05)
    assert figures["R2"] == pytest.approx(20.8, abs=0.05)
    assert figures["g2 wiring"] == pytest.approx(4.2, abs=0.05)
    assert figures["vss wiring"] == pytest.approx(4.2, abs=0.05)
    assert "other" not in figures


def test_drain_and_gate_are_not_swapped():
    names = breakdown.describe(EXTRACTED.with_suffix(".spice"), "kisbal_core", "xcore.")
    assert names["xcore.x0"] == "nfet d=cx g=g2 s=vss"
    assert names["xcore.x1"] == "nfet d=dn g=vcas s=cx"
    assert names["xcore.rw1"] == "wire vss"


def test_missing_subckt_fails():
    with pytest.raises(breakdown.BreakdownError, match="no subcircuit kisbal_bias"):
        breakdown.describe(EXTRACTED.with_suffix(".spice"), "kisbal_bias", "")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(breakdown.BreakdownError, match="no such file"):
        breakdown.describe(tmp_path / "none.spice", "kisbal_core", "")


def test_parts_of_f_minus_1_add_up(capsys):
    # 6.0206 dB is F = 4, so F - 1 = 3 splits as 2, 0.125, 0.625, 0.125 and 0.125
    code, out, err = run_main(breakdown.main, [str(EXTRACTED.with_suffix(".txt")), "--nf-db", "6.0206"]
                              + EXTRACTED_GROUPS, capsys)
    assert code == 0, err
    parts = out.split("by group:")[1]
    figures = parse_figures(parts)
    assert figures["M2"] == pytest.approx(2.0, abs=0.001)
    assert figures["R2"] == pytest.approx(0.625, abs=0.001)
    assert sum(figures.values()) == pytest.approx(3.0, abs=0.002)

import pytest
from conftest import load_script

layout = load_script("kisbal_core", "layout")


def test_capacity_of_cuts_and_widths():
    # limits at 90 C, halved for 105 C
    assert layout.capacity_ma("via1", 4) == pytest.approx(0.58)
    assert layout.capacity_ma("via4", 2) == pytest.approx(2.49)
    assert layout.capacity_ma("met3", 1.0) == pytest.approx(3.4)
    assert layout.capacity_ma("met5", 3.0) == pytest.approx(15.255)


def test_short_path_is_named():
    # 2.0 um of met4 carries 6.8 mA, 2.2 um 7.48 mA
    problems = layout.shortfalls([("r2", "met4", 2.0, 1)], {"r2": 7.0})
    assert len(problems) == 1 and "r2: met4 of 2 um" in problems[0] and "7 mA needed" in problems[0]
    assert layout.shortfalls([("r2", "met4", 2.2, 1)], {"r2": 7.0}) == []


def test_share_of_a_branch():
    # one via4 per switch pad carries 1.245 mA, two carry the follower's 2 mA
    assert layout.shortfalls([("follower", "via4", 1, 1)], {"follower": 2.0})
    assert layout.shortfalls([("follower", "via4", 2, 1)], {"follower": 2.0}) == []

    # the same cuts shared by four parallel paths carry a quarter each
    assert layout.shortfalls([("follower", "via1", 4, 4)], {"follower": 2.0}) == []
    assert layout.shortfalls([("follower", "via1", 4, 1)], {"follower": 2.0})


def test_unknown_branch_layer_and_missing_path_fail():
    assert "no current in the table" in layout.shortfalls([("nobranch", "met1", 10, 1)], {})[0]
    assert "no current limit for met9" in layout.shortfalls([("r1", "met9", 10, 1)], {"r1": 1.0})[0]
    assert "r2: no path drawn" in layout.shortfalls([("r1", "met1", 10, 1)], {"r1": 1.0, "r2": 1.0})[0]


def test_drawn_core_carries_its_currents(tmp_path):
    output = tmp_path / "core.gds"
    assert layout.main(["-o", str(output)]) == 0
    assert output.stat().st_size > 0


def test_raised_current_refuses_the_gds(tmp_path, monkeypatch, capsys):
    # twice the r2 current falls short of the dn bus and its risers
    currents = dict(layout.CURRENTS_MA, r2=2 * layout.CURRENTS_MA["r2"])
    monkeypatch.setattr(layout, "CURRENTS_MA", currents)
    output = tmp_path / "core.gds"
    assert layout.main(["-o", str(output)]) == 1
    assert not output.exists()
    err = capsys.readouterr().err
    assert "r2: met4" in err and "no GDS written" in err

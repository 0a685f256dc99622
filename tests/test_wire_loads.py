import pytest

from design import wire_loads

CELL = "tests/cases/wire_loads_cell.spice"


def loads(text):
    return {line.split()[1]: wire_loads.number(line.split()[3]) for line in text.strip().splitlines()}


def test_attached_width_counts_each_device_once_and_its_copies():
    _, lines = wire_loads.subcircuit(CELL, "tiny")
    width = wire_loads.attached_width(lines)
    assert width["mid"] == pytest.approx(100 + 30)
    assert width["node"] == 0


def test_loads_follow_the_line_on_internal_nets_only(capsys):
    assert wire_loads.main(["wire_loads", "loads", CELL, "tiny"]) == 0
    found = loads(capsys.readouterr().out)
    assert set(found) == {"mid", "node"}
    assert found["mid"] == pytest.approx((wire_loads.FIXED_FF + 130 * wire_loads.PER_UM_FF) * 1e-15, rel=0.01)
    assert found["node"] == pytest.approx(wire_loads.FIXED_FF * 1e-15, rel=0.01)


def test_wired_copy_adds_the_loads_inside_the_subcircuit(capsys):
    assert wire_loads.main(["wire_loads", "wired", CELL, "tiny"]) == 0
    text = capsys.readouterr().out
    assert text.index("Cmid_wire") < text.index(".ends tiny")
    assert text.count("XM1") == 1


def test_a_missing_subcircuit_fails():
    with pytest.raises(SystemExit):
        wire_loads.subcircuit(CELL, "nocell")

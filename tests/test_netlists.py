import pytest

from jetty_sigma import kit, netlists

CELL = """\
* Cell name: cell_a
.subckt cell_a Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w={width} l=130.00n ng={fingers} m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=2.1e-13
+ as=2.1e-13 m=1
.ends
"""


def cell(width="740.00n", fingers="1"):
    return CELL.format(width=width, fingers=fingers)


def test_buf_8_output_device_is_eight_fingers():
    found = {transistor.name: transistor for transistor in netlists.transistors("sg13g2_buf_8")}
    assert sorted(found) == ["XN0", "XN1", "XP0", "XP1"]
    output = found["XN1"]
    assert output.device == "sg13_lv_nmos"
    assert output.width == pytest.approx(5.92e-6, rel=1e-12)
    assert output.length == pytest.approx(130e-9, rel=1e-12)
    assert (output.fingers, output.multiplier) == (8, 1)
    assert (output.drain, output.gate, output.source, output.bulk) == ("X", "net1", "VSS", "VSS")
    assert found["XP1"].width == pytest.approx(8.96e-6, rel=1e-12) and found["XP1"].fingers == 8


def test_every_cell_of_the_set_holds_single_kit_devices():
    for name in netlists.CELLS:
        found = netlists.transistors(name)
        assert {transistor.device for transistor in found} == set(kit.DEVICES), name
        assert all(transistor.multiplier == 1 and transistor.fingers >= 1 for transistor in found), name


def test_continuation_lines_are_joined():
    found = netlists.transistors("cell_a", cell())
    assert [transistor.name for transistor in found] == ["XN0", "XP0"]
    assert found[0].width == pytest.approx(0.74e-6, rel=1e-12)
    assert found[1].multiplier == 1


@pytest.mark.parametrize("text, message", [
    (cell(), "cell_b is not defined"),
    (cell().replace(".ends\n", ""), "has no .ends"),
    (cell() + cell(), "defined twice"),
    (cell(width="0.74q"), "'0.74q' is not a size"),
    (cell(width="0.74um"), "is not a size"),
    (cell().replace(" w=740.00n", ""), "no w="),
    (cell().replace("ng=1 m=1\n", "m=1\n", 1), "no ng="),
    (cell().replace("VSS sg13_lv_nmos", "VSS nokit_nmos"), "expected four nodes"),
    (cell().replace("XN0 Y A VSS VSS", "XN0 Y A VSS"), "expected four nodes"),
    (cell().replace("XN0 ", "MN0 "), "only subcircuit instances"),
], ids=["missing cell", "no ends", "twice", "garbled unit", "two-letter unit", "no width", "no fingers",
        "unknown device", "three nodes", "not an instance"])
def test_garbled_netlist_fails(text, message):
    name = "cell_b" if message.startswith("cell_b") else "cell_a"
    with pytest.raises(netlists.NetlistError, match=message):
        netlists.transistors(name, text)


@pytest.mark.parametrize("width, fingers", [("0.74.1u", "1"), ("740.00n", "1x"), ("0u", "1"), ("740.00n", "0")],
                         ids=["two points", "garbled count", "zero width", "zero fingers"])
def test_impossible_size_fails_with_a_netlist_error(width, fingers):
    with pytest.raises(netlists.NetlistError, match="XN0"):
        netlists.transistors("cell_a", cell(width, fingers))


def test_missing_ends_before_the_next_cell_is_named():
    text = cell().replace(".ends\n", "") + cell().replace("cell_a", "cell_b")
    with pytest.raises(netlists.NetlistError, match="cell_a has no .ends"):
        netlists.transistors("cell_a", text)

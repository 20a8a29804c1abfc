# ----------------------------------------------------------------------------
# test_netlist.py    cell netlist and bench deck reading
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from opahold import kit
from opahold.netlist import (Device, Isolbox, NetlistError, cell_elements, cell_instance, cell_ports, cell_span,
                             logical_lines)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
CELL  = "bootstrap_switch"

DECK  = """* bench
XDUT  vdd 0 a w  tiny_cell
VDD   vdd 0  3.3
.end
"""


# ----------------------------------------------------------------------------
# Devices and isolboxes
# ----------------------------------------------------------------------------

def test_cell_devices_in_pin_order():
    found, _ = cell_elements((CASES / "cell.spice").read_text(), CELL)
    assert [device.name for device in found] == ["X0", "X1", "X2"]
    assert found[1] == Device("X1", "sg13_hv_pmos", "g", "x", "ct", "ct", pytest.approx(2.0), pytest.approx(0.5))
    assert (found[0].drain, found[0].gate, found[0].source, found[0].bulk) == ("VSS", "ckb", "n1", "VSS")


def test_length_on_a_continuation_line():
    switch = cell_elements((CASES / "cell.spice").read_text(), CELL)[0][2]
    assert switch.width_um == pytest.approx(12.0)
    assert switch.length_um == pytest.approx(0.6)


def test_isolbox_pins():
    _, boxes = cell_elements((CASES / "cell.spice").read_text(), CELL)
    assert boxes == [Isolbox("Xwell_DIB", "cb", "VDD", "VSS")]


def test_m_line_is_a_device():
    text = ".SUBCKT cell A B\nM5 A B A B sg13_hv_nmos W=2u L=0.6u\n.ENDS\n"
    assert cell_elements(text, "cell")[0] == [Device("M5", "sg13_hv_nmos", "A", "B", "A", "B",
                                                     pytest.approx(2.0), pytest.approx(0.6))]


@pytest.mark.parametrize("text, value", [
    ("0.6u",   0.6e-6),
    ("2.55p",  2.55e-12),
    ("15f",    15e-15),
    ("2n",     2e-9),
    ("3M",     3e-3),
    ("1meg",   1e6),
    ("1.5k",   1.5e3),
    ("7.5e-6", 7.5e-6),
])
def test_spice_numbers(text, value):
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("change, message", [
    (("w=7.5u", "w=7.5x"),                       "line 7: w=7.5x of X0 is not a number"),
    (("X0 VSS ckb n1 VSS", "X0 VSS ckb n1"),     "line 7: the MOS X0 has 3 nodes"),
    (("w=2u l=0.5u", "w=2u"),                    "line 8: the MOS X1 has no l="),
    (("C0 CLK VDD 3.78975e-15", "C0 CLK"),       "line 14: too few nodes"),
    (("Xwell_DIB cb VDD", "Xwell_DIB cb"),       "line 13: the isolbox Xwell_DIB has 2 nodes"),
    ((".subckt bootstrap_switch", ".subckt xx"), "holds no .subckt bootstrap_switch"),
    ((".ends bootstrap_switch", ""),             "has no .ends"),
])
def test_garbled_netlist_fails(change, message):
    text = (CASES / "cell.spice").read_text().replace(*change, 1)
    with pytest.raises(NetlistError, match=message):
        cell_elements(text, CELL, source="cell.spice")


def test_second_element_of_one_name_fails():
    text = (CASES / "cell.spice").read_text().replace("R0 ct cb 12.5", "R0 ct cb 12.5\nx19 ct cb 12.5", 1)
    with pytest.raises(NetlistError, match="line 16: a second element named x19"):
        cell_elements(text, CELL, source="cell.spice")


# ----------------------------------------------------------------------------
# Lines and the cell's span
# ----------------------------------------------------------------------------

def test_continuations_join_without_carriage_returns():
    assert logical_lines("X1 a b\r\n+ c d\r\n* note\r\n") == [[1, "X1 a b c d"], [3, "* note"]]


def test_subckt_before_the_ends_leaves_the_cell_open():
    lines = logical_lines(".subckt cell A\n.subckt inner B\n.ends inner\n.ends cell\n")
    with pytest.raises(NetlistError, match="has no .ends") as error:
        cell_span(lines, "cell", "deck.sp")
    assert error.value.fault == ".subckt cell has no .ends"


def test_fault_of_a_missing_cell_names_no_file():
    with pytest.raises(NetlistError) as error:
        cell_span(logical_lines(".subckt other A\n.ends\n"), "cell", "deck.sp")
    assert (str(error.value), error.value.fault) == ("deck.sp holds no .subckt cell", "no .subckt cell")


# ----------------------------------------------------------------------------
# Ports and the instance in the deck
# ----------------------------------------------------------------------------

def test_ports_of_the_cell():
    assert cell_ports((CASES / "tiny_cell.spice").read_text(), "tiny_cell") == ["VDD", "VSS", "A", "W"]


def test_one_instance_of_the_cell():
    assert cell_instance(DECK, "tiny_cell", "bench.sp") == (2, "XDUT", ["vdd", "0", "a", "w"])


def test_two_instances_of_the_cell_fail():
    with pytest.raises(NetlistError, match="bench.sp holds 2 instances of tiny_cell, not one"):
        cell_instance(DECK.replace("VDD ", "XTWO  vdd 0 a w  tiny_cell\nVDD "), "tiny_cell", "bench.sp")

import re
from pathlib import Path

import pytest

from lomda import netlist

ROOT = Path(__file__).resolve().parents[1]
WINDOW_PINS = "vdd vss outp outn cmp_clk test_en test_enb tail_hi tail_lo th_hi th_lo hi lo".split()
SOURCES = sorted([*ROOT.glob("spice/*.spice"), *ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.inc"),
                  *ROOT.glob("benches/*.py")])


def symbol_pins(path):
    return [pin.lower() for pin in re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", path.read_text(), re.M)]


def schematic_pins(path):
    return [pin.lower() for pin in re.findall(r"^C \{(?:i|o|io)pin\.sym\} .*lab=(\w+)\}", path.read_text(), re.M)]


def instances(cell):
    """Every instance of cell in the levels and benches, with its nets, as (file, nets)."""
    found = []
    for path in SOURCES:
        for line in netlist.logical_lines(path.read_text()):
            words = line.split()
            if words[0][0] in "xX" and words[-1].lower() == cell:
                found.append((path.name, netlist.instance(words)[1]))
    return found


def test_comparator_symbol_has_the_schematic_pins():
    # xschem writes a leaf's ports in its symbol's order and gives no netlist when they differ
    pins = symbol_pins(ROOT / "xschem/lomda_comparator.sym")
    assert sorted(pins) == sorted(schematic_pins(ROOT / "xschem/lomda_comparator.sch"))
    assert pins[-3:] == ["en", "enb", "out"]


def test_window_ports_in_the_agreed_order():
    ports, _ = netlist.subcircuits((ROOT / "spice/lomda_window.spice").read_text())["lomda_window"]
    assert ports == WINDOW_PINS


@pytest.mark.parametrize("cell", ["lomda_window", "lomda_comparator"])
def test_every_instance_has_every_pin(cell):
    if cell == "lomda_window":
        count = len(WINDOW_PINS)
    else:
        count = len(symbol_pins(ROOT / "xschem/lomda_comparator.sym"))
    found = instances(cell)
    assert found
    assert [(name, len(nets)) for name, nets in found if len(nets) != count] == []


def test_analog_level_enables_the_window_with_test_mode():
    found = [nets for name, nets in instances("lomda_window") if name == "lomda_analog.spice"]
    assert len(found) == 1
    assert found[0][5:7] == ["test_en", "test_enb"]


def test_comparators_take_the_window_enables():
    ports, lines = netlist.subcircuits((ROOT / "spice/lomda_window.spice").read_text())["lomda_window"]
    enables = [netlist.instance(words)[1][7:9] for words in lines]
    assert enables == [["test_en", "test_enb"]] * 2

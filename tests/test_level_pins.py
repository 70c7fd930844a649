from pathlib import Path

import pytest

from lomda import netlist
from test_window_pins import SOURCES

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["lomda_feedback", "lomda_analog", "lomda_ip", "lomda_sequencer_io"]


def instances(cell):
    """Every instance of cell in the levels and benches, parameters aside, as (file, nets)."""
    found = []
    for path in SOURCES:
        for line in netlist.logical_lines(path.read_text()):
            words = line.split()
            if words[0][0] in "xX":
                _, nets, model = netlist.instance(words)
                if model == cell:
                    found.append((path.name, nets))
    return found


def ports(cell):
    for path in ROOT.glob("spice/*.spice"):
        found = netlist.subcircuits(path.read_text())
        if cell in found:
            return found[cell][0]
    raise AssertionError(f"no subcircuit {cell} under spice/")


@pytest.mark.parametrize("cell", LEVELS)
def test_every_instance_has_every_port(cell):
    count = len(ports(cell))
    found = instances(cell)
    assert found
    assert [(name, len(nets)) for name, nets in found if len(nets) != count] == []


def test_gain_enables_follow_the_test_enables():
    assert ports("lomda_feedback")[-4:] == ["test_en", "test_enb", "gain_en", "gain_enb"]
    analog = ports("lomda_analog")
    assert analog[analog.index("test_enb") + 1:analog.index("test_enb") + 3] == ["gain_en", "gain_enb"]
    ip = ports("lomda_ip")
    assert ip[ip.index("test") + 1] == "gain"


def test_ip_level_takes_the_gain_enables_from_the_sequencer():
    # the sequencer forces a gain of 2 in test mode, so the network's gain switches hang on its outputs
    _, lines = netlist.subcircuits((ROOT / "spice/lomda_ip.spice").read_text())["lomda_ip"]
    wired = {}
    for words in lines:
        if words[0][0] in "xX":
            _, nets, cell = netlist.instance(words)
            wired[cell] = nets
    analog, sequencer = ports("lomda_analog"), ports("lomda_sequencer_io")
    for pin in ("gain_en", "gain_enb"):
        assert wired["lomda_analog"][analog.index(pin)] == wired["lomda_sequencer_io"][sequencer.index(pin)]
    assert wired["lomda_sequencer_io"][sequencer.index("gain")] == "gain"

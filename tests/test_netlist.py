import pytest

from lomda import netlist

HIERARCHY = """
* stack with a wide-swing reference and a dummy
.subckt stack VDD VSS IN OUT BIAS
XMref mid REF VSS VSS sg13_lv_nmos w=3u l=2.2u ng=1 m=1
XMrefc REF BIAS mid VSS sg13_lv_nmos w=3u l=1u ng=1 m=1
XMload low REF VSS VSS sg13_lv_nmos w=3u l=2.2u ng=1 m=1
XMloadc OUT BIAS low VSS sg13_lv_nmos w=3u l=1u ng=1 m=1
XMpair OUT IN VDD VDD sg13_lv_pmos w=6u
+ l=1u ng=1 m=1
XMdummy VDD VDD VDD VDD sg13_lv_pmos w=6u l=1u ng=1 m=1
XMfeed feed feed VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMcopy OUT feed VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XRz OUT REF VSS rppd w=2e-6 l=16e-6 m=1 b=0
.ends
.subckt top VDD VSS A B
xone VDD VSS A B BN stack
xtwo VDD VSS B A BN stack
.ends
"""

# flat, as an extraction writes it: renumbered devices, x1/n nets become x1_n, and drain and
# source of the reference cascode X1 the other way round
FLAT = """
.subckt top VDD VSS A B
X0 xone_mid xone_REF VSS VSS sg13_lv_nmos w=3u l=2.2u
X1 xone_mid BN xone_REF VSS sg13_lv_nmos w=3u l=1u
X2 B A VDD VDD sg13_lv_pmos w=3u l=1u
X3 B A VDD VDD sg13_lv_pmos w=3u l=1u
C0 B VSS 1.5f
.ends
"""


def test_flatten_names_and_nets():
    found = netlist.devices(HIERARCHY, "TOP")
    assert len(found) == 16
    pair = [device for device in found if device.path == "xtwo.xmpair"][0]
    assert (pair.drain, pair.gate, pair.source, pair.bulk) == ("a", "b", "vdd", "vdd")
    assert pair.probe("xota") == "n.xota.xtwo.xmpair.nsg13_lv_pmos"
    reference = [device for device in found if device.path == "xone.xmref"][0]
    assert (reference.drain, reference.gate) == ("xone.mid", "xone.ref")


def test_signal_devices_drop_dummies_and_reference_cascodes():
    kept = {device.path for device in netlist.signal_devices(netlist.devices(HIERARCHY, "top"))}
    assert "xone.xmrefc" not in kept and "xtwo.xmrefc" not in kept
    assert "xone.xmdummy" not in kept
    # a diode feeding a mirror output sits above it too, but is no reference cascode
    assert {"xone.xmref", "xone.xmload", "xone.xmloadc", "xone.xmpair", "xone.xmfeed"} <= kept
    assert len(kept) == 12


def test_flat_netlist_keeps_every_split_device():
    found = netlist.devices(FLAT, "top")
    assert [device.path for device in found] == ["x0", "x1", "x2", "x3"]
    kept = {device.path for device in netlist.signal_devices(found)}
    assert kept == {"x0", "x2", "x3"}
    assert [device.path for device in found if device.gate == "a"] == ["x2", "x3"]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.devices(HIERARCHY, "lomda_ota")


def test_wrong_pin_count_fails():
    broken = HIERARCHY.replace("xtwo VDD VSS B A BN stack", "xtwo VDD VSS B A stack")
    with pytest.raises(ValueError, match="pins"):
        netlist.devices(broken, "top")


def test_missing_levels_skip_defined_cells(tmp_path):
    level = tmp_path / "stack.spice"
    level.write_text(HIERARCHY.split(".subckt top")[0])
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A\n.ends\n")
    assert netlist.missing_levels(HIERARCHY, [level, other]) == [other.read_text()]
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.missing_levels(HIERARCHY, [empty])

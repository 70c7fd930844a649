import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

# three fingers of one pair device, one written the other way round, a finger of another
# length on the same nets, a shorted dummy, a resistor and a wire capacitor
EXTRACTED = """* extracted
.subckt cell VDD VSS A B
X0 out A tail VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=3u l=1u pre_layout=0
X1 tail A out VDD sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=3u l=1u pre_layout=0
X2 out A tail VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0
X3 out A tail VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=3u l=1u pre_layout=0
X5 out B VSS rppd l=10u w=2u
Cw0 out VSS 1.5e-15
.ends
"""


def merged_lines(text):
    merged, fingers, devices = merge_fingers.merge(text)
    return [line.split() for line in merged.splitlines() if line.startswith("Xmerged")], merged, fingers, devices


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device_in_either_order():
    lines, merged, fingers, devices = merged_lines(EXTRACTED)
    assert (fingers, devices) == (5, 3)
    pair = parameters(lines[0])
    assert lines[0][1:6] == ["out", "A", "tail", "VDD", "sg13_lv_pmos"]
    assert float(pair["w"]) == pytest.approx(9e-6)
    assert pair["ng"] == "3" and pair["l"] == "1u"
    # junctions summed on each net, whichever way round the finger was written
    assert float(pair["ad"]) == pytest.approx(3e-12)
    assert float(pair["as"]) == pytest.approx(5e-12)
    assert float(pair["pd"]) == pytest.approx(12e-6)
    assert float(pair["ps"]) == pytest.approx(16e-6)


def test_other_length_stays_apart_and_other_lines_pass():
    lines, merged, _, _ = merged_lines(EXTRACTED)
    assert parameters(lines[1])["l"] == "2u" and parameters(lines[1])["ng"] == "1"
    dummy = parameters(lines[2])
    assert float(dummy["ad"]) == pytest.approx(2e-12) and float(dummy["as"]) == pytest.approx(2e-12)
    assert "X5 out B VSS rppd l=10u w=2u" in merged
    assert "Cw0 out VSS 1.5e-15" in merged
    assert merged.index("Xmerged0") < merged.index("X5 out")


def test_multi_finger_input_keeps_its_finger_width():
    text = EXTRACTED.replace("w=3u l=1u pre_layout=0\nX2", "w=6u l=1u ng=2 pre_layout=0\nX2", 1)
    _, _, fingers, devices = merged_lines(text)
    assert (fingers, devices) == (6, 3)


def test_parameters_that_are_not_sizes_reach_the_merged_device():
    lines, _, _, _ = merged_lines(EXTRACTED)
    assert all(parameters(words).get("pre_layout") == "0" for words in lines)
    # without it the kit's default pre_layout=1 would count the overlap capacitance again
    text = EXTRACTED.replace(" pre_layout=0", "")
    lines, _, _, _ = merged_lines(text)
    assert all("pre_layout" not in parameters(words) for words in lines)


def test_fingers_that_disagree_are_refused():
    text = EXTRACTED.replace("w=3u l=1u pre_layout=0\nX2", "w=3u l=1u pre_layout=1\nX2", 1)
    assert text != EXTRACTED
    with pytest.raises(ValueError, match="disagree"):
        merge_fingers.merge(text)
    # one finger without the parameter disagrees as well
    text = EXTRACTED.replace("w=3u l=1u pre_layout=0\nX2", "w=3u l=1u\nX2", 1)
    with pytest.raises(ValueError, match="disagree"):
        merge_fingers.merge(text)


def test_finger_with_a_multiplier_is_refused():
    with pytest.raises(ValueError, match="m=2"):
        merge_fingers.merge(EXTRACTED.replace("w=3u l=2u pre_layout=0", "w=3u l=2u m=2 pre_layout=0", 1))


@pytest.mark.parametrize("good, broken", [("ps=6u w=3u l=1u", "ps=6u l=1u"), ("ad=2p pd=6u", "ad=2q pd=6u")])
def test_missing_or_garbled_parameter_fails(good, broken):
    assert good in EXTRACTED
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace(good, broken, 1))


def test_command_fails_on_a_file_without_subcircuit(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(empty), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
    missing = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none.spice"),
                              str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode != 0

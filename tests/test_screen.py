import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "screen.py"
SPEC = importlib.util.spec_from_file_location("screen", PATH)
screen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(screen)


def model_part(monkeypatch, own, threshold, gain=3.015 / 3):
    """A part whose screen passes while its whole offset stays inside the threshold."""
    def passes(folder, device, offset_mv):
        total = own + gain * offset_mv
        return abs(total) < threshold, total
    monkeypatch.setattr(screen, "passes", passes)


@pytest.mark.parametrize("own", [0.8, -0.8])
def test_trip_is_the_whole_offset_for_both_signs(monkeypatch, tmp_path, own):
    model_part(monkeypatch, own, 4.5)
    plus, own_plus = screen.trip(tmp_path, "device", "plus")
    minus, own_minus = screen.trip(tmp_path, "device", "minus")
    # the bisection ends within 12 mV / 2^8 of the boundary
    assert plus == pytest.approx(4.5, abs=0.05)
    assert minus == pytest.approx(4.5, abs=0.05)
    assert own_plus == pytest.approx(own, abs=1e-9)
    assert own_minus == pytest.approx(own, abs=1e-9)


def test_screen_that_never_trips_reads_the_span(monkeypatch, tmp_path):
    model_part(monkeypatch, 0.0, 100.0)
    assert screen.trip(tmp_path, "device", "plus")[0] == pytest.approx(screen.SPAN_MV, abs=0.05)


def test_own_offset_is_the_intercept():
    injected = [6.0, 3.0, 4.5, 5.25]
    assert screen.own_offset(injected, [0.3 + 2 * x for x in injected]) == pytest.approx(0.3)
    negative = [-x for x in injected]
    assert screen.own_offset(negative, [0.3 + 2 * x for x in negative]) == pytest.approx(0.3)


def test_one_injected_value_fails():
    with pytest.raises(RuntimeError):
        screen.own_offset([4.5, 4.5], [1.0, 1.0])


SCHEMATIC = """.subckt lomda_input VDD VSS INP INN D1P D1N VBP VCN LREF
XMinp D1P INP tail VDD sg13_lv_pmos w=180u l=1.5u ng=10 m=1
XMinn D1N INN tail VDD sg13_lv_pmos w=180u l=1.5u ng=10 m=1
.ends
.subckt lomda_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCMO IREF TAIL_HI TAIL_LO TH_HI TH_LO
xinput VDD VSS INP INN D1P D1N VBP VCN LREF lomda_input
.ends
"""

# extracted: each side split in four for the common centroid, plus a shorted dummy
EXTRACTED = """.subckt lomda_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCMO IREF TAIL_HI TAIL_LO TH_HI TH_LO
X0 D1P INP xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
X1 D1N INN xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
X2 D1N INN xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
X3 D1P INP xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
X4 VDD VDD VDD VDD sg13_lv_pmos w=18u l=1.5u
X5 D1P INP xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
X6 D1N INN xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
X7 D1N INN xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
X8 D1P INP xinput_tail VDD sg13_lv_pmos w=18u l=1.5u
.ends
"""


def test_input_devices_found_by_gate_net_in_the_schematic():
    assert screen.input_devices(SCHEMATIC) == ["n.xdut.xanalog.xota.xinput.xminp.nsg13_lv_pmos"]


def test_every_split_device_of_the_extracted_pair_is_found():
    found = screen.input_devices(EXTRACTED)
    assert found == [f"n.xdut.xanalog.xota.x{index}.nsg13_lv_pmos" for index in (0, 3, 5, 8)]


def test_unequal_sides_fail():
    with pytest.raises(RuntimeError, match="4 PMOS devices on INP and 3"):
        screen.input_devices(EXTRACTED.replace("X7 D1N INN", "X7 D1N VDD"))


def test_missing_pair_fails():
    with pytest.raises(RuntimeError):
        screen.input_devices(SCHEMATIC.replace("XMinp D1P INP", "XMinp D1P VDD"))
    with pytest.raises(ValueError):
        screen.input_devices(SCHEMATIC.replace(".subckt lomda_ota", ".subckt other"))


def test_shift_lines_add_to_the_drawn_threshold_of_every_device():
    lines = screen.shift_lines(["n.a.nsg13_lv_pmos", "n.b.nsg13_lv_pmos"], -2.5)
    assert lines == ["let drawn0 = @n.a.nsg13_lv_pmos[delvto]",
                     "alter @n.a.nsg13_lv_pmos[delvto] = drawn0 - 0.0025000",
                     "let drawn1 = @n.b.nsg13_lv_pmos[delvto]",
                     "alter @n.b.nsg13_lv_pmos[delvto] = drawn1 - 0.0025000"]
    assert screen.shift_lines(["n.a.nsg13_lv_pmos"], 4.0)[1].endswith("= drawn0 + 0.0040000")


@pytest.mark.parametrize("offset_mv, expected", [(1.5, [3.5e-3, -1.5e-3]), (-4.0, [-2.0e-3, -7.0e-3])])
def test_shift_lines_keep_the_draw_in_ngspice(tmp_path, offset_mv, expected):
    # two devices with their own threshold draws of +2 and -3 mV stand for the kit's mismatch
    deck = tmp_path / "shift.sp"
    deck.write_text("\n".join([
        "* shift lines on two devices with drawn thresholds",
        "vd d 0 1", "vg g 0 0.8",
        "m1 d g 0 0 nch w=1u l=1u delvto=0.002",
        "m2 d g 0 0 nch w=1u l=1u delvto=-0.003",
        ".model nch nmos level=14 version=4.8",
        ".control",
        *screen.shift_lines(["m1", "m2"], offset_mv),
        "let first = @m1[delvto]",
        "let second = @m2[delvto]",
        "print first second",
        "op",
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(first|second)\s*=\s*(\S+)", done.stdout, re.M))
    assert done.returncode == 0 and set(values) == {"first", "second"}, done.stdout + done.stderr
    assert [float(values["first"]), float(values["second"])] == pytest.approx(expected, abs=1e-9)


def gain_high_errors(monkeypatch, tmp_path, capsys, threshold):
    model_part(monkeypatch, 0.0, threshold)
    screen.check_at_gain_high(tmp_path, "device")
    return int(re.search(r"^errors = (\d+)$", capsys.readouterr().out, re.M)[1])


def test_screen_at_gain_of_two_meets_every_expectation(monkeypatch, tmp_path, capsys):
    assert gain_high_errors(monkeypatch, tmp_path, capsys, 4.5) == 0


def test_screen_left_at_gain_of_four_fails_the_passing_part(monkeypatch, tmp_path, capsys):
    # at a noise gain of 5 the window's 13.5 mV is 2.7 mV at the input, so both 3.5 mV parts fail
    assert gain_high_errors(monkeypatch, tmp_path, capsys, 2.7) == 2


def test_screen_that_never_fails_misses_both_failing_parts(monkeypatch, tmp_path, capsys):
    assert gain_high_errors(monkeypatch, tmp_path, capsys, 100.0) == 2

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("lomda_analog", "lomda_ota", "lomda_feedback", "lomda_window")


def run_deck(tmp_path, shift, split, vdd=1.2):
    """The offset deck as committed, on a stand-in part whose outputs are set directly."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    for level in LEVELS:
        (tmp_path / "spice" / f"{level}.spice").write_text(f"* {level}, empty\n")
    shutil.copy(ROOT / "tests/cases/offset_part.spice", tmp_path / "spice/lomda_analog.spice")
    shutil.copy(ROOT / "benches/normal_mode.inc", tmp_path / "benches")
    title, body = (ROOT / "benches/offset.sp").read_text().split("\n", 1)
    deck = tmp_path / "benches/offset.sp"
    deck.write_text(f"{title}\n.param vdd={vdd} shift={shift} split={split}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(vos_mv|cm_error_mv)\s*=\s*(\S+)", done.stdout, re.M))
    assert set(values) == {"vos_mv", "cm_error_mv"}, done.stdout
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("split, expected", [(0.006, 2.0), (-0.0105, -3.5)])
def test_offset_is_the_output_offset_over_three(tmp_path, split, expected):
    values = run_deck(tmp_path, 0.0, split)
    assert values["vos_mv"] == pytest.approx(expected, abs=1e-3)
    assert values["cm_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("shift", [0.015, -0.015])
def test_common_mode_inside_the_band_keeps_the_offset(tmp_path, shift):
    values = run_deck(tmp_path, shift, 0.003)
    assert values["vos_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["cm_error_mv"] == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("shift", [0.6, -0.6, 0.025, -0.025])
def test_stuck_sample_prints_a_failing_offset(tmp_path, shift):
    # both outputs at a rail (0.6 V from VCMO at 1.2 V) read no differential offset, which the
    # deck must not pass on as a good sample
    values = run_deck(tmp_path, shift, 0.0)
    assert values["vos_mv"] == pytest.approx(1000.0)
    assert values["cm_error_mv"] == pytest.approx(abs(shift) * 1000, abs=1e-3)

from pathlib import Path

import numpy as np
import pytest

from lomda import model_fit, model_steps

CASES = Path(__file__).resolve().parent / "cases"
START = 20e-9
FINAL = 40e-9


def steps(name):
    data = np.loadtxt(CASES / f"model_step_{name}.txt")
    time = data[:, 0] * 1e-9
    return [model_fit.step_response(time, data[:, column] * 1e-3, START, FINAL) for column in (1, 2)]


@pytest.mark.parametrize("name, target", [("under", 0.8), ("over", 1.2)])
def test_records_straddle_one_percent_overshoot(name, target):
    transistors, _ = steps(name)
    assert transistors.overshoot_pct == pytest.approx(target, abs=0.05)


def test_settling_jumps_between_the_records():
    under, _ = steps("under")
    over, _ = steps("over")
    assert over.settle > 1.2 * under.settle


@pytest.mark.parametrize("name", ["under", "over"])
def test_model_overshoots_on_the_same_side_of_the_band(name):
    transistors, model = steps(name)
    assert (model.overshoot_pct > 1) == (transistors.overshoot_pct > 1)


@pytest.mark.parametrize("name", ["under", "over"])
def test_model_settles_with_the_transistors(name):
    transistors, model = steps(name)
    assert abs(model.settle - transistors.settle) / transistors.settle <= 0.10


def test_copy_scales_every_feedback_capacitor_unit():
    text = ("xcfp OUTN SUMP cap_cmim w=24e-6 l=24e-6 m=1\nxcfn OUTP SUMN cap_cmim w=24e-6 l=24e-6 m=1\n"
            "xcf2p OUTN f2p20 cap_cmim w=24e-6 l=24e-6 m=1\nxcf2n OUTP f2n20 cap_cmim w=24e-6 l=24e-6 m=1\n"
            "xwire_sump SUMP VSS cparasitic C=15f\n")
    copy = model_steps.scaled(text, 0.25)
    assert copy.count("w=1.2e-05 l=1.2e-05") == 4
    assert "C=15f" in copy
    with pytest.raises(RuntimeError, match="3 feedback capacitors, not 4"):
        model_steps.scaled(text.split("\n", 1)[1], 0.25)
    # the straight-across units alone, as the network had them before the second gain
    with pytest.raises(RuntimeError, match="2 feedback capacitors, not 4"):
        model_steps.scaled("".join(text.splitlines(keepends=True)[:2]), 0.25)


def test_copy_replaces_the_product_feedback_level(tmp_path, monkeypatch):
    monkeypatch.setattr(model_steps, "WORK", tmp_path)
    core = ".subckt lomda_ota VDD VSS\n.ends lomda_ota\n"
    path = model_steps.make_copy(core, 0.5)
    text = path.read_text()
    assert "lomda_ota" in text and "lomda_feedback" in text
    assert text.count("w=1.2e-05 l=1.2e-05") == 4
    assert "16.97e-6" not in text.split(".subckt lomda_feedback", 1)[1]
    assert model_steps.FEEDBACK.read_text().count("w=16.97e-6 l=16.97e-6") == 4


def test_miller_copy_scales_both_sides():
    text = ("X261 d1n xoutput_zn cap_cmim l=26u w=26u\nX356 d1p xoutput_zp cap_cmim l=26u w=26u\n"
            "X130 xcmfb_cms SENSEN cap_cmim l=20u w=20u\n")
    copy = model_steps.miller_scaled(text, 0.25)
    assert copy.count("l=13u w=13u") == 2
    assert "l=20u w=20u" in copy
    with pytest.raises(RuntimeError, match="1 Miller"):
        model_steps.miller_scaled(text.split("\n", 1)[1], 0.25)

import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


headroom = load("headroom")
power_up = load("power_up")


def test_margins_are_read_for_every_device():
    output = "Note: op\nmargin 0 61.5\nmargin 2 -3.25\nmargin 1 88\n"
    assert headroom.margins(output, 3) == {0: 61.5, 1: 88.0, 2: -3.25}


def test_missing_or_garbled_margin_fails():
    with pytest.raises(RuntimeError, match=r"\[1\]"):
        headroom.margins("margin 0 61.5\nmargin 2 70\n", 3)
    with pytest.raises(ValueError):
        headroom.margins("margin 0 61.5\nmargin 1 sixty\n", 2)


def screens(monkeypatch, tmp_path, capsys, levels):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setattr(power_up.screen, "load_part", lambda: (["device"], []))
    monkeypatch.setattr(power_up, "screen_after_ramp", lambda folder, devices, levels_, offset: levels[offset])
    power_up.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_power_up_screen_that_works(monkeypatch, tmp_path, capsys):
    printed = screens(monkeypatch, tmp_path, capsys, {10.0: (0.0, 1.08), 0.0: (1.08, 1.08)})
    assert printed["errors"] == "0"


@pytest.mark.parametrize("levels", [
    {10.0: (1.08, 1.08), 0.0: (1.08, 1.08)},   # the offset part passes
    {10.0: (0.0, 1.08), 0.0: (0.0, 1.08)},     # the clean part fails
    {10.0: (0.0, 0.0), 0.0: (1.08, 1.08)},     # DONE never rose
])
def test_power_up_screen_that_does_not(monkeypatch, tmp_path, capsys, levels):
    assert screens(monkeypatch, tmp_path, capsys, levels)["errors"] == "1"

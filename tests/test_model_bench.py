import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lomda import model_records, wrdata

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(tmp_path, third_dbc, name="v(outp)"):
    # 6 cycles of 1 Vpp differential with a known third harmonic, as ngspice writes them
    f0 = 250e3
    time = np.linspace(0, 6 / f0, 6 * 500 + 1)
    differential = 0.5 * np.sin(2 * np.pi * f0 * time) + 0.5 * 10 ** (third_dbc / 20) * np.sin(6 * np.pi * f0 * time)
    lines = [f"time {name} v(outn)"]
    lines += [f"{t:.12e} {0.6 + d / 2:.12e} {0.6 - d / 2:.12e}" for t, d in zip(time, differential)]
    path = tmp_path / "thd.txt"
    path.write_text("\n".join(lines) + "\n")
    return wrdata.read(path)


@pytest.mark.parametrize("third_dbc", [-73.0, -90.0])
def test_thd_of_a_known_tone(bench, tmp_path, third_dbc):
    assert bench.measure_thd(record(tmp_path, third_dbc)) == pytest.approx(third_dbc, abs=0.05)


def test_thd_without_an_output_fails(bench, tmp_path):
    with pytest.raises(wrdata.WrdataError):
        bench.measure_thd(record(tmp_path, -73.0, name="v(out)"))


def test_thd_is_taken_as_the_thd_bench_takes_it(bench):
    deck = (ROOT / "benches" / "thd.sp").read_text()
    source = re.search(r"^vinp inp_s 0 sin\(0\.2 (\S+) (\S+)\)", deck, re.M)
    # the thd deck scales its source with the gain parameter, and the model bench runs at a gain of 2
    amplitude = re.fullmatch(r"\{(\S+)/\(1\+gain\)\}", source[1])
    assert amplitude and float(amplitude[1]) == bench.THD_SOURCE
    assert float(source[2].replace("k", "e3")) == bench.THD_TONE_HZ
    assert re.search(r"^tran 2n 24u 0 5n$", deck, re.M)
    assert (bench.THD_STEP, bench.THD_STOP, bench.THD_MAX_STEP) == (2e-9, 24e-6, 5e-9)
    config = tomllib.loads((ROOT / "signoff" / "lomda.toml").read_text())
    post = next(entry["post"] for entry in config["bench"] if entry["name"] == "thd")
    assert f"--vector '{bench.THD_VECTOR}'" in post
    assert f"--cycles {bench.THD_CYCLES}" in post
    assert "--f0 250e3" in post


def test_every_deck_takes_the_one_load(bench):
    for name in ("OPEN", "SWEEP", "CLOSED", "THD"):
        deck = getattr(bench, name)
        assert deck.count("{load}") == 1, name
        assert "cload" not in deck, name


def test_load_is_the_product_normal_mode_load(bench):
    assert bench.LOAD.splitlines()[0] == model_records.LOAD_MARK
    wire = re.search(r"^xwire_outp OUTP VSS cparasitic C=(\S+)$", (ROOT / "spice" / "lomda_analog.spice").read_text(),
                     re.M)
    assert f"xwire_outp outp 0 cparasitic C={wire[1]}" in bench.LOAD
    assert model_records.load_summary(bench.LOAD) == "2 pF, 30 fF of wire, the window, off"
    # the window as lomda_analog wires it, in normal mode (TEST_EN low, comparator clock low)
    window = re.search(r"^xwindow (.*) lomda_window$", (ROOT / "spice" / "lomda_analog.spice").read_text(), re.M)
    pins = window[1].lower().split()
    assert bench.LOAD.count("lomda_window") == 1
    used = re.search(r"^xwindow (.*) lomda_window$", bench.LOAD, re.M)[1].split()
    assert len(used) == len(pins)
    assert dict(zip(pins, used))["test_en"] == "ten" and dict(zip(pins, used))["cmp_clk"] == "cmp_clk"


def test_an_unfitted_model_fails_its_agreement_rows_and_keeps_the_slew(bench):
    figures = bench.Unfitted(62.5e6, "the gain profile fit leaves an rms error of 0.0515").figures()
    assert figures["slew_v_per_us"] == pytest.approx(62.5)
    limits = {row["name"]: row for path in ("signoff/lomda.toml", "signoff/lomda.limits.toml")
              for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])}
    assert figures["settling_error_pct"] > limits["model_settling"]["max"]
    assert figures["model_thd_error_db"] > limits["model_thd_error"]["max"]

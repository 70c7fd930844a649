import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lomda.post import gain_setting

ROOT = Path(__file__).resolve().parents[1]
F0 = 250e3
LINE = re.compile(r"^[a-z_]+ = -?[0-9.]+(e[-+][0-9]+)?$")


def post(*args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "lomda.post", *map(str, args)], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(LINE.match(line) for line in lines), result.stdout
    values = dict(line.split(" = ") for line in lines)
    return float(values[name])


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " " + " ".join(names) + "\n"
    text += "".join(" " + " ".join(f"{value: .8e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


@pytest.fixture
def tone_file(tmp_path):
    time = np.linspace(0, 12 / F0, 12 * 128 + 1)
    omega = 2 * np.pi * F0
    signal = 0.125 * np.sin(omega * time)
    third = 0.25 * 10 ** (-70 / 20) * np.sin(3 * omega * time)
    # the second harmonic is common to both outputs and cancels in the difference
    even = 0.01 * np.sin(2 * omega * time)
    return write(tmp_path / "tone.txt", {
        "time": time,
        "v(inp)": 0.2 + signal / 2, "v(inn)": 0.2 - signal / 2,
        "v(outp)": 0.6 + signal + third / 2 + even, "v(outn)": 0.6 - signal - third / 2 + even,
    })


def test_thd_of_a_difference(tone_file):
    result = post("thd", tone_file, "--vector", "v(outp)-v(outn)", "--f0", F0, "--cycles", 10)
    assert figure(result, "thd_dbc") == pytest.approx(-70, abs=0.3)


def test_gain_of_two(tone_file):
    args = ["--f0", F0, "--cycles", 10]
    double = post("gain", tone_file, "--vin", "v(inp)-v(inn)", "--vout", "v(outp)-v(outn)", *args)
    assert figure(double, "gain") == pytest.approx(2.0, rel=1e-4)
    single = post("gain", tone_file, "--vin", "v(inp)-v(inn)", "--vout", "cm(v(outp),v(inp))", *args)
    assert figure(single, "gain") == pytest.approx(0.75, rel=1e-4)


def test_relative_path_under_signoff_dir(tone_file):
    result = post("thd", tone_file.name, "--vector", "v(outp)", "--f0", F0, "--cycles", 10,
                  signoff_dir=tone_file.parent)
    assert figure(result, "thd_dbc") > -60


@pytest.fixture
def startup_file(tmp_path):
    time = np.linspace(0, 5e-6, 5001)
    after = np.clip(time - 1e-6, 0, None)
    return write(tmp_path / "startup.txt", {
        "time": time,
        "v(outp)": 0.6 * (1 - np.exp(-after / 100e-9)),
        "v(outn)": 1.2 - 0.6 * (1 - np.exp(-after / 300e-9)),
    })


@pytest.mark.parametrize("vectors", ["v(outp),v(outn)", "v(outn),v(outp)"])
def test_settle_takes_the_slowest(startup_file, vectors):
    result = post("settle", startup_file, "--vectors", vectors, "--t0", 1e-6, "--band", 0.01)
    assert figure(result, "settle_us") == pytest.approx(0.3 * np.log(100), rel=1e-3)


def test_settle_of_a_common_mode(startup_file):
    result = post("settle", startup_file, "--vectors", "cm(v(outp),v(outn)),v(outp)",
                  "--t0", 1e-6, "--band", 0.01)
    assert figure(result, "settle_us") > 0.1 * np.log(100)


def test_margin_of_an_ac_file(tmp_path):
    frequency = np.logspace(2, 9, 141)
    s = 2j * np.pi * frequency
    loop_gain = 1000 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 20e6)))
    path = tmp_path / "ac.txt"
    rows = np.column_stack([frequency, loop_gain.real, loop_gain.imag])
    path.write_text(" frequency v(t) v(t)\n" + "".join(
        " " + " ".join(f"{value: .8e}" for value in row) + "\n" for row in rows))
    result = post("margin", path, "--vector", "v(t)")
    assert figure(result, "pm_deg") == pytest.approx(65.59, abs=0.5)
    assert figure(result, "gain_db") == pytest.approx(60, abs=0.01)


def failed(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


def test_failures_exit_non_zero(tone_file, tmp_path):
    thd = ["--f0", F0, "--cycles", 10]
    assert failed(post("thd", tmp_path / "absent.txt", "--vector", "v(outp)", *thd))
    assert failed(post("thd", tone_file, "--vector", "v(out)", *thd))
    assert failed(post("thd", tone_file, "--vector", "v(outp)-", *thd))
    assert failed(post("gain", tone_file, "--vin", "v(inp)", "--vout", "v(nowhere)", "--f0", F0))
    assert failed(post("settle", tone_file, "--vectors", "v(outp),", "--t0", 0, "--band", 0.01))
    assert failed(post("thd", tone_file, "--vector", "v(outp)"))

    lines = tone_file.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    assert failed(post("thd", garbled, "--vector", "v(outp)", *thd))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert failed(post("thd", empty, "--vector", "v(outp)", *thd))


@pytest.mark.parametrize("level", ["0.5", "2"])
def test_gain_level_other_than_zero_or_one_is_refused(monkeypatch, level):
    monkeypatch.setenv("SIGNOFF_GAIN", level)
    with pytest.raises(ValueError, match="SIGNOFF_GAIN"):
        gain_setting()

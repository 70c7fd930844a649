import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " time " + " ".join(names[1:]) + "\n"
    text += "".join(" " + " ".join(f"{value: .10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def record(folder, gain=2.0, common=VDD / 2, pass_level=VDD, done_level=VDD, stop=15e-6):
    time = np.linspace(0, stop, 6001)
    source = 0.125 * np.sin(2 * np.pi * 250e3 * time)
    write(folder / "system.txt", {"time": time,
                                  "v(outp)": common + gain * source / 2, "v(outn)": common - gain * source / 2,
                                  "v(inp_s)": 0.2 + source / 2, "v(inn_s)": 0.2 - source / 2,
                                  "v(pass)": np.full_like(time, pass_level), "v(done)": np.full_like(time, done_level)})


def run(folder, **settings):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_GAIN"}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), **settings)
    done = subprocess.run([sys.executable, "-m", "lomda.system"], cwd=ROOT, env=env, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in values.items()}


def test_gain_of_two_reads_two(tmp_path):
    record(tmp_path)
    code, values = run(tmp_path)
    assert code == 0
    assert abs(values["gain"] - 2.0) < 1e-4
    assert values["errors"] == 0


def test_gain_of_four_with_gain_high_reads_four(tmp_path):
    record(tmp_path, gain=4.0)
    code, values = run(tmp_path, SIGNOFF_GAIN="1.0")
    assert code == 0
    assert abs(values["gain"] - 4.0) < 1e-4
    assert values["errors"] == 0


def test_gain_of_two_with_gain_high_is_an_error(tmp_path):
    record(tmp_path)
    code, values = run(tmp_path, SIGNOFF_GAIN="1")
    assert values["errors"] == 1


def test_gain_level_between_settings_fails(tmp_path):
    record(tmp_path)
    done = subprocess.run([sys.executable, "-m", "lomda.system"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_GAIN="0.5"))
    assert done.returncode != 0
    assert "SIGNOFF_GAIN" in done.stderr


def test_gain_of_one_is_an_error(tmp_path):
    record(tmp_path, gain=1.0)
    code, values = run(tmp_path)
    assert abs(values["gain"] - 1.0) < 1e-4
    assert values["errors"] == 1


def test_common_mode_and_verdict_errors_add_up(tmp_path):
    record(tmp_path, common=VDD / 2 + 0.03, pass_level=0.0)
    code, values = run(tmp_path)
    assert abs(values["cm_error_mv"] - 30) < 0.1
    assert values["errors"] == 2


def test_missing_done_is_an_error(tmp_path):
    record(tmp_path, done_level=0.0)
    assert run(tmp_path)[1]["errors"] == 1


def test_short_record_fails(tmp_path):
    record(tmp_path, stop=13e-6)
    assert run(tmp_path)[0] != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path)[0] != 0

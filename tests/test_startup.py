import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    text = " " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{value: .10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return text


def record(folder, taus, garble=False, finals=(0.6, 0.6, 0.6), offsets=(0.002, 0.002, 0.002)):
    """Three copies whose common mode settles from 0 to its final value with the given time
    constants after 1, 10 and 0 us, and the DC start of copy 0 at 0.6 V with 2 mV of offset."""
    time = np.linspace(1e-11, 20e-6, 20001)
    starts = (1e-6, 10e-6, 0.0)
    columns = {"time": time}
    for copy, (start, tau, final, offset) in enumerate(zip(starts, taus, finals, offsets), 1):
        common = final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
        columns[f"v(outp{copy})"] = common + offset / 2
        columns[f"v(outn{copy})"] = common - offset / 2
    text = write(folder / "startup.txt", columns)
    if garble:
        (folder / "startup.txt").write_text(text.replace("e-06", "e-0x", 1))
    write(folder / "startup_op.txt", {"v(vcmo0)": 0.6, "v(outp0)": 0.601, "v(outn0)": 0.599})


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "lomda.startup"], cwd=ROOT, env=env, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("taus, worst", [((0.2e-6, 0.5e-6, 1e-6), 3), ((1e-6, 0.5e-6, 0.2e-6), 1)])
def test_worst_copy_in_either_order(tmp_path, taus, worst):
    record(tmp_path, taus)
    code, values = run(tmp_path)
    assert code == 0
    # 0.6 V exp(-t / tau) falls inside 10 mV after tau ln 60
    expected = max(taus) * np.log(60) * 1e6
    assert abs(values["settle_us"] - expected) < 0.01
    assert abs(values[f"settle{worst}_us"] - expected) < 0.01


def test_garbled_record_fails(tmp_path):
    record(tmp_path, (0.2e-6, 0.5e-6, 1e-6), garble=True)
    assert run(tmp_path)[0] != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path)[0] != 0


def test_copy_that_never_starts_fails(tmp_path):
    # with IREF at zero the outputs of copy 2 rest at 0.2 V, which is still a steady state
    record(tmp_path, (0.2e-6, 0.5e-6, 1e-6), finals=(0.6, 0.2, 0.6))
    code, values = run(tmp_path)
    assert code != 0
    assert "settle_us" not in values


def test_differential_output_off_its_dc_start_fails(tmp_path):
    # a copy that latches with 50 mV across its outputs has the right common mode
    record(tmp_path, (0.2e-6, 0.5e-6, 1e-6), offsets=(0.002, 0.002, 0.05))
    assert run(tmp_path)[0] != 0


def test_missing_operating_point_fails(tmp_path):
    record(tmp_path, (0.2e-6, 0.5e-6, 1e-6))
    (tmp_path / "startup_op.txt").unlink()
    assert run(tmp_path)[0] != 0

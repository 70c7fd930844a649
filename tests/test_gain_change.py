import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from test_system import write

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
INPUT = 0.125


def record(folder, tau=50e-9, gains=(2.0, 4.0, 2.0), common=VDD / 2, stop=9e-6, spike=0.0):
    """Differential output that settles exponentially to each gain after the edges at 3 and 6 us."""
    time = np.linspace(0, stop, 18001)
    difference = np.full_like(time, gains[0] * INPUT)
    for edge, before, after in ((3e-6, gains[0], gains[1]), (6e-6, gains[1], gains[2])):
        later = time >= edge
        difference[later] = INPUT * (after + (before - after) * np.exp(-(time[later] - edge) / tau))
    outp = common + difference / 2 + spike * np.exp(-((time - 3.01e-6) / 5e-9) ** 2)
    write(folder / "gain_change.txt", {"time": time, "v(outp)": outp, "v(outn)": common - difference / 2})


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "-m", "lomda.gain_change"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return done.returncode, values, done.stderr


def test_settling_reads_the_time_constant(tmp_path):
    record(tmp_path)
    code, values, _ = run(tmp_path)
    assert code == 0
    # 1 % of the new level is ln(1/0.01 * step / level) time constants after the edge
    assert abs(values["settle_us"][0] - 50e-3 * np.log(100 * 2 / 4)) < 2e-3
    assert abs(values["settle_us"][1] - 50e-3 * np.log(100 * 2 / 2)) < 2e-3
    assert values["errors"] == [0]
    assert abs(values["rail_margin_mv"][0] - 1000 * (VDD / 2 - 0.25)) < 1


def test_a_part_that_stays_at_two_is_an_error(tmp_path):
    record(tmp_path, gains=(2.0, 2.0, 2.0))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["errors"] == [1]


def test_a_part_still_moving_at_the_next_edge_fails(tmp_path):
    record(tmp_path, tau=1.5e-6)
    code, _, stderr = run(tmp_path)
    assert code != 0
    assert "still moving" in stderr


def test_a_spike_to_the_rail_shows_in_the_margin(tmp_path):
    record(tmp_path, spike=0.5)
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["rail_margin_mv"][0] < 10


def test_short_record_fails(tmp_path):
    record(tmp_path, stop=7e-6)
    code, _, stderr = run(tmp_path)
    assert code != 0
    assert "record ends" in stderr

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lomda import model_fit, spectrum, wrdata

MODEL = Path(__file__).resolve().parents[1] / "model"
PARAMETERS = ("gain=1000 pole1_hz=100k pole2_hz=200meg pole2_q=0.5 zero1_s=0 zero2_s=0 slew_rate=50e6 "
              "offset=0 cin=1p rout=100 swing_high=0.1 swing_low=0.1 cm_gain=100 cm_pole_hz=1meg")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    for name in ("lomda_ota", "lomda_window"):
        subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(folder / f"{name}.osdi")],
                       check=True, capture_output=True)
    return folder


def simulate(compiled, folder, body):
    deck = f"""* model check
.control
pre_osdi {compiled}/lomda_ota.osdi
pre_osdi {compiled}/lomda_window.osdi
.endc
vdd vdd 0 1.2
vcmo vcmo 0 0.6
nota vdd 0 inp inn outp outn vcmo amplifier
.model amplifier lomda_ota {PARAMETERS}
rloadp outp 0 1meg
rloadn outn 0 1meg
{body}
.end
"""
    (folder / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", done.stdout + done.stderr), done.stdout
    return done.stdout


def differential_gain(compiled, folder, circuit="", outputs=("outp", "outn")):
    """Magnitude of the differential gain against frequency, inputs at 0.3 V."""
    simulate(compiled, folder, f"""vinp inp 0 dc 0.3 ac 0.5
vinn inn 0 dc 0.3 ac -0.5
{circuit}
.control
set num_threads=1
ac dec 50 1k 1meg
let gain = (v({outputs[0]})-v({outputs[1]}))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain
.endc""")
    data = wrdata.read(folder / "ac.txt")
    return wrdata.scale(data), np.abs(wrdata.vector(data, "gain"))


def test_gain_and_dominant_pole(compiled, tmp_path):
    frequency, gain = differential_gain(compiled, tmp_path)
    assert gain[0] == pytest.approx(1000, rel=5e-3)
    assert np.interp(100e3, frequency, gain) == pytest.approx(1000 / np.sqrt(2), rel=1e-2)


def test_slew_rate_and_swing(compiled, tmp_path):
    simulate(compiled, tmp_path, """vinp inp 0 pwl(0 0.3 10n 0.3 10.1n 0.55)
vinn inn 0 pwl(0 0.3 10n 0.3 10.1n 0.05)
.control
set num_threads=1
tran 0.01n 100n
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(outp) v(outn)
.endc""")
    data = wrdata.read(tmp_path / "tran.txt")
    time = wrdata.scale(data)
    outp, outn = wrdata.vector(data, "v(outp)"), wrdata.vector(data, "v(outn)")
    difference = outp - outn
    inside = (difference > 0.1) & (difference < 0.4)
    slope = np.polyfit(time[inside], difference[inside], 1)[0]
    # the output limiter flattens the slope by a few percent at 0.2 V from its middle
    assert 0.85 * 50e6 < slope < 50e6
    assert outp[-1] == pytest.approx(1.1, abs=0.01)
    assert outn[-1] == pytest.approx(0.1, abs=0.01)


def test_window_thresholds(compiled, tmp_path):
    output = simulate(compiled, tmp_path, """vinp inp 0 0.3
vinn inn 0 0.3
nwindow vdd 0 sp sn hi lo window
.model window lomda_window threshold=13.5m width=0.5m rout=1k
vsp sp 0 0.6
vsn sn 0 0.6
.control
set num_threads=1
alter vsp dc=0.615
op
print v(hi) v(lo)
alter vsp dc=0.612
op
print v(hi) v(lo)
alter vsp dc=0.585
op
print v(hi) v(lo)
.endc""")
    levels = [float(value) for value in re.findall(r"^v\((?:hi|lo)\) = (\S+)", output, re.M)]
    assert len(levels) == 6
    above, below, negative = levels[0:2], levels[2:4], levels[4:6]
    assert above[0] > 1.1 and above[1] < 0.1
    assert below[0] < 0.1 and below[1] < 0.1
    assert negative[0] < 0.1 and negative[1] > 1.1


def test_input_branch_admittance(compiled, tmp_path):
    branch = {"gin": 2.6e-6, "cin": 1.875e-12, "cin_branch": 0.113e-12, "branch_pole_hz": 134e6, "branch_q": 0.7,
              "branch_zero_s": -1.28e-9}
    values = " ".join(f"{name}={value:g}" for name, value in branch.items())
    output = simulate(compiled, tmp_path, f"""vinp inp 0 0.3
vinn inn 0 0.3
nbranch vdd 0 bp bn bop bon vcmo branched
.model branched lomda_ota gain=1000 pole1_hz=100k pole2_hz=200meg {values}
vbp bp_s 0 dc 0.3 ac 0.5
vbn bn_s 0 dc 0.3 ac -0.5
vprobe bp_s bp 0
vprobe_n bn_s bn 0
rbop bop 0 1meg
rbon bon 0 1meg
.control
set num_threads=1
op
print i(vprobe)
ac dec 20 1meg 1g
let admittance = i(vprobe) / v(bp)
set wr_singlescale
set wr_vecnames
wrdata ac.txt admittance
.endc""")
    # no current at the operating point
    assert abs(float(re.search(r"^i\(vprobe\) = (\S+)", output, re.M)[1])) < 1e-12

    data = wrdata.read(tmp_path / "ac.txt")
    frequency, admittance = wrdata.scale(data), wrdata.vector(data, "admittance")
    expected = model_fit.input_network(branch, frequency)
    assert np.allclose(admittance.real, expected.real, rtol=1e-3)
    assert np.allclose(admittance.imag, expected.imag, rtol=1e-3)
    assert admittance[-1].real / admittance[0].real > 30


LAW = {"half_gain_low": 0.3, "half_gain_high": 0.25, "loss_power_low": 4.0, "loss_power_high": 2.5}


def law_values(extra=None):
    return " ".join(f"{name}={value:g}" for name, value in (LAW | (extra or {})).items())


def test_gain_profile_keeps_the_small_signal_response(compiled, tmp_path):
    # the node pole sits one dominant pole above it, where a wrong share of the Miller current
    # would move the dominant pole by half
    frequency, gain = differential_gain(compiled, tmp_path, f"""nlaw vdd 0 inp inn lawp lawn vcmo shaped
.model shaped lomda_ota {PARAMETERS} {law_values({"node_pole_hz": 200e3})}
rlawp lawp 0 1meg
rlawn lawn 0 1meg""", ("lawp", "lawn"))
    assert gain[0] == pytest.approx(1000, rel=5e-3)
    assert np.interp(100e3, frequency, gain) == pytest.approx(1000 / np.sqrt(2), rel=1e-2)


def test_open_loop_transfer_follows_the_gain_profile(compiled, tmp_path):
    simulate(compiled, tmp_path, f"""vcommon common 0 0.3
vdiff diff 0 0
ep sp common diff 0 0.5
en sn common diff 0 -0.5
nlaw vdd 0 sp sn lawp lawn vcmo shaped
.model shaped lomda_ota {PARAMETERS} {law_values()}
rlawp lawp 0 1meg
rlawn lawn 0 1meg
.control
set num_threads=1
dc vdiff -1.5m 1.5m 2u
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(lawp) v(lawn)
.endc""")
    data = wrdata.read(tmp_path / "dc.txt")
    vin = wrdata.scale(data)
    output = wrdata.vector(data, "v(lawp)") - wrdata.vector(data, "v(lawn)")

    # The dominant node y needs the first-stage voltage leak(y), the integral of 1 + loss over both
    # sides, and each output is its side of y through the swing limit.
    grid = np.linspace(0.12, 1.08, 96001)
    integral = np.concatenate([[0], np.cumsum(np.diff(grid) * (1 + model_fit.stage_loss(
        LAW, (grid[1:] + grid[:-1]) / 2, 1.2, 0.1, 0.1)))])
    middle = 1 + model_fit.stage_loss(LAW, 0.6, 1.2, 0.1, 0.1)
    node = np.linspace(-0.7, 0.7, 29)
    leak = (np.interp(0.6 + node / 2, grid, integral) - np.interp(0.6 - node / 2, grid, integral)) / middle
    w1 = 2 * np.pi * 100e3
    expected_in = 50e6 / (1000 * w1) * np.arctanh(w1 * leak / 50e6)

    def limit(level):
        x = (level - 0.6) / 0.5
        return 0.6 + 0.5 * x / (1 + x ** 12) ** (1 / 12)

    expected_out = limit(0.6 + node / 2) - limit(0.6 - node / 2)
    assert np.allclose(np.interp(expected_in, vin, output), expected_out, rtol=2e-3, atol=1e-4)
    # the profile needs a quarter more input at 0.7 V than a flat gain, so the check sees it
    assert expected_in[-1] > 1.2 * 0.7 / 1000


def third_harmonic(compiled, folder, node_pole_hz):
    simulate(compiled, folder, f"""vinp inp_s 0 sin(0.3 0.125 100k)
vinn inn_s 0 sin(0.3 -0.125 100k)
rinp inp_s sp 10k
rinn inn_s sn 10k
rfp lawn sp 20k
rfn lawp sn 20k
nlaw vdd 0 sp sn lawp lawn vcmo shaped
.model shaped lomda_ota {PARAMETERS} {law_values({"node_pole_hz": node_pole_hz, "slew_rate": 1e9})}
.control
set num_threads=1
tran 5n 120u 0 5n
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(lawp) v(lawn)
.endc""")
    data = wrdata.read(folder / "tran.txt")
    signal = wrdata.vector(data, "v(lawp)") - wrdata.vector(data, "v(lawn)")
    return spectrum.thd(wrdata.scale(data), signal, 100e3, 4).levels_dbc[3]


def test_node_pole_weighs_the_lost_gain(compiled, tmp_path):
    # the first-stage voltage that the lost gain needs draws current through the node's
    # capacitance as well, so the third harmonic grows by |1 + j 3 f / f_node|, 3 dB here
    flat = third_harmonic(compiled, tmp_path, 1e12)
    (tmp_path / "node").mkdir()
    weighed = third_harmonic(compiled, tmp_path / "node", 300e3)
    assert flat < -50
    assert weighed - flat == pytest.approx(20 * np.log10(np.sqrt(2)), abs=0.3)

"""Trip point of the offset screen, one bisection for each sign of injected input offset.

With GAIN high (SIGNOFF_GAIN=1) it checks the screen at four offsets instead, since the network
must be at a gain of 2 in test mode whatever GAIN says.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lomda import netlist, post  # noqa: E402

ROOT = Path.cwd()
STEPS = 8
SPAN_MV = 12.0
STOP = 8.8e-6
# normal mode, before the screen starts, where the output offset is three times the input offset
NORMAL = 6.0e-6
LEVELS = ["lomda_ip", "lomda_analog", "lomda_ota", "lomda_feedback", "lomda_window", "lomda_sequencer_io"]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def input_devices(text):
    """Inner PSP devices on the INP gate, one or several (a common-centroid pair is split)."""
    found = netlist.devices(text, "lomda_ota")
    sides = {net: [device for device in found if device.model == "sg13_lv_pmos" and device.gate == net]
             for net in ("inp", "inn")}
    if not sides["inp"] or len(sides["inp"]) != len(sides["inn"]):
        raise RuntimeError(f"lomda_ota has {len(sides['inp'])} PMOS devices on INP and "
                           f"{len(sides['inn'])} on INN")
    return [device.probe("xdut.xanalog.xota") for device in sides["inp"]]


def load_part():
    """The INP devices and the hand-written levels that the netlist under test lacks."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    levels = netlist.missing_levels(text, [ROOT / "spice" / f"{name}.spice" for name in LEVELS])
    return input_devices("\n".join([text, *levels])), levels


# TEST is high from the start, so the screen begins 128 clocks after reset
SUPPLY = "vdd vdd 0 {vdd}"
RESET = "vrst rst_s 0 pwl(0 0 200n 0 201n {vdd})"
MEASURES = (f"meas tran offset_v find v(outp) at={NORMAL}", f"meas tran offset_n find v(outn) at={NORMAL}")


def shift_lines(devices, offset_mv):
    """Control lines that add the injected offset to each device's own threshold draw.

    An alter that sets delvto outright would erase the kit's mismatch draw on the INP devices,
    so the bench reads the drawn value first and writes back the sum.
    """
    sign, size = ("-" if offset_mv < 0 else "+"), abs(offset_mv) / 1000
    lines = []
    for index, device in enumerate(devices):
        lines.append(f"let drawn{index} = @{device}[delvto]")
        lines.append(f"alter @{device}[delvto] = drawn{index} {sign} {size:.7f}")
    return lines


def deck(folder, devices, levels, offset_mv, supply=SUPPLY, reset=RESET, stop=STOP, measures=MEASURES):
    vdd = os.environ["SIGNOFF_VDD"]
    # ngspice lowers the case of a path in sim_args, so the model is linked into the run folder
    levels = "\n".join(levels).replace("$ROOT/build/rtl/lomda_sequencer_cosim.vvp", "./cosim.vvp")
    shifts = "\n".join(shift_lines(devices, offset_mv))
    text = f"""* screen step, {offset_mv:.4f} mV on the {len(devices)} devices of INP
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {STDCELLS}
{levels}
.param vdd={vdd}
.param gain={post.gain_setting()}

* supply, references and 1 kohm sources at the common mode
{supply}
rvcmo vcmo_s vcmo 100
vcmo vcmo_s 0 {{vdd/2}}
rvcmi vcmi_s vcmi 100
vcmi vcmi_s 0 0.2
iref vdd iref 10u
vin in_s 0 0.2
rsp in_s inp 1k
rsn in_s inn 1k

* clock and reset with 1 ns edges
vclk clk_s 0 pulse(0 {{vdd}} 24n 1n 1n 24n 50n)
rclk clk_s clk 100
{reset}
rrst rst_s rst_n 100
vtest test_s 0 {{vdd}}
rtest test_s test 100
vgain gain_s 0 {{gain*vdd}}
rgain gain_s gain 100

xdut vdd 0 inp inn outp outn vcmo vcmi iref clk rst_n test gain pass done lomda_ip vlogic={{vdd}}
cloadp outp 0 2p
cloadn outn 0 2p
cpass pass 0 50f
cdone done 0 50f

.save v(pass) v(done) v(outp) v(outn)
.control
{shifts}
tran 1n {stop} 0 10n
{chr(10).join(measures)}
meas tran pass_v find v(pass) at={stop - 20e-9}
meas tran done_v find v(done) at={stop - 20e-9}
.endc
.end
"""
    path = folder / "screen.sp"
    path.write_text(text)
    return path


def sequence(folder, devices, levels, offset_mv, names, **options):
    """Run one screen sequence and return the measures named, as numbers."""
    # Each sequence is a fresh ngspice process, because Icarus runs only once in an ngspice
    # process. The offset is one threshold shift (delvto) on every device of INP, which equals a
    # source in series with that gate.
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "cosim.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/rtl/lomda_sequencer_cosim.vvp")
    path = deck(folder, devices, levels, offset_mv, **options)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "screen.log").write_text(done.stdout + done.stderr)
    values = dict(re.findall(rf"^({'|'.join(names)})\s*=\s*(\S+)", done.stdout, re.M))
    if done.returncode or set(values) != set(names):
        raise RuntimeError(f"ngspice failed at {offset_mv} mV; see {folder / 'screen.log'}")
    return {name: float(value) for name, value in values.items()}


def passes(folder, part, offset_mv):
    values = sequence(folder, *part, offset_mv, ("pass_v", "done_v", "offset_v", "offset_n"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if values["done_v"] < 0.8 * vdd:
        raise RuntimeError(f"DONE never rose at {offset_mv} mV; see {folder / 'screen.log'}")
    total_mv = 1000 * (values["offset_v"] - values["offset_n"]) / 3
    return values["pass_v"] > 0.8 * vdd, total_mv


def trip(base, part, sign):
    """Bisect the injected offset between a passing and a failing part.

    The trip is the part's whole input offset at the boundary, its own offset (read in normal
    mode in each step) plus the injected one, so a mismatch sample judges the screen itself.
    """
    low, high, injected, totals = 0.0, SPAN_MV, [], []
    polarity = 1 if sign == "plus" else -1
    for step in range(STEPS):
        middle = (low + high) / 2
        passed, total = passes(base / f"{sign}{step}", part, polarity * middle)
        injected.append(polarity * middle)
        totals.append(total)
        if passed:
            low = middle
        else:
            high = middle
    own = own_offset(injected, totals)
    return abs(polarity * (low + high) / 2 + own), own


def own_offset(injected, totals):
    """Intercept of a straight line through (injected, total), since the noise gain is not exactly 3."""
    mean_x, mean_y = sum(injected) / len(injected), sum(totals) / len(totals)
    spread = sum((x - mean_x) ** 2 for x in injected)
    if spread == 0:
        raise RuntimeError("the bisection injected one value only")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(injected, totals)) / spread
    return mean_y - slope * mean_x


# with GAIN high: injected input offset and whether the part must pass
CHECKS = {"plus_3p5": (3.5, True), "minus_3p5": (-3.5, True), "plus_6": (6.0, False), "minus_6": (-6.0, False)}


def check_at_gain_high(base, part):
    """Missed expectations of the screen at four offsets, with GAIN high."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = dict(zip(CHECKS, pool.map(lambda name: passes(base / name, part, CHECKS[name][0])[0], CHECKS)))
    for name, passed in results.items():
        print(f"pass_{name} = {int(passed)}")
    print(f"errors = {sum(passed != CHECKS[name][1] for name, passed in results.items())}")


def main():
    base = Path(os.environ["SIGNOFF_DIR"])
    part = load_part()
    if post.gain_setting():
        check_at_gain_high(base, part)
        return
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        trips = list(pool.map(lambda sign: trip(base, part, sign), ("plus", "minus")))
    for sign, (value, own) in zip(("plus", "minus"), trips):
        print(f"own_offset_{sign}_mv = {own:.4f}")
        print(f"trip_{sign}_mv = {value:.4f}")
        print(f"trip_mv = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"screen: {error}", file=sys.stderr)
        sys.exit(1)

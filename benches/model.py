"""Verilog-A model of lomda_ota, fitted to the transistors at the corner, against them on a closed-loop step and THD."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from lomda import model_fit, netlist, post, spectrum, wrdata  # noqa: E402

ROOT = Path.cwd()
LEVELS = [ROOT / "spice" / f"{name}.spice" for name in ("lomda_ota", "lomda_feedback", "lomda_window")]

# Small closed-loop step, 0.1 V differential at the output on a 1 ns edge. We keep it this small
# because the agreement must rest on the fitted poles, zeros and input admittance alone. At tt with
# the feedback capacitors at 0.57 of their area, the overshoot of the transistors moves by less than
# 0.01 % from 0.02 to 0.3 V, while the model's tanh adds 0.07 % at 0.5 V. Its 1 mV band still stays
# more than ten times above the simulator's tolerance on the outputs.
STEP_START = 20e-9
STEP_EDGE = 1e-9
STEP_OUT = 0.1
STEP_STOP = 260e-9
FINAL_WINDOW = 40e-9

# large open-loop step for the slew rate, 0.2 V differential at the inputs
SLEW_INPUT = 0.2
SLEW_STOP = 60e-9

# open-loop DC sweep for the swing, differential input at the op-amp
SWEEP_SPAN = 0.03
SWEEP_STEP = 0.25e-3

# A finer sweep about the closed loop's input for the second stage's gain profile. It reaches
# past both knees at every corner, since the gain is at least 60 dB.
PROFILE_SPAN = 2.5e-3
PROFILE_STEP = 2.5e-6

# THD as the thd bench takes it: 1 Vpp differential output at 250 kHz from 1 kohm sources, the
# last 4 of 6 cycles
THD_TONE_HZ = 250e3
THD_SOURCE = 0.125
THD_STEP = 2e-9
THD_STOP = 24e-6
THD_MAX_STEP = 5e-9
THD_CYCLES = 4
THD_VECTOR = "v(outp)-v(outn)"

# Normal-mode load on each output beside the feedback network: 2 pF, the output wire of
# lomda_analog and the window, off. Every deck takes it from here, and the model records read it
# back from the THD decks below its first line. The model has no window sinks, so resistors from
# VDD hold the window's bias pins. The window's switches are open in normal mode, and no bias
# current reaches the outputs.
#
# The window's hold latches have no reset, and an operating point can leave them at their balance
# point, where no part sits. They start decided, as a part's settle from noise at power-up.
LOAD = """* normal-mode load
cloadp outp 0 2p
cloadn outn 0 2p
xwire_outp outp 0 cparasitic C=30f
xwire_outn outn 0 cparasitic C=30f
xwindow vdd 0 outp outn cmp_clk ten tenb tail_hi tail_lo th_hi th_lo hi lo lomda_window
.nodeset v(xwindow.xhi.q)=0 v(xwindow.xhi.qb)={vdd} v(xwindow.xlo.q)=0 v(xwindow.xlo.qb)={vdd}
rthp vdd th_hi 2.7k
rthn vdd th_lo 2.7k
rtailp vdd tail_hi 10k
rtailn vdd tail_lo 10k"""

SUPPLY = """.include {root}/benches/normal_mode.inc
"""
TRANSISTORS = "xota vdd 0 {inp} {inn} {outp} {outn} {sensep} {sensen} vcmo iref tail_hi tail_lo th_hi th_lo lomda_ota"
# IREF has no sink in the model, so a resistor holds its node
MODEL = """nota vdd 0 {inp} {inn} {outp} {outn} vcmo lomda_ota_model
.model lomda_ota_model lomda_ota {parameters}
riref iref 0 50k"""

# Open loop for the signal: the inputs reach the network through 1 MH, which closes the loop at DC
# only, and take the tone and the large step through 1 F. Probes sit between the op-amp's outputs
# and their loads. A third ac run holds both outputs with 1 F, which leaves the first-stage nodes
# (D1P, D1N) with their own conductance and capacitance, the Miller capacitors included.
#
# The large step runs with 1 mH and 1 nF in place of 1 MH and 1 F. At a step of picoseconds the
# inductor's L/dt of 1e18 lies beyond double precision beside the rest of the matrix, and each
# 1 F capacitor's 0.3 C of charge rounds to a false current of 0.1 mA, so the step stopped with
# 'timestep too small' at corners that changed with any small change of the deck. Over the 60 ns
# record 1 mH passes under 20 uA, and 1 nF passes the step to within 0.5 %.
OPEN = """{supply}
vin in_s 0 0.2
rsp in_s inp 1k
rsn in_s inn 1k
{amplifier}
vprobep outp_a outp 0
vproben outn_a outn 0
xfeedback 0 inp inn sumpn sumnn outp outn vcmi ten tenb gen genb lomda_feedback
{load}
choldp outp_a 0 1e-18
choldn outn_a 0 1e-18
lbreakp sump sumpn 1meg
lbreakn sumn sumnn 1meg
cdrivep sump drivep 1
cdriven sumn driven 1
vdrivep drivep 0 dc 0 ac 0.5 pwl(0 0 {start} 0 {rise} {half})
vdriven driven 0 dc 0 ac -0.5 pwl(0 0 {start} 0 {rise} {minus})
iinjp 0 outp_a dc 0 ac 0
iinjn 0 outn_a dc 0 ac 0

.control
op
print v(sump) v(sumn) v(outp) v(outn)
ac dec 40 1k 2g
let gain = (v(outp)-v(outn))/(v(sump)-v(sumn))
let input = -i(vdrivep)/v(sump)
let load = i(vprobep)/v(outp)
alter vdrivep acmag=0
alter vdriven acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=-0.5
ac dec 40 1k 2g
let total = v(outp)/0.5
set wr_singlescale
set wr_vecnames
wrdata open_ac.txt ac1.gain ac1.input ac1.load total
alter iinjp acmag=0
alter iinjn acmag=0
alter vdrivep acmag=0.5
alter vdriven acmag=-0.5
alter choldp=1
alter choldn=1
ac dec 40 1k 2g
let node = (v(xota.d1p)-v(xota.d1n))/(v(sump)-v(sumn))
wrdata node_ac.txt node
alter choldp=1e-18
alter choldn=1e-18
alter cdrivep=1n
alter cdriven=1n
alter lbreakp=1m
alter lbreakn=1m
tran 0.02n {stop} 0 0.02n
wrdata slew.txt v(outp) v(outn)
.endc
"""

# op-amp inputs driven directly at the closed loop's input common mode, once through both rails
# and once finely about the closed loop's input with the first-stage nodes probed
SWEEP = """{supply}
vin in_s 0 0.2
rsp in_s inp 1k
rsn in_s inn 1k
{amplifier}
xfeedback 0 inp inn sumpn sumnn outp outn vcmi ten tenb gen genb lomda_feedback
{load}
vcommon common 0 {common}
vdiff diff 0 0
ep sump common diff 0 0.5
en sumn common diff 0 -0.5

.control
dc vdiff {low} {high} {step}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(outp) v(outn)
dc vdiff {profile_low} {profile_high} {profile_step}
wrdata profile.txt v(outp) v(outn) v(xota.d1p) v(xota.d1n)
.endc
"""

# The common-mode loop is opened for ac by a source between each output and its sense pin,
# which drives 200 kohm, so the voltage ratio alone gives the loop gain. The sources sit inside
# the load probes, because the sense resistors and their bypass capacitors (0.6 pF on each output)
# belong to the op-amp. Counted as load, they made the model's gain 5 % high and 4 deg short of
# phase at the loop's crossover once it was fitted.
SENSE = """vsensep outp_a sensep dc 0 ac 0
vsensen outn_a sensen dc 0 ac 0"""
COMMON = """alter vsensep acmag=1
alter vsensen acmag=1
ac dec 20 1k 1g
let common = -(v(outp)+v(outn))/(v(sensep)+v(sensen))
wrdata common.txt common"""

# Closed loop with the network and 2 pF loads, normal mode. Probes at the op-amp's pins give its
# gain and admittances under exactly the load of the step.
CLOSED = """{supply}
vinp inp_s 0 dc 0.2 ac 0.5 pwl(0 0.2 {start} 0.2 {rise} {high})
vinn inn_s 0 dc 0.2 ac -0.5 pwl(0 0.2 {start} 0.2 {rise} {low})
rsp inp_s inp 1k
rsn inn_s inn 1k
vprobeip sump sump_a 0
vprobein sumn sumn_a 0
{amplifier}
vprobep outp_a outp 0
vproben outn_a outn 0
{sense}
xfeedback 0 inp inn sump sumn outp outn vcmi ten tenb gen genb lomda_feedback
{load}

.control
op
print v(sump) v(sumn) v(outp) v(outn) v(vcmo)
set wr_singlescale
set wr_vecnames
ac dec 40 1k 2g
let gain = (v(outp)-v(outn))/(v(sump)-v(sumn))
let input = i(vprobeip)/v(sump_a)
let load = i(vprobep)/v(outp)
wrdata closed_ac.txt gain input load
alter vinp acmag=0
alter vinn acmag=0
{common}
tran 0.05n {stop} 0 0.05n
wrdata step.txt v(outp) v(outn)
.endc
"""

# closed loop in normal mode with a full-scale tone, as in the thd bench
THD = """{supply}
vinp inp_s 0 sin(0.2 {source} {tone})
vinn inn_s 0 sin(0.2 -{source} {tone})
rsp inp_s inp 1k
rsn inn_s inn 1k
{amplifier}
xfeedback 0 inp inn sump sumn outp outn vcmi ten tenb gen genb lomda_feedback
{load}

.save v(outp) v(outn)
.control
tran {step} {stop} 0 {max_step}
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp) v(outn)
.endc
"""


class BenchError(RuntimeError):
    pass


# printed for the agreement figures when the model cannot be fitted, so that their rows fail
UNFITTED = 1000.0


class Unfitted(Exception):
    """The transistors ran but the model could not be fitted to them."""

    def __init__(self, slew, error):
        super().__init__(f"the model is not fitted: {error}")
        self.slew = slew

    def figures(self):
        # The step's slew rate is read off the transistors without the fit, so it still stands.
        return {"slew_v_per_us": self.slew / 1e6, "settling_error_pct": UNFITTED, "model_thd_error_db": UNFITTED}


def header(levels):
    return "\n".join([f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      *levels,
                      f".param vdd={os.environ['SIGNOFF_VDD']}"])


def run(folder, name, title, body, levels):
    """One ngspice run in the folder; returns its printed values."""
    deck = "\n".join([f"* {title}", header(levels), body, ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=900)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return {key.lower(): float(value) for key, value in
            re.findall(r"^(v\(\w+\))\s*=\s*(\S+)", done.stdout, re.M)}


def point(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no operating point for {', '.join(missing)}")
    return [values[name] for name in names]


def model_parameters(fit):
    names = ("gain", "pole1_hz", "pole2_hz", "pole2_q", "zero1_s", "zero2_s", "slew_rate", "offset",
             "half_gain_low", "half_gain_high", "loss_power_low", "loss_power_high", "node_pole_hz",
             "cin", "gin", "cin_branch", "branch_pole_hz", "branch_q", "branch_zero_s", "rout", "swing_high",
             "swing_low", "cm_gain", "cm_pole_hz", "cm_offset")
    return " ".join(f"{name}={fit[name]:.8g}" for name in names)


def closed_step(folder, name, levels, amplifier, sense=""):
    half = STEP_OUT / 4
    body = CLOSED.format(supply=SUPPLY.format(root=ROOT), amplifier=amplifier, sense=sense, load=LOAD,
                         common=COMMON if sense else "", start=STEP_START,
                         rise=STEP_START + STEP_EDGE, high=0.2 + half, low=0.2 - half, stop=STEP_STOP)
    values = run(folder, name, f"closed-loop step, {name}", body, levels)
    data = wrdata.read(folder / "step.txt")
    (folder / "step.txt").rename(folder / f"{name}_step.txt")
    (folder / "closed_ac.txt").rename(folder / f"{name}_ac.txt")
    if sense:
        (folder / "common.txt").rename(folder / f"{name}_common.txt")
    return values, data


def measure_step(data):
    time = wrdata.scale(data)
    signal = wrdata.vector(data, "v(outp)") - wrdata.vector(data, "v(outn)")
    return model_fit.step_response(time, signal, STEP_START, FINAL_WINDOW)


def thd(folder, name, levels, amplifier):
    """THD of the differential output at full scale, in dBc."""
    body = THD.format(supply=SUPPLY.format(root=ROOT), amplifier=amplifier, load=LOAD, source=THD_SOURCE,
                      tone=THD_TONE_HZ, step=THD_STEP, stop=THD_STOP, max_step=THD_MAX_STEP)
    run(folder, name, f"THD at 1 Vpp and 250 kHz, {name}", body, levels)
    (folder / "thd.txt").rename(folder / f"{name}.txt")
    return measure_thd(wrdata.read(folder / f"{name}.txt"))


def measure_thd(data):
    result = spectrum.thd(wrdata.scale(data), post.real(data, THD_VECTOR), THD_TONE_HZ, THD_CYCLES)
    if not np.isfinite(result.thd_dbc):
        raise BenchError("the THD is not a finite number")
    return float(result.thd_dbc)


def fit_transistors(folder, levels):
    supply = SUPPLY.format(root=ROOT)

    # open loop: gain, loads, input and output impedance, large step
    amplifier = TRANSISTORS.format(inp="sump", inn="sumn", outp="outp_a", outn="outn_a", sensep="outp_a",
                                   sensen="outn_a")
    body = OPEN.format(supply=supply, amplifier=amplifier, load=LOAD, start=STEP_START,
                       rise=STEP_START + STEP_EDGE, half=SLEW_INPUT / 2, minus=-SLEW_INPUT / 2, stop=SLEW_STOP)
    run(folder, "open", "open-loop ac and large step, transistors", body, levels)
    ac = wrdata.read(folder / "open_ac.txt")
    frequency = wrdata.scale(ac)
    gain, load = wrdata.vector(ac, "ac1.gain"), wrdata.vector(ac, "ac1.load")
    admittance, total = wrdata.vector(ac, "ac1.input"), wrdata.vector(ac, "total")
    node = wrdata.read(folder / "node_ac.txt")
    slew = wrdata.read(folder / "slew.txt")
    slew_time = wrdata.scale(slew)
    slew_signal = wrdata.vector(slew, "v(outp)") - wrdata.vector(slew, "v(outn)")

    # closed loop: offset, common-mode loop, and the small step
    amplifier = TRANSISTORS.format(inp="sump_a", inn="sumn_a", outp="outp_a", outn="outn_a", sensep="sensep",
                                   sensen="sensen")
    values, data = closed_step(folder, "transistors", levels, amplifier, SENSE)
    closed = wrdata.read(folder / "transistors_ac.txt")
    sump, sumn, outp, outn, vcmo = point(values, "v(sump)", "v(sumn)", "v(outp)", "v(outn)", "v(vcmo)")
    common = wrdata.read(folder / "transistors_common.txt")

    # open-loop DC sweeps at the closed loop's input common mode
    amplifier = TRANSISTORS.format(inp="sump", inn="sumn", outp="outp", outn="outn", sensep="outp",
                                   sensen="outn")
    body = SWEEP.format(supply=supply, amplifier=amplifier, load=LOAD, common=(sump + sumn) / 2,
                        low=-SWEEP_SPAN, high=SWEEP_SPAN, step=SWEEP_STEP,
                        profile_low=sump - sumn - PROFILE_SPAN, profile_high=sump - sumn + PROFILE_SPAN,
                        profile_step=PROFILE_STEP)
    run(folder, "sweep", "open-loop DC sweeps, transistors", body, levels)
    sweep = wrdata.read(folder / "sweep.txt")
    profile = wrdata.read(folder / "profile.txt")

    slew_rate = model_fit.slew_rate(slew_time, slew_signal, STEP_START)
    try:
        fit = model_fit.fit_all(
            frequency=frequency, gain=gain, load=load, admittance=admittance, total=total,
            closed_gain=wrdata.vector(closed, "gain"), closed_load=wrdata.vector(closed, "load"),
            closed_admittance=wrdata.vector(closed, "input"),
            slew_time=slew_time, slew_signal=slew_signal, slew_start=STEP_START,
            sweep_outp=wrdata.vector(sweep, "v(outp)"), sweep_outn=wrdata.vector(sweep, "v(outn)"),
            profile_input=wrdata.scale(profile), profile_outp=wrdata.vector(profile, "v(outp)"),
            profile_outn=wrdata.vector(profile, "v(outn)"), profile_firstp=wrdata.vector(profile, "v(xota.d1p)"),
            profile_firstn=wrdata.vector(profile, "v(xota.d1n)"),
            node_frequency=wrdata.scale(node), node_gain=wrdata.vector(node, "node"),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            input_difference=sump - sumn, output_difference=outp - outn, output_common=(outp + outn) / 2 - vcmo,
            common_frequency=wrdata.scale(common), common_loop=wrdata.vector(common, "common"))
    except model_fit.FitError as error:
        raise Unfitted(slew_rate, error) from None
    return fit, measure_step(data)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    levels = netlist.missing_levels(text, LEVELS)
    if "lomda_ota" not in netlist.subcircuits("\n".join([text, *levels])):
        raise BenchError("the netlist has no lomda_ota")

    try:
        fit, transistors = fit_transistors(folder, levels)
    except Unfitted as unfitted:
        for name, value in unfitted.figures().items():
            print(f"{name} = {value:.5g}")
        print(f"model: {unfitted}", file=sys.stderr)
        return
    (folder / "fit.json").write_text(json.dumps(fit, indent=2) + "\n")

    amplifier = MODEL.format(inp="sump_a", inn="sumn_a", outp="outp_a", outn="outn_a", parameters=model_parameters(fit))
    _, data = closed_step(folder, "model", levels, amplifier)
    model = measure_step(data)

    # full-scale tone, transistors and model
    amplifier = TRANSISTORS.format(inp="sump", inn="sumn", outp="outp", outn="outn", sensep="outp",
                                   sensen="outn")
    thd_transistors = thd(folder, "thd_transistors", levels, amplifier)
    amplifier = MODEL.format(inp="sump", inn="sumn", outp="outp", outn="outn", parameters=model_parameters(fit))
    thd_model = thd(folder, "thd_model", levels, amplifier)

    error = 100 * abs(model.settle - transistors.settle) / transistors.settle
    figures = model_fit.figures(fit) | {
        "settle_transistors_ns": transistors.settle * 1e9,
        "settle_model_ns": model.settle * 1e9,
        "overshoot_pct": transistors.overshoot_pct,
        "overshoot_model_pct": model.overshoot_pct,
        "settling_error_pct": error,
        "thd_transistors_dbc": thd_transistors,
        "thd_model_dbc": thd_model,
        "model_thd_error_db": abs(thd_model - thd_transistors),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

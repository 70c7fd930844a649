"""Long records of the op-amp model: THD against frequency and amplitude, and a long spectrum."""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lomda import spectrum, wrdata

CONFIG = "signoff/lomda.toml"
LIMITS = "signoff/lomda.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
OSDI = ("build/model/lomda_ota.osdi", "build/model/lomda_window.osdi")
MODEL_SOURCE = "model/lomda_ota.va"

# sweeps, in differential output volts peak to peak
TONE_HZ = 250e3
FULL_VPP = 1.0
FREQUENCIES_HZ = (10e3, 20e3, 50e3, 100e3, 250e3, 500e3, 1e6, 2e6)
AMPLITUDES_VPP = (0.25, 0.5, 0.75, 1.0, 1.2, 1.4)

# closed-loop gains, each with the decks' gain parameter and the thd bench's row on transistors
GAINS = (2.0, 4.0)
GAIN_SETTING = {2.0: 0, 4.0: 1}
THD_ROWS = {2.0: ("thd", ""), 4.0: ("thd_gain4", "gain=1")}
# A gain setting that did not take leaves the output at half or twice its target.
OUTPUT_TOLERANCE = 0.1

# record lengths, in cycles of the tone
SETTLE_CYCLES = 2
SETTLE_LEAST_S = 2e-6
MEASURE_CYCLES = 8
STEPS_PER_CYCLE = 1000
LONG_CORNER = "tt"
LONG_GAINS = GAINS
LONG_CYCLES = 200
LONG_POINTS_PER_CYCLE = 64
LONG_STEPS_PER_CYCLE = 2000

# Tolerances far under the signoff runs' reltol of 1e-4, so that the long spectrum's floor, which
# is the simulator's own error, lies well under the harmonics.
OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"

NGSPICE_RUNS = 2
RUN_TIMEOUT_S = 1200

DECK = """* Lomda model record, {title}
.include {header}
.include {cells}
.include {root}/spice/lomda_feedback.spice
.include {root}/spice/lomda_window.spice
.include {root}/benches/normal_mode.inc
.options {options}

* The last .param of a name is the one that ngspice keeps, so this one follows normal_mode.inc.
.param gain={setting}

* IREF has no sink in the model, so a resistor holds its node
riref iref 0 50k

vinp inp_s 0 sin(0.2 {source} {frequency})
vinn inn_s 0 sin(0.2 {minus} {frequency})
rsp inp_s inp 1k
rsn inn_s inn 1k

xfeedback 0 inp inn sump sumn outp outn vcmi ten tenb gen genb lomda_feedback
nota vdd 0 sump sumn outp outn vcmo lomda_ota_model
.model lomda_ota_model lomda_ota {parameters}
{load}

.save v(outp) v(outn)
.control
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata record.txt v(outp) v(outn)
.endc
.end
"""


class RecordError(RuntimeError):
    pass


class Corner(NamedTuple):
    name: str
    vdd: float
    temp: float
    header: Path
    fit: dict
    load: str


class Point(NamedTuple):
    corner: str
    gain: float
    frequency_hz: float
    target_vpp: float
    vpp: float
    thd_dbc: float
    levels_dbc: dict


class Spectrum(NamedTuple):
    frequency_hz: np.ndarray
    level_dbc: np.ndarray
    harmonics_dbc: dict
    floor_dbc: float
    spur_dbc: float
    spur_hz: float
    vpp: float
    cycles: int


# reading the fit and the header

def read_header(path):
    """Corner name, supply and temperature from the header that signoff wrote for a run."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text()
    lines = text.splitlines()
    name = lines[0].lstrip("*").strip() if lines and lines[0].startswith("*") else ""
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M)
    temp = re.search(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if not name or not vdd or not temp:
        raise RecordError(f"{path} names no corner, supply or temperature")
    if not re.search(r"^\.lib\s", text, re.M):
        raise RecordError(f"{path} loads no device models")
    try:
        return name, float(vdd.group(1)), float(temp.group(1))
    except ValueError:
        raise RecordError(f"{path}: supply {vdd.group(1)!r} or temperature {temp.group(1)!r} is not a number") from None


def model_parameters(source):
    """Names of the real parameters that a Verilog-A module declares."""
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=", Path(source).read_text(), re.M)
    if not names:
        raise RecordError(f"{source} declares no parameter")
    return names


def read_fit(path, parameters):
    """Fitted model parameters from a fit.json; every parameter of the model must be in it."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    if not isinstance(fit, dict):
        raise RecordError(f"{path} holds no table of parameters")
    missing = [name for name in parameters if name not in fit]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    for name, value in fit.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: {name} is {value!r}, not a finite number")
    return {name: float(value) for name, value in fit.items()}


LOAD_MARK = "* normal-mode load"


def read_load(path):
    """The output load that the model bench put in its THD deck, the lines below its mark up to a blank line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if LOAD_MARK not in lines:
        raise RecordError(f"{path} has no line '{LOAD_MARK}'")
    block = []
    for line in lines[lines.index(LOAD_MARK) + 1:]:
        if not line.strip():
            break
        block.append(line)
    if not block:
        raise RecordError(f"{path} has nothing below '{LOAD_MARK}'")
    return "\n".join([LOAD_MARK, *block])


def load_summary(load):
    """The load on OUTP in words: each capacitor's value and any other instance by name."""
    units = {"f": "fF", "p": "pF", "n": "nF", "u": "uF"}

    def value(text):
        text = text.lower()
        return f"{text[:-1]} {units[text[-1]]}" if text[-1] in units else f"{text} F"

    parts = []
    for line in load.splitlines():
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word][:-1] if words[0][0].lower() == "x" else \
            [word.lower() for word in words[1:3]]
        if "outp" not in nodes:
            continue
        if words[0][0].lower() == "c" and len(words) >= 4:
            parts.append(value(words[3]))
        elif len(words) >= 5 and words[3].lower() == "cparasitic" and words[4].lower().startswith("c="):
            parts.append(f"{value(words[4][2:])} of wire")
        elif [word for word in words if "=" not in word][-1].lower() == "lomda_window":
            parts.append("the window, off")
        else:
            parts.append(words[0])
    if not parts:
        raise RecordError("the load puts nothing on OUTP")
    return ", ".join(parts)


def read_corner(folder, parameters):
    """A corner of the model bench's run: its header, its fit and its load, header and fit agreeing on the supply."""
    folder = Path(folder)
    name, vdd, temp = read_header(folder / "header.spice")
    fit = read_fit(folder / "fit.json", parameters)
    if "vdd" in fit and abs(fit["vdd"] - vdd) > 1e-9:
        raise RecordError(f"{folder}: the fit was made at {fit['vdd']} V and the header says {vdd} V")
    return Corner(name, vdd, temp, folder / "header.spice", fit, read_load(folder / "thd_transistors.sp"))


def read_values(path, row, setting=""):
    """Figures of one row in a signoff values.csv, by corner.

    A row run at a setting of its own names it after the corner ("tt gain=1"), and every line of
    that row must carry exactly that setting.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path} has no row, where and value columns")
        found = {}
        for line in reader:
            if line["row"] != row:
                continue
            where = (line["where"] or "").split()
            if not where or " ".join(where[1:]) != setting:
                raise RecordError(f"{path}: {row} at {line['where']!r}, where {setting or 'no setting'} was expected")
            try:
                found[where[0]] = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: {row} at {line['where']} is {line['value']!r}") from None
    return found


def thd_limits(path):
    """The specification's THD limit and stretch limit from the locked limits file."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return float(rows["thd"]["max"]), float(rows["thd_stretch"]["max"])
    except KeyError as error:
        raise RecordError(f"{path} has no THD row with a max ({error})") from None


# decks and runs

def start_file(folder, root):
    """ngspice start-up file with the kit's compiled device models and the project's model."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise RecordError(f"no compiled device models in {kit}")
    own = [Path(root) / path for path in OSDI]
    for path in own:
        if not path.is_file():
            raise RecordError(f"{path} is missing; run make model")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *(f"osdi {path.resolve()}" for path in [*models, *own])]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def settle_cycles(frequency):
    return max(SETTLE_CYCLES, math.ceil(SETTLE_LEAST_S * frequency))


def deck(corner, parameters, root, gain, frequency, vpp, cycles, steps_per_cycle, title):
    period = 1 / frequency
    source = vpp / gain / 4
    values = " ".join(f"{name}={corner.fit[name]:.10g}" for name in parameters)
    return DECK.format(title=title, header=corner.header.resolve(), cells=corner.header.with_name("cells.spice").resolve(),
                       root=root, options=OPTIONS, setting=GAIN_SETTING[gain], load=corner.load,
                       source=f"{source:.10g}", minus=f"{-source:.10g}", frequency=f"{frequency:.10g}",
                       parameters=values, step=f"{period / steps_per_cycle:.6g}",
                       stop=f"{(settle_cycles(frequency) + cycles) * period:.10g}")


def run(folder, text):
    """One ngspice run in its own folder; returns the differential output against time."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RecordError(f"ngspice ran past {RUN_TIMEOUT_S} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "record.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise RecordError(f"ngspice failed; see {folder / 'record.log'}")
    data = wrdata.read(folder / "record.txt")
    return wrdata.scale(data), wrdata.vector(data, "v(outp)") - wrdata.vector(data, "v(outn)")


def measure(corner, gain, frequency, target, time_s, signal, cycles):
    result = spectrum.thd(time_s, signal, frequency, cycles)
    where = f"{corner}, a gain of {gain:g}, {frequency:g} Hz and {target:g} Vpp"
    if not math.isfinite(result.thd_dbc):
        raise RecordError(f"THD at {where} is not a number")
    vpp = 2 * result.amplitude
    if abs(vpp - target) > OUTPUT_TOLERANCE * target:
        raise RecordError(f"the output at {where} is {vpp:.3f} Vpp, off its target")
    return Point(corner, gain, frequency, target, vpp, result.thd_dbc, result.levels_dbc)


def long_spectrum(time_s, signal, frequency, cycles, points_per_cycle, harmonics=9):
    """Coherent spectrum over the last cycles, in dBc per bin, with its harmonics and its floor."""
    stop = float(time_s[-1])
    _, uniform = spectrum.resample(time_s, signal, stop - cycles / frequency, stop, cycles * points_per_cycle)
    magnitude = np.abs(np.fft.rfft(uniform - uniform.mean())) / uniform.size
    fundamental = magnitude[cycles]
    if fundamental < 1e-9:
        raise RecordError("no signal at the tone frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / fundamental)
    bins = np.arange(magnitude.size)
    tones = (bins % cycles == 0)
    harmonic_levels = {h: float(level[h * cycles]) for h in range(2, harmonics + 1) if h * cycles < magnitude.size}

    # The floor is the median of every bin that holds no harmonic and no DC.
    others = ~tones & (bins > 0)
    if np.count_nonzero(others) < 10:
        raise RecordError("too few bins between the harmonics for a floor")
    spur = int(np.flatnonzero(others)[np.argmax(level[others])])
    return Spectrum(bins * frequency / cycles, level, harmonic_levels, float(np.median(level[others])),
                    float(level[spur]), spur * frequency / cycles, 4 * fundamental, cycles)


class Job(NamedTuple):
    kind: str
    corner: Corner
    gain: float
    frequency: float
    vpp: float


def simulate(job, parameters, root, work):
    if job.kind == "long":
        cycles, steps, points = LONG_CYCLES, LONG_STEPS_PER_CYCLE, LONG_POINTS_PER_CYCLE
    else:
        cycles, steps = MEASURE_CYCLES, STEPS_PER_CYCLE
    label = f"{job.frequency / 1e3:g}khz_{job.vpp:g}vpp"
    folder = work / job.corner.name / f"gain{job.gain:g}" / f"{job.kind}_{label}"
    title = (f"{job.kind}, {job.corner.name}, gain {job.gain:g}, {job.frequency / 1e3:g} kHz, "
             f"{job.vpp:g} Vpp differential output")
    text = deck(job.corner, parameters, root, job.gain, job.frequency, job.vpp, cycles, steps, title)
    started = time.monotonic()
    time_s, signal = run(folder, text)
    elapsed = time.monotonic() - started
    if job.kind == "long":
        return long_spectrum(time_s, signal, job.frequency, cycles, points), elapsed
    return measure(job.corner.name, job.gain, job.frequency, job.vpp, time_s, signal, cycles), elapsed


# signoff runs of the transistors

def signoff_sim(bench, corners, out, log):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", str(out), "-j", "1"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    return done.returncode


# document and plots

def check_plotting():
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        raise RecordError("matplotlib is missing; install doc/requirements.txt") from None


def dbc(value):
    return "not run" if value is None else f"{value:.1f}"


def list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return lines


def status(value, limit, stretch):
    if value is None:
        return "not run"
    if value > limit:
        return "missed"
    if value > stretch:
        return "met, stretch missed"
    return "met, stretch met"


def parameter_rows(corners, settling, agreement):
    fields = [("Gain (dB)", lambda fit: f"{20 * math.log10(fit['gain']):.1f}"),
              ("Dominant pole (kHz)", lambda fit: f"{fit['pole1_hz'] / 1e3:.1f}"),
              ("Second pole pair (MHz)", lambda fit: f"{fit['pole2_hz'] / 1e6:.0f}"),
              ("Slew rate (V/us)", lambda fit: f"{fit['slew_rate'] / 1e6:.1f}"),
              ("Output range, each side (V)", lambda fit: f"{fit['swing_low']:.3f} to {fit['vdd'] - fit['swing_high']:.3f}"),
              ("Half gain, low and high side (V)",
               lambda fit: f"{fit['half_gain_low']:.3f} and {fit['vdd'] - fit['half_gain_high']:.3f}"),
              ("Loss power, low and high side", lambda fit: f"{fit['loss_power_low']:.2f} and {fit['loss_power_high']:.2f}"),
              ("First-stage node pole (kHz)", lambda fit: f"{fit['node_pole_hz'] / 1e3:.0f}"),
              ("Output common mode against VCMO (mV)", lambda fit: f"{fit['cm_offset'] * 1e3:.1f}"),
              ("Output resistance (ohm)", lambda fit: f"{fit['rout']:.0f}")]
    rows = [[label, *(show(corner.fit | {"vdd": corner.vdd}) for corner in corners)] for label, show in fields]
    rows.append(["Load on each output beside the network", *(load_summary(corner.load) for corner in corners)])
    for label, figures, digits in (("Settling time against the transistors (%)", settling, 2),
                                   ("THD against the transistors at 1 Vpp, 250 kHz (dB)", agreement, 1)):
        rows.append([label, *(f"{figures[corner.name]:.{digits}f}" if corner.name in figures else "not read"
                              for corner in corners)])
    return rows


def gain_words(gain):
    return f"a gain of {gain:g}"


def comparison(compared, gain):
    """One sentence on how the model reads against the transistors at one gain."""
    if not compared:
        return []
    spread = (f"by {abs(compared[0]):.1f} dB" if len(compared) == 1 else
              f"by {min(map(abs, compared)):.1f} to {max(map(abs, compared)):.1f} dB over the "
              f"{len(compared)} corners compared")
    side = "lower" if max(compared) < 0 else "higher" if min(compared) > 0 else None
    if side:
        return [f"At {gain_words(gain)} the model reads {side} than the transistors, {spread}."]
    return [f"At {gain_words(gain)} the model reads lower than the transistors at some corners and higher at "
            f"others, {spread}."]


def document(corners, settling, agreement, points, long, transistors, limits, fit_run, thd_run, elapsed_s,
             failed=None):
    limit, stretch = limits
    names = [corner.name for corner in corners]
    by_key = {(point.corner, point.gain, point.frequency_hz, point.target_vpp): point for point in points}
    lines = [
        "Model records",
        "=============",
        "",
        "Generated by ``make model-records``, which runs ``python3 -m lomda.model_records``. Every figure on",
        "this page but the transistors' column of the comparison comes from the Verilog-A model of lomda_ota,",
        "with the parameters that the model bench fitted at each corner to the extracted core in the run",
        f"``{fit_run}`` (its ``spec/model/CORNER/fit.json``).",
        "The model sits in place of lomda_ota in the kit's feedback network (``spice/lomda_feedback.spice``)",
        "at the same corner, with 1 kohm sources at a 0.2 V input common mode, VCMO at half the supply,",
        "the test switches off and the normal-mode load that the model bench used at that corner (listed in",
        "the table below). THD is taken as the thd bench takes it, by a coherent FFT of the differential",
        f"output over the last {MEASURE_CYCLES} whole cycles of the tone after settling, up to the ninth harmonic.",
        "",
        "Every record is taken at both settings of GAIN. The decks' ``gain`` parameter selects the network's",
        "gain-2 string with both Cf units (GAIN low) or its gain-4 string with one Cf unit (GAIN high), and",
        "each source is set to a quarter of the target differential output over the gain, so that both",
        "gains are compared at the same output. For example, 1 Vpp at a gain of 4 takes 62.5 mV peak on",
        "each side.",
        "",
        "The model's distortion comes from the second stage's gain, which falls as each output nears its",
        "rail. The model bench fits that profile at each corner to an open-loop DC sweep of the transistors,",
        "and places it where the transistors have it, in the first-stage node behind the Miller integrator,",
        "whose own pole the bench measures with the outputs held. Beyond it come the tanh slew limit of the",
        "first stage and a sharp limit of each output to its swing, and a clamp holds the dominant node",
        "within twice the output range. The kit's resistors, capacitors and switches of the feedback network",
        "are simulated at the corner.",
        "",
        "Fitted parameters",
        "-----------------",
        "",
        "The model bench fits the op-amp alone, so one fit at each corner serves both gains, and only the",
        "feedback network around it changes with GAIN. The last two rows are the model bench's agreement",
        "figures against the transistors in the same decks, at a gain of 2: the difference of the",
        "closed-loop 1 % settling time, and the difference of THD at 1 Vpp differential output and 250 kHz.",
        "",
        *list_table(["Parameter", *names], parameter_rows(corners, settling, agreement)),
        "",
        "THD at 1 Vpp and 250 kHz",
        "------------------------",
        "",
        f"The specification's limit is {limit:g} dBc at 1 Vpp differential output and 250 kHz, and its",
        f"stretch limit {stretch:g} dBc. The transistors' figure is the thd bench's own, on the whole",
        "circuit with the op-amp core extracted (signoff's table calls the run schematic, because the",
    ]
    if thd_run:
        rows = " and ".join(f"``{row}`` at {gain_words(gain)}" for gain, (row, _) in THD_ROWS.items())
        lines += [f"window stays schematic), from the run ``{thd_run}`` (rows {rows})."]
    else:
        lines.append("window stays schematic). The comparison with the transistors was not run.")
    rows = []
    for gain in GAINS:
        for name in names:
            point = by_key[(name, gain, TONE_HZ, FULL_VPP)]
            theirs = transistors.get(gain, {}).get(name)
            rows.append([name, f"{gain:g}", dbc(point.thd_dbc), status(point.thd_dbc, limit, stretch),
                         dbc(theirs), status(theirs, limit, stretch)])
    lines += ["", *list_table(["Corner", "Gain", "Model (dBc)", "Model status", "Transistors (dBc)",
                               "Transistors status"], rows), ""]
    for gain in GAINS:
        figures = transistors.get(gain, {})
        compared = [by_key[(name, gain, TONE_HZ, FULL_VPP)].thd_dbc - figures[name] for name in names if name in figures]
        lines += comparison(compared, gain)
    if lines[-1]:
        lines.append("")

    for bench, code in (failed or {}).items():
        lines += [f"The signoff run of the {bench} bench ended with status {code}, so its figures above may",
                  "belong to a run that missed a row or failed in part. Its log is beside that run.", ""]

    misses = [point for point in points if point.thd_dbc > limit]
    lines += ["Missed limits", "-------------", ""]
    if misses:
        lines.append(f"These points of the sweeps read worse than the specification's {limit:g} dBc. The limit")
        lines.append("applies at 1 Vpp and 250 kHz alone, and the other points are shown against it for scale.")
        misses.sort(key=lambda point: (point.gain, names.index(point.corner), point.frequency_hz, point.target_vpp))
        lines += ["", *list_table(["Corner", "Gain", "Frequency (kHz)", "Output (Vpp)", "THD (dBc)"],
                                  [[point.corner, f"{point.gain:g}", f"{point.frequency_hz / 1e3:g}",
                                    f"{point.target_vpp:g}", dbc(point.thd_dbc)] for point in misses]), ""]
    else:
        lines += [f"No point of either sweep reads worse than the specification's {limit:g} dBc.", ""]

    lines += ["THD against frequency", "---------------------", ""]
    for gain in GAINS:
        rows = [[f"{frequency / 1e3:g}", *(dbc(by_key[(name, gain, frequency, FULL_VPP)].thd_dbc) for name in names)]
                for frequency in FREQUENCIES_HZ]
        lines += [f"At 1 Vpp differential output and {gain_words(gain)} (dBc).", "",
                  *list_table(["Frequency (kHz)", *names], rows), ""]
    lines += ["In the plot, a gain of 2 is drawn solid and a gain of 4 dashed.", "",
              ".. image:: plots/model_thd_frequency.png", ""]

    lines += ["THD against amplitude", "---------------------", "",
              "The output column is the target, set by the source amplitude through the nominal gain.", ""]
    for gain in GAINS:
        rows = [[f"{vpp:g}", *(dbc(by_key[(name, gain, TONE_HZ, vpp)].thd_dbc) for name in names)]
                for vpp in AMPLITUDES_VPP]
        lines += [f"At 250 kHz and {gain_words(gain)} (dBc).", "", *list_table(["Output (Vpp)", *names], rows), ""]
    lines += [".. image:: plots/model_thd_amplitude.png", ""]

    lines += ["Long spectrum", "-------------", ""]
    if not long:
        lines += [f"The long spectrum at {LONG_CORNER} was not run, because {LONG_CORNER} was not among the corners.", "",
                  f"The whole target took {elapsed_s / 60:.1f} minutes."]
        return "\n".join(lines) + "\n"
    gains = [gain for gain in GAINS if gain in long]
    first = long[gains[0]]
    harmonic_rows = [[f"{h}", *(dbc(long[gain].harmonics_dbc.get(h)) for gain in gains)] for h in first.harmonics_dbc]
    lines += [
        f"A tone of 250 kHz at 1 Vpp at {LONG_CORNER} and "
        f"{gain_words(gains[0]) if len(gains) == 1 else 'gains of ' + ' and '.join(f'{g:g}' for g in gains)},",
        f"{first.cycles} whole cycles after settling, sampled coherently at {LONG_POINTS_PER_CYCLE} points a cycle "
        "with no window,",
        "so each harmonic falls in one bin. The floor is the median of every bin that holds no harmonic.",
        "It is the simulator's own error (the transient's time steps and the resampling onto a uniform",
        "grid), since ngspice's devices are silent in transient. A harmonic near the floor is not resolved.",
        "The skirt around the tone is what is left of the start-up transient. The plot has a panel for",
        "each gain.",
        "",
        *list_table(["Harmonic", *(f"Gain {gain:g} (dBc)" for gain in gains)], harmonic_rows),
        "",
    ]
    for gain in gains:
        record = long[gain]
        lines += [f"At {gain_words(gain)} the floor is {record.floor_dbc:.1f} dBc a bin, and the highest bin",
                  f"between the harmonics is {record.spur_dbc:.1f} dBc at {record.spur_hz / 1e3:.2f} kHz. "
                  f"The measured output is {record.vpp:.3f} Vpp.", ""]
    lines += [".. image:: plots/model_spectrum.png", "", f"The whole target took {elapsed_s / 60:.1f} minutes."]
    return "\n".join(lines) + "\n"


def plots(corners, points, long, limits, folder, fit_run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    limit, stretch = limits
    by_key = {(point.corner, point.gain, point.frequency_hz, point.target_vpp): point for point in points}
    names = [corner.name for corner in corners]
    folder.mkdir(parents=True, exist_ok=True)
    subtitle = f"model, with the parameters fitted at each corner in {fit_run}"
    styles = dict(zip(GAINS, ("-", "--")))
    colours = {name: f"C{index}" for index, name in enumerate(names)}

    def finish(axes, title, path):
        axes.axhline(limit, color="black", linewidth=1, label=f"limit {limit:g} dBc")
        axes.axhline(stretch, color="black", linewidth=1, linestyle=":", label=f"stretch {stretch:g} dBc")
        handles, _ = axes.get_legend_handles_labels()
        handles += [Line2D([], [], color="grey", linestyle=styles[gain], label=f"gain {gain:g}") for gain in GAINS]
        axes.set_ylabel("THD (dBc)")
        axes.set_title(f"{title}\n{subtitle}", fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
        axes.figure.tight_layout()
        axes.figure.savefig(folder / path, dpi=90)
        plt.close(axes.figure)

    # THD against frequency and amplitude
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for gain in GAINS:
        for name in names:
            axes.semilogx([f / 1e3 for f in FREQUENCIES_HZ],
                          [by_key[(name, gain, f, FULL_VPP)].thd_dbc for f in FREQUENCIES_HZ],
                          color=colours[name], linestyle=styles[gain], marker="o", markersize=3,
                          label=name if gain == GAINS[0] else None)
    axes.set_xlabel("Frequency (kHz)")
    finish(axes, "THD at 1 Vpp against frequency", "model_thd_frequency.png")

    figure, axes = plt.subplots(figsize=(7, 3.8))
    for gain in GAINS:
        for name in names:
            axes.plot(AMPLITUDES_VPP, [by_key[(name, gain, TONE_HZ, vpp)].thd_dbc for vpp in AMPLITUDES_VPP],
                      color=colours[name], linestyle=styles[gain], marker="o", markersize=3,
                      label=name if gain == GAINS[0] else None)
    axes.set_xlabel("Differential output (Vpp)")
    finish(axes, "THD at 250 kHz against amplitude", "model_thd_amplitude.png")

    # long spectrum, one panel a gain
    if not long:
        return
    gains = [gain for gain in GAINS if gain in long]
    figure, panels = plt.subplots(len(gains), 1, figsize=(6, 2.2 + 1.8 * len(gains)), sharex=True, squeeze=False)
    for gain, axes in zip(gains, panels[:, 0]):
        record = long[gain]
        axes.plot(record.frequency_hz[1:] / 1e6, record.level_dbc[1:], linewidth=0.6, label=f"gain {gain:g}")
        axes.axhline(record.floor_dbc, color="grey", linestyle=":", linewidth=1,
                     label=f"floor {record.floor_dbc:.0f} dBc")
        axes.set_ylabel("Level (dBc per bin)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    panels[-1, 0].set_xlabel("Frequency (MHz)")
    panels[0, 0].set_title(f"Spectrum at 250 kHz and 1 Vpp, {long[gains[0]].cycles} cycles\n"
                           f"model, with the parameters fitted at {LONG_CORNER} in {fit_run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "model_spectrum.png", dpi=90)
    plt.close(figure)


# main

def jobs(corners):
    found = []
    for gain in GAINS:
        for corner in corners:
            for frequency in FREQUENCIES_HZ:
                found.append(Job("frequency", corner, gain, frequency, FULL_VPP))
            for vpp in AMPLITUDES_VPP:
                if vpp != FULL_VPP:
                    found.append(Job("amplitude", corner, gain, TONE_HZ, vpp))

    # the long runs go first, so that the sweeps fill in around them
    long = [Job("long", corner, gain, TONE_HZ, FULL_VPP)
            for gain in LONG_GAINS for corner in corners if corner.name == LONG_CORNER]
    return [*long, *found]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomda.model_records")
    parser.add_argument("--work", type=Path, default=Path("build/model_records"))
    parser.add_argument("--doc", type=Path, default=Path("doc/model_records.rst"))
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--fit-run", type=Path, help="an earlier model bench run to read in place of a new one")
    parser.add_argument("--thd-run", type=Path, help="an earlier thd bench run to read in place of a new one")
    parser.add_argument("--no-thd", action="store_true", help="leave out the transistors' thd bench")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners, all five unless given")
    args = parser.parse_args(argv)
    corner_names = [name for name in args.corners.split(",") if name]
    unknown = [name for name in corner_names if name not in CORNERS]
    if unknown or not corner_names:
        raise RecordError(f"unknown corners: {', '.join(unknown) or 'none given'}")
    started = time.monotonic()
    root = Path.cwd().resolve()
    limits = thd_limits(LIMITS)
    parameters = model_parameters(MODEL_SOURCE)
    args.work.mkdir(parents=True, exist_ok=True)

    # The fit and the thd bench run side by side, one simulation each.
    fit_run = args.fit_run or args.work / "fit"
    thd_run = None if args.no_thd else (args.thd_run or args.work / "thd")
    # A run that ends non-zero but leaves every figure may only have missed a row, so its records
    # are still written and the target fails after them.
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {}
        if not args.fit_run:
            runs["model"] = pool.submit(signoff_sim, "model", corner_names, fit_run, args.work / "fit.log")
        if thd_run and not args.thd_run:
            runs["thd"] = pool.submit(signoff_sim, "thd", corner_names, thd_run, args.work / "thd.log")
        ended = {bench: future.result() for bench, future in runs.items()}
    failed = {bench: code for bench, code in ended.items() if code}
    for bench, code in failed.items():
        print(f"model_records: signoff sim of the {bench} bench ended with status {code}", file=sys.stderr)

    corners = [read_corner(fit_run / "spec" / "model" / name, parameters) for name in corner_names]
    for name, corner in zip(corner_names, corners):
        if corner.name != name:
            raise RecordError(f"the header of {name} names the corner {corner.name}")
    settling = read_values(fit_run / "spec" / "values.csv", "model_settling")
    agreement = read_values(fit_run / "spec" / "values.csv", "model_thd_error")
    for row, figures in (("settling", settling), ("THD", agreement)):
        missing = [name for name in corner_names if name not in figures]
        if missing:
            raise RecordError(f"the model bench run has no {row} figure at {', '.join(missing)}")
    transistors = {gain: {} for gain in GAINS}
    if thd_run:
        for gain, (row, setting) in THD_ROWS.items():
            transistors[gain] = read_values(thd_run / "spec" / "values.csv", row, setting)
            missing = [name for name in corner_names if name not in transistors[gain]]
            if missing:
                raise RecordError(f"the thd run has no {row} figure at {', '.join(missing)}")

    # model runs, two at a time, once the plots can be drawn
    check_plotting()
    start_file(args.work / "init", root)
    os.environ["SPICE_USERINIT_DIR"] = str((args.work / "init").resolve())
    work = args.work / "runs"
    points, long = [], {}
    with concurrent.futures.ThreadPoolExecutor(NGSPICE_RUNS) as pool:
        futures = {pool.submit(simulate, job, parameters, root, work): job for job in jobs(corners)}
        failures = []
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                result, elapsed = future.result()
            except (RecordError, ValueError, OSError) as error:
                failures.append(f"{job.corner.name} gain {job.gain:g} {job.kind} {job.frequency:g} Hz "
                                f"{job.vpp:g} Vpp: {error}")
                continue
            if job.kind == "long":
                long[job.gain] = result
                print(f"long spectrum {job.corner.name}, gain {job.gain:g}: floor {result.floor_dbc:.1f} dBc "
                      f"({elapsed:.0f} s)", flush=True)
            else:
                points.append(result)
                print(f"{result.corner} gain {result.gain:g} {result.frequency_hz / 1e3:g} kHz "
                      f"{result.target_vpp:g} Vpp: THD {result.thd_dbc:.1f} dBc ({elapsed:.0f} s)", flush=True)
    if failures:
        raise RecordError("model runs failed:\n  " + "\n  ".join(failures))

    elapsed = time.monotonic() - started
    plots(corners, points, long, limits, args.plots, fit_run)
    args.doc.write_text(document(corners, settling, agreement, points, long, transistors, limits, fit_run,
                                 thd_run if thd_run else None, elapsed, failed))
    print(f"model records: {len(points)} points, written to {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, ValueError, KeyError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)

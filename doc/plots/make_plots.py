#!/usr/bin/env python3
"""Datasheet plots from the runs, with the core extracted, that `make plots` leaves in build/plots."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lomda import spectrum, wrdata  # noqa: E402

RUNS = Path("build/plots")
OUT = Path("doc/plots")
RUN = ""
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"


def run_file(bench, name, corner="tt"):
    return RUNS / bench / "spec" / bench / corner / name


def gain4_file(bench, name, corner="tt", folder=None):
    """A file of the run with GAIN high, whose folder signoff names after the gain parameter."""
    found = sorted((RUNS / (folder or bench) / "spec" / bench).glob(f"{corner}_gain_1*/{name}"))
    if len(found) != 1:
        raise SystemExit(f"make_plots: {len(found)} runs with GAIN high hold {bench} {name} at {corner}")
    return found[0]


def printed(path, name):
    """Every value that a run printed or measured under one name, in order."""
    if not path.is_file():
        raise SystemExit(f"make_plots: no {path}")
    values = [float(match[1]) for match in re.finditer(rf"^{name}\s*=\s*{NUMBER}", path.read_text(), re.MULTILINE)]
    if not values:
        raise SystemExit(f"make_plots: {path} prints no {name}")
    return values


def footer(figure):
    figure.text(0.99, 0.01, RUN, fontsize=6, color="gray", ha="right", va="bottom")


def loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    curves = []
    for gain, dm_path, cm_path in ((2, run_file("ac", "ac_dm.txt"), run_file("ac", "ac_cm.txt")),
                                   (4, gain4_file("ac", "ac_dm.txt"), gain4_file("ac", "ac_cm.txt"))):
        dm, cm = wrdata.read(dm_path), wrdata.read(cm_path)
        if gain == 2:
            curves.append(("open-loop gain", dm, dm["a_ol"], "-"))
        curves.append((f"differential loop, gain {gain}", dm, dm["t_dm"], "-" if gain == 2 else "--"))
        curves.append((f"common-mode loop, gain {gain}", cm, cm["t_cm"], "-" if gain == 2 else "--"))
    for label, data, values, style in curves:
        frequency = wrdata.scale(data)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(values)), style, label=label, linewidth=1)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(values))), style, label=label, linewidth=1)
    magnitude.axhline(0, color="gray", linewidth=0.5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-40, 80)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 10)
    figure.suptitle("Lomda loop gains at gains of 2 and 4, extracted core, tt", fontsize=10)
    figure.tight_layout()
    footer(figure)
    figure.savefig(OUT / "loop_gain.png", dpi=90)


def distortion():
    figure, axis = plt.subplots(figsize=(6, 3))
    title = []
    for gain, path, marker in ((2, run_file("thd", "thd.txt"), "o-"), (4, gain4_file("thd", "thd.txt"), "s--")):
        data = wrdata.read(path)
        time = wrdata.scale(data)
        result = spectrum.thd(time, data["v(outp)"] - data["v(outn)"], 250e3, 4)
        grid, uniform = spectrum.resample(time, data["v(outp)"] - data["v(outn)"], time[-1] - 16e-6, time[-1], 4 * 256)
        levels = np.abs(np.fft.rfft(uniform)) / len(uniform) * 2
        frequency = np.arange(len(levels)) * 250e3 / 4
        axis.plot(frequency[1:60] / 1e6, 20 * np.log10(levels[1:60] / levels[4] + 1e-12), marker, markersize=3,
                  linewidth=0.8, label=f"gain {gain}: THD {result.thd_dbc:.1f} dBc")
        title.append(result.thd_dbc)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.legend(fontsize=8)
    axis.set_title("1 Vpp differential at 250 kHz, gains of 2 and 4, extracted core, tt", fontsize=10)
    figure.tight_layout()
    footer(figure)
    figure.savefig(OUT / "thd_spectrum.png", dpi=90)


def startup():
    data = wrdata.read(run_file("startup", "startup.txt"))
    time = wrdata.scale(data) * 1e6
    figure, axis = plt.subplots(figsize=(6, 3))
    for copy, label in ((1, "1 us ramp"), (2, "10 us ramp"), (3, "outputs start at VDD")):
        axis.plot(time, (data[f"v(outp{copy})"] + data[f"v(outn{copy})"]) / 2, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output common mode (V)")
    axis.legend(fontsize=8)
    axis.set_title("Start-up, extracted core, tt", fontsize=10)
    figure.tight_layout()
    footer(figure)
    figure.savefig(OUT / "startup.png", dpi=90)


def offset():
    samples = sorted((RUNS / "offset/spec/offset").glob("tt_sample_*"))
    if len(samples) != 50:
        raise SystemExit(f"make_plots: {len(samples)} offset samples, expected 50")
    values = np.array([printed(sample / "run.log", "vos_mv")[-1] for sample in samples])
    mean, sigma = values.mean(), values.std(ddof=1)
    width = 0.25
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.hist(values, bins=np.arange(-3, 3.01, width), color="tab:blue", edgecolor="white")
    offsets = np.linspace(-3, 3, 301)
    density = len(values) * width / (sigma * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((offsets - mean) / sigma) ** 2)
    axis.plot(offsets, density, color="tab:orange", linewidth=1)
    rows = locked()[1]
    axis.text(0.02, 0.95, f"sigma {sigma:.2f} mV (limit {rows['offset_sigma']['max']:g} mV, "
              f"stretch {rows['offset_sigma_stretch']['max']:g} mV)\nmean {mean:.2f} mV",
              transform=axis.transAxes, fontsize=7, va="top")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Input offset, 50 fixed-seed mismatch samples, extracted core, tt", fontsize=10)
    figure.tight_layout()
    footer(figure)
    figure.savefig(OUT / "offset_histogram.png", dpi=90)
    return sigma


def locked():
    """Corners and rows of the specification, from the locked limits."""
    limits = tomllib.loads(Path("signoff/lomda.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}, {row["name"]: row for row in limits["spec"]}


def paired_bars(axis, first, second, labels, lift):
    corners, _ = locked()
    place = np.arange(len(CORNERS))
    for shift, values, label in ((-0.18, first, labels[0]), (0.18, second, labels[1])):
        axis.bar(place + shift, values, 0.36, label=label)
        for x, value in zip(place + shift, values):
            axis.text(x, value + lift, f"{value:.2f}", ha="center", fontsize=7)
    axis.set_xticks(place, [f"{name}\n{corners[name]['vdd']:g} V, {corners[name]['temp']:g} C" for name in CORNERS],
                    fontsize=8)


def screen():
    plus = [printed(run_file("screen", "command.log", corner), "trip_plus_mv")[-1] for corner in CORNERS]
    minus = [printed(run_file("screen", "command.log", corner), "trip_minus_mv")[-1] for corner in CORNERS]
    row = locked()[1]["screen_trip"]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.axhspan(row["min"], row["max"], color="tab:green", alpha=0.1,
                 label=f"limit, {row['min']:g} to {row['max']:g} mV")
    paired_bars(axis, plus, minus, ("positive offset", "negative offset"), 0.1)
    axis.set_ylim(0, 1.25 * row["max"])
    axis.set_ylabel("input-referred trip (mV)")
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.set_title("Screen trip at the five corners, both signs, extracted core, no mismatch", fontsize=10)
    figure.tight_layout()
    footer(figure)
    figure.savefig(OUT / "screen_trip.png", dpi=90)
    return plus, minus


def supply():
    normal = [-1000 * printed(run_file("supply", "run.log", corner), "idd_normal")[-1] for corner in CORNERS]
    test = [-1000 * printed(run_file("supply", "run.log", corner), "idd_test")[-1] for corner in CORNERS]
    row = locked()[1]["supply_current"]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.axhline(row["max"], color="gray", linestyle="--", linewidth=0.8, label=f"limit at tt, {row['max']:g} mA")
    paired_bars(axis, normal, test, ("normal mode", "test mode"), 0.04)
    axis.set_ylim(0, 1.25 * row["max"])
    axis.set_ylabel("mean supply current (mA)")
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.set_title("Supply current at the five corners, 20 MHz clock, extracted core", fontsize=10)
    figure.tight_layout()
    footer(figure)
    figure.savefig(OUT / "supply_current.png", dpi=90)
    return normal, test


def noise():
    figures = {}
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        ratio = printed(run_file("noise", "run.log", corner), "rppd_noise_ratio")[-1]
        # the kit's rppd has been seen silent in .noise, which would read low
        if not 0.95 < ratio < 1.05:
            raise SystemExit(f"make_plots: rppd noise at {corner} is {ratio:.3f} of an ideal resistor's")
        data = wrdata.read(run_file("noise", "noise.txt", corner))
        axis.loglog(wrdata.scale(data), data["onoise_spectrum"] * 1e9, label=corner,
                    linewidth=1.6 if corner == "tt" else 0.9)
        figures[corner] = {name: printed(run_file("noise", "run.log", corner), name)[-1]
                           for name in ("out_density_nv", "in_density_nv", "out_rms_uv", "in_rms_uv")}
    data = wrdata.read(gain4_file("noise", "noise.txt", folder="noise_gain4"))
    axis.loglog(wrdata.scale(data), data["onoise_spectrum"] * 1e9, "k--", label="tt, gain 4", linewidth=1.2)
    figures["tt, gain 4"] = {name: printed(gain4_file("noise", "run.log", folder="noise_gain4"), name)[-1]
                             for name in ("out_density_nv", "in_density_nv", "out_rms_uv", "in_rms_uv")}
    tt = figures["tt"]
    axis.axvspan(10e3, 2e6, color="gray", alpha=0.08)
    axis.text(0.98, 0.95, f"tt at 250 kHz: {tt['out_density_nv']:.1f} nV/rtHz at the output, "
              f"{tt['in_density_nv']:.1f} at the input\n10 kHz to 2 MHz (shaded): {tt['out_rms_uv']:.1f} uV rms "
              f"at the output", transform=axis.transAxes, fontsize=7, ha="right", va="top")
    axis.set_yticks([20, 50, 100, 200, 500, 1000], ["20", "50", "100", "200", "500", "1000"])
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Differential output noise at the five corners at a gain of 2, and at tt at 4,\n"
                   ".noise estimate with the window off, extracted core", fontsize=9)
    figure.tight_layout()
    footer(figure)
    figure.savefig(OUT / "output_noise.png", dpi=90)
    return figures


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "make plots, outside a git checkout"
    return f"make plots at commit {commit}" + (" with local changes" if changed else "")


def main():
    global RUNS, RUN
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", type=Path, default=RUNS, help="folder of the benches' runs")
    parser.add_argument("--run", help="run named in each plot's footer (default: this checkout's commit)")
    args = parser.parse_args()
    RUNS, RUN = args.runs, args.run or revision()

    loop_gain()
    distortion()
    startup()
    sigma = offset()
    plus, minus = screen()
    normal, test = supply()
    figures = noise()
    normal_gain4 = -1000 * printed(gain4_file("supply", "run.log", folder="supply_gain4"), "idd_normal")[-1]
    test_gain4 = -1000 * printed(gain4_file("supply", "run.log", folder="supply_gain4"), "idd_test")[-1]

    print(f"offset sigma at tt: {sigma:.3f} mV over 50 samples")
    for corner, up, down, idle, screening in zip(CORNERS, plus, minus, normal, test):
        print(f"{corner}: screen trip {up:.2f} / {down:.2f} mV, supply {idle:.3f} mA normal, {screening:.3f} mA test")
    print(f"tt with GAIN high: supply {normal_gain4:.3f} mA normal, {test_gain4:.3f} mA test")
    for corner, values in figures.items():
        print(f"{corner}: noise {values['out_density_nv']:.1f} nV/rtHz out, {values['in_density_nv']:.1f} in at 250 kHz, "
              f"{values['out_rms_uv']:.1f} uV rms out, {values['in_rms_uv']:.1f} in, 10 kHz to 2 MHz")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from the runs at tt, with the core extracted, that `make plots` leaves in build/signoff."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lomda import spectrum, wrdata  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc/plots")


def run_file(bench, name):
    return RUNS / f"lomda.sim.{bench}" / "spec" / bench / "tt" / name


def loop_gain():
    dm, cm = wrdata.read(run_file("ac", "ac_dm.txt")), wrdata.read(run_file("ac", "ac_cm.txt"))
    frequency = wrdata.scale(dm)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for label, values in (("open-loop gain", dm["a_ol"]), ("differential loop", dm["t_dm"]), ("common-mode loop", cm["t_cm"])):
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(values)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(values))), label=label)
    magnitude.axhline(0, color="gray", linewidth=0.5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-40, 80)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 10)
    figure.suptitle("Lomda loop gains, extracted core, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "loop_gain.png", dpi=90)


def distortion():
    data = wrdata.read(run_file("thd", "thd.txt"))
    time = wrdata.scale(data)
    result = spectrum.thd(time, data["v(outp)"] - data["v(outn)"], 250e3, 4)
    grid, uniform = spectrum.resample(time, data["v(outp)"] - data["v(outn)"], time[-1] - 16e-6, time[-1], 4 * 256)
    levels = np.abs(np.fft.rfft(uniform)) / len(uniform) * 2
    frequency = np.arange(len(levels)) * 250e3 / 4
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(frequency[1:60] / 1e6, 20 * np.log10(levels[1:60] / levels[4] + 1e-12), "o-", markersize=3)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.set_title(f"1 Vpp differential at 250 kHz, extracted core, tt: THD {result.thd_dbc:.1f} dBc", fontsize=10)
    figure.tight_layout()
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
    figure.savefig(OUT / "startup.png", dpi=90)


if __name__ == "__main__":
    loop_gain()
    distortion()
    startup()

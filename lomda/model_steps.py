"""Generator of the recorded steps in tests/cases/model_step_*.txt (python3 -m lomda.model_steps)."""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lomda import netlist, wrdata

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "model_steps"
CASES = ROOT / "tests" / "cases"
FEEDBACK = ROOT / "spice" / "lomda_feedback.spice"
TARGETS = {"under": 0.8, "over": 1.2}
TOLERANCE = 0.02
SAMPLE = 0.2e-9
ITERATIONS = 14
# a capacitor line and its two sides, each with its unit suffix if it has one
SIDES = r" (w|l)=([\d.e+-]+)(u?) (w|l)=([\d.e+-]+)(u?)"
# every Cf unit, the one straight across and the one switched in with the gain-2 string
FEEDBACK_CAPACITOR = re.compile(r"^(xcf2?[pn] \S+ \S+ cap_cmim)" + SIDES, re.M | re.I)
FEEDBACK_UNITS = 4
MILLER_CAPACITOR = re.compile(r"^(X\S+ d1[pn] xoutput_z[pn] cap_cmim)" + SIDES, re.M)


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def scaled_area(text, pattern, capacitor, kind, units=2):
    """Text with the capacitors that pattern finds scaled in area; there must be exactly units of them."""
    side = capacitor ** 0.5

    def one(match):
        return (f"{match[1]} {match[2]}={float(match[3]) * side:.5g}{match[4]} "
                f"{match[5]}={float(match[6]) * side:.5g}{match[7]}")

    text, count = pattern.subn(one, text)
    if count != units:
        raise RuntimeError(f"found {count} {kind} capacitors, not {units}")
    return text


def scaled(text, capacitor):
    """Feedback network text with every feedback capacitor unit scaled in area."""
    return scaled_area(text, FEEDBACK_CAPACITOR, capacitor, "feedback", FEEDBACK_UNITS)


def miller_scaled(text, capacitor):
    """Extracted core with both Miller capacitors scaled in area."""
    return scaled_area(text, MILLER_CAPACITOR, capacitor, "Miller")


def miller_runs(folder, init, core, scales):
    """The whole bench on copies of the core with Cc stepped, with the feedback network as drawn."""
    for scale in scales:
        copy = WORK / f"cc{scale:.3f}"
        copy.mkdir(parents=True, exist_ok=True)
        (copy / "cells.spice").write_text(miller_scaled(core, scale))
        environment(folder, copy / "cells.spice", copy / "run", init)
        done = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, capture_output=True, text=True)
        (copy / "bench.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise RuntimeError(f"the model bench failed with Cc x {scale}; see {copy / 'bench.log'}")
        print(f"Cc x {scale}:", flush=True)
        print(done.stdout, end="")


def reference_run():
    """Header and netlist of the model bench's own run at tt."""
    out = WORK / "reference"
    done = subprocess.run(["signoff", "sim", "signoff/lomda.toml", "model", "--corner", "tt", "--samples", "0",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    (WORK / "reference.log").write_text(done.stdout + done.stderr)
    folder = out / "spec" / "model" / "tt"
    if done.returncode or not (folder / "header.spice").exists():
        raise RuntimeError(f"the model bench did not run at tt; see {WORK / 'reference.log'}")
    return folder, out / "spice"


def copy_folder(capacitor):
    return WORK / f"cf{capacitor:.4f}"


def make_copy(core, capacitor):
    """Extracted core and a scaled feedback network in one netlist of the copy's own.

    The bench adds a level from spice/ only where the netlist lacks one of its subcircuits, so
    the scaled lomda_feedback placed beside the core is the one that every run of the copy uses.
    """
    copy = copy_folder(capacitor)
    copy.mkdir(parents=True, exist_ok=True)
    path = copy / "cells.spice"
    path.write_text(core.rstrip("\n") + "\n\n" + scaled(FEEDBACK.read_text(), capacitor))
    return path


def environment(folder, netlist_path, run, init):
    run.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist_path),
                      SIGNOFF_DIR=str(run), SIGNOFF_VDD="1.2", SPICE_USERINIT_DIR=str(init))


def transistor_overshoot(module, folder, init, core, capacitor):
    path = make_copy(core, capacitor)
    environment(folder, path, path.parent / "run", init)
    levels = netlist.missing_levels(path.read_text(), module.LEVELS)
    if any("lomda_feedback" in netlist.subcircuits(level) for level in levels):
        raise RuntimeError("the copy's feedback network is not the one the bench would use")
    amplifier = module.TRANSISTORS.format(inp="sump", inn="sumn", outp="outp", outn="outn", sensep="outp",
                                          sensen="outn")
    _, data = module.closed_step(path.parent / "run", "transistors", levels, amplifier)
    return module.measure_step(data).overshoot_pct


def search(module, folder, init, core, target, low, high):
    """Feedback capacitor scale at which the transistors overshoot by target percent.

    Less feedback capacitance leaves more of the input pole in the loop, so more overshoot.
    """
    for _ in range(ITERATIONS):
        middle = (low * high) ** 0.5
        overshoot = transistor_overshoot(module, folder, init, core, middle)
        print(f"  Cf x {middle:.4f}: overshoot {overshoot:.3f} %", flush=True)
        if abs(overshoot - target) < TOLERANCE:
            return middle
        if overshoot > target:
            low = middle
        else:
            high = middle
    raise RuntimeError(f"no feedback capacitor scale in {ITERATIONS} steps gives {target} % overshoot")


def record(name, capacitor, target):
    """Write the transistors' and the model's step of one copy as a small text file."""
    run = copy_folder(capacitor) / "run"
    time = np.arange(0, float(bench().STEP_STOP), SAMPLE)
    columns = []
    for side in ("transistors", "model"):
        data = wrdata.read(run / f"{side}_step.txt")
        signal = wrdata.vector(data, "v(outp)") - wrdata.vector(data, "v(outn)")
        columns.append(1e3 * np.interp(time, wrdata.scale(data), signal))
    lines = [f"# generated by python3 -m lomda.model_steps: extracted core at tt, feedback capacitors "
             f"x {capacitor:.4f} (area), aimed at {target} % overshoot of the transistors",
             "# time_ns transistors_mv model_mv"]
    lines += [f"{t * 1e9:.1f} {a:.5f} {b:.5f}" for t, a, b in zip(time, *columns)]
    (CASES / f"model_step_{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--low", type=float, default=0.4, help="least feedback capacitor scale searched")
    parser.add_argument("--high", type=float, default=0.8, help="largest feedback capacitor scale searched")
    parser.add_argument("--miller", type=float, nargs="+", metavar="SCALE",
                        help="run the bench with the Miller capacitors scaled in area instead, and record nothing")
    args = parser.parse_args()

    WORK.mkdir(parents=True, exist_ok=True)
    folder, init = reference_run()
    core = (folder / "cells.spice").read_text()
    if args.miller:
        miller_runs(folder, init, core, args.miller)
        return
    module = bench()
    for name, target in TARGETS.items():
        print(f"{name}: {target} % overshoot", flush=True)
        capacitor = search(module, folder, init, core, target, args.low, args.high)

        # the whole bench on the copy, fit and model included
        copy = copy_folder(capacitor)
        environment(folder, copy / "cells.spice", copy / "run", init)
        done = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, capture_output=True, text=True)
        (copy / "bench.log").write_text(done.stdout + done.stderr)
        print(done.stdout, end="")
        if done.returncode:
            raise RuntimeError(f"the model bench failed on the copy; see {copy / 'bench.log'}")
        record(name, capacitor, target)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model_steps: {error}", file=sys.stderr)
        sys.exit(1)

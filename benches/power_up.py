"""Screen with TEST held high through the supply ramp: a part with 10 mV of offset fails and one with none passes."""

import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import screen  # noqa: E402

OFFSET_MV = 10.0
# The supply ramps in 1 us and the tester releases RST_N 100 ns after VDD is in range, so the
# lockout of 128 clocks is all that keeps the decisions off the outputs' start-up.
SUPPLY = "vdd vdd 0 pwl(0 0 1u {vdd})"
RESET = "vrst rst_s 0 pwl(0 0 1.1u 0 1.101u {vdd})"
STOP = 10.6e-6


def screen_after_ramp(folder, devices, levels, offset_mv):
    """PASS and DONE levels at the end of one power-up screen."""
    values = screen.sequence(folder, devices, levels, offset_mv, ("pass_v", "done_v"), supply=SUPPLY,
                             reset=RESET, stop=STOP, measures=())
    return values["pass_v"], values["done_v"]


def main():
    devices, levels = screen.load_part()
    base = Path(os.environ["SIGNOFF_DIR"])
    offsets = {"offset": OFFSET_MV, "clean": 0.0}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        levels_at = dict(zip(offsets, pool.map(
            lambda name: screen_after_ramp(base / name, devices, levels, offsets[name]), offsets)))

    high = 0.8 * float(os.environ["SIGNOFF_VDD"])
    errors = 0
    for name, (pass_level, done_level) in levels_at.items():
        print(f"pass_{name}_v = {pass_level:.4g}")
        print(f"done_{name}_v = {done_level:.4g}")
        errors += (pass_level > high) != (name == "clean")
        errors += done_level < high
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)

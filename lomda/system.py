"""Gain, common mode and screen verdict of the system bench (python3 -m lomda.system)."""

import os
import sys

import numpy as np

from lomda import post, sine

TONE = 250e3
TONE_WINDOW = (4e-6, 12e-6)
VERDICT_TIME = 14.95e-6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = 4.0 if post.gain_setting() else 2.0
    data = post.load("system.txt")
    time = post.wrdata.scale(data)
    outp, outn = post.real(data, "v(outp)"), post.real(data, "v(outn)")
    source = post.real(data, "v(inp_s)") - post.real(data, "v(inn_s)")
    if time[-1] < VERDICT_TIME:
        raise ValueError(f"the record ends at {time[-1]:g} s, before the verdict")

    # closed-loop gain over two whole cycles of the tone
    window = time <= TONE_WINDOW[1]
    cycles = round((TONE_WINDOW[1] - TONE_WINDOW[0]) * TONE)
    gain, _ = sine.gain(time[window], source[window], (outp - outn)[window], TONE, cycles)

    # output common mode over the same cycles
    inside = (time >= TONE_WINDOW[0]) & window
    common = np.mean(((outp + outn) / 2)[inside])
    common_error = common - vdd / 2

    pass_level = np.interp(VERDICT_TIME, time, post.real(data, "v(pass)"))
    done_level = np.interp(VERDICT_TIME, time, post.real(data, "v(done)"))

    errors = sum([abs(gain - target) > 0.025 * target, abs(common_error) > 0.020,
                  pass_level < 0.8 * vdd, done_level < 0.8 * vdd])
    print(f"gain = {gain:.6g}")
    print(f"cm_error_mv = {1000 * common_error:.4g}")
    print(f"pass_v = {pass_level:.4g}")
    print(f"done_v = {done_level:.4g}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)

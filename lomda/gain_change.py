"""Settling after each GAIN edge and the outputs' distance from the rails (python3 -m lomda.gain_change)."""

import os
import sys

import numpy as np

from lomda import post

INPUT = 0.125
# GAIN edge, the gain it selects, and the end of its segment
EDGES = ((3e-6, 4.0, 6e-6), (6e-6, 2.0, 9e-6))
BAND = 0.01
# the level each segment settles to is its last 200 ns, which must lie within 2.5 % of the gain
FINAL = 200e-9
GAIN_TOLERANCE = 0.025
# start-up from the operating point and the sequencer's reset are left out of the rail margin
RAIL_FROM = 1e-6


def settle_time(time, difference, edge, end):
    """Time from edge until difference stays within BAND of its level at the segment's end."""
    segment = (time >= edge) & (time <= end)
    final = np.mean(difference[segment & (time >= end - FINAL)])
    outside = np.nonzero(segment & (np.abs(difference - final) > BAND * abs(final)))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if time[last] >= end - FINAL:
        raise ValueError(f"the output is still moving at {time[last]:.3g} s, before the next edge")
    return time[last + 1] - edge, final


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = post.load("gain_change.txt")
    time = post.wrdata.scale(data)
    outp, outn = post.real(data, "v(outp)"), post.real(data, "v(outn)")
    if time[-1] < EDGES[-1][2] - 1e-9:
        raise ValueError(f"the record ends at {time[-1]:g} s, before the last segment")
    difference = outp - outn

    errors = 0
    for edge, gain, end in EDGES:
        settle, final = settle_time(time, difference, edge, end)
        errors += abs(final / INPUT - gain) > GAIN_TOLERANCE * gain
        print(f"settle_us = {1e6 * settle:.4g}")
        print(f"gain_{int(gain)} = {final / INPUT:.5g}")

    running = time >= RAIL_FROM
    margin = min(np.min(outp[running]), np.min(outn[running]),
                 vdd - np.max(outp[running]), vdd - np.max(outn[running]))
    print(f"rail_margin_mv = {1000 * margin:.4g}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"gain_change: {error}", file=sys.stderr)
        sys.exit(1)

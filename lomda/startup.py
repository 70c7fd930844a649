"""Start-up time of the three copies in the startup bench, the worst of them (python3 -m lomda.startup)."""

import sys

from lomda import post, settling

BAND = 0.010
# copy: the time at which its supply reaches its final value
COPIES = {1: 1e-6, 2: 10e-6, 3: 0.0}


def reference():
    """Output common mode target (VCMO) and the differential output of a DC start."""
    data = post.load("startup_op.txt")
    vcmo = post.real(data, "v(vcmo0)")
    differential = post.real(data, "v(outp0)") - post.real(data, "v(outn0)")
    if vcmo.size != 1:
        raise ValueError("startup_op.txt must hold one operating point")
    return float(vcmo[0]), float(differential[0])


def settle(time, outp, outn, t0, vcmo, differential):
    """Time after t0 until common mode and differential output stay within the band of their targets."""
    times = []
    for name, signal, target in (("common mode", (outp + outn) / 2, vcmo),
                                 ("differential output", outp - outn, differential)):
        try:
            times.append(settling.settle_time(time, signal, t0, target, BAND))
        except ValueError as error:
            raise ValueError(f"{name}: {error} (target {target:.4g} V, last {signal[-1]:.4g} V)") from None
    return max(times)


def main():
    vcmo, differential = reference()
    data = post.load("startup.txt")
    time = post.wrdata.scale(data)
    worst = 0.0
    for copy, t0 in COPIES.items():
        # ngspice writes no point at exactly 0 s
        t0 = max(t0, time[0])
        outp, outn = post.real(data, f"v(outp{copy})"), post.real(data, f"v(outn{copy})")
        try:
            value = settle(time, outp, outn, t0, vcmo, differential)
        except ValueError as error:
            raise ValueError(f"copy {copy} never settles, {error}") from None
        print(f"settle{copy}_us = {value * 1e6:.4g}")
        worst = max(worst, value)
    print(f"settle_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)

"""Command-line measurements on wrdata files for the benches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lomda import loop, settling, sine, spectrum, wrdata


def split_top(text, separator):
    parts, depth, start = [], 0, 0
    for position, char in enumerate(text):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if char == separator and depth == 0:
            parts.append(text[start:position])
            start = position + 1
    parts.append(text[start:])
    return [part.strip() for part in parts]


def evaluate(data, expression):
    """A vector, a difference A-B, or a half sum cm(A,B)."""
    expression = expression.strip()
    if expression.lower().startswith("cm(") and expression.endswith(")"):
        terms = split_top(expression[3:-1], ",")
        if len(terms) != 2 or not all(terms):
            raise ValueError(f"cm() needs two vectors: {expression}")
        return (evaluate(data, terms[0]) + evaluate(data, terms[1])) / 2

    terms = split_top(expression, "-")
    if len(terms) == 2 and all(terms):
        return evaluate(data, terms[0]) - evaluate(data, terms[1])
    if len(terms) != 1:
        raise ValueError(f"cannot read the expression {expression}")
    return wrdata.vector(data, expression)


def load(path):
    path = Path(path)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        path = Path(base) / path
    return wrdata.read(path)


def gain_setting():
    """The GAIN level that a row sets (SIGNOFF_GAIN), 0 for a gain of 2 when it sets none, or 1 for 4."""
    level = float(os.environ.get("SIGNOFF_GAIN", "0"))
    if level not in (0, 1):
        raise ValueError(f"SIGNOFF_GAIN is {level}, not 0 or 1")
    return int(level)


def real(data, expression):
    values = evaluate(data, expression)
    if np.iscomplexobj(values):
        raise ValueError(f"{expression} is complex, a transient vector is needed")
    return values


def run_thd(args):
    data = load(args.file)
    result = spectrum.thd(wrdata.scale(data), real(data, args.vector), args.f0, args.cycles)
    return {"thd_dbc": result.thd_dbc}


def run_gain(args):
    data = load(args.file)
    time = wrdata.scale(data)
    ratio, _ = sine.gain(time, real(data, args.vin), real(data, args.vout), args.f0, args.cycles)
    return {"gain": ratio}


def run_settle(args):
    data = load(args.file)
    names = split_top(args.vectors, ",")
    if not all(names):
        raise ValueError(f"empty name in {args.vectors}")
    signals = [real(data, name) for name in names]
    return {"settle_us": settling.startup(wrdata.scale(data), signals, args.t0, args.band) * 1e6}


def report(result):
    return {"gain_db": result.gain_db, "crossover_mhz": result.crossover_hz / 1e6,
            "pm_deg": result.margin_deg}


def run_margin(args):
    data = load(args.file)
    return report(loop.margin(wrdata.scale(data), evaluate(data, args.vector)))


def run_tian(args):
    voltage_run, current_run = load(args.voltage_file), load(args.current_file)
    frequency = wrdata.scale(voltage_run)
    if not np.array_equal(frequency, wrdata.scale(current_run)):
        raise ValueError("the two runs have different frequencies")
    loop_gain = loop.tian(evaluate(voltage_run, args.node), evaluate(voltage_run, args.probe),
                          evaluate(current_run, args.node), evaluate(current_run, args.probe))
    return report(loop.margin(frequency, loop_gain))


def parser():
    main = argparse.ArgumentParser(prog="python3 -m lomda.post")
    commands = main.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd")
    thd.add_argument("file")
    thd.add_argument("--vector", required=True)
    thd.add_argument("--f0", type=float, required=True)
    thd.add_argument("--cycles", type=int, required=True)
    thd.set_defaults(run=run_thd)

    gain = commands.add_parser("gain")
    gain.add_argument("file")
    gain.add_argument("--vin", required=True)
    gain.add_argument("--vout", required=True)
    gain.add_argument("--f0", type=float, required=True)
    gain.add_argument("--cycles", type=int)
    gain.set_defaults(run=run_gain)

    settle = commands.add_parser("settle")
    settle.add_argument("file")
    settle.add_argument("--vectors", required=True)
    settle.add_argument("--t0", type=float, required=True)
    settle.add_argument("--band", type=float, required=True)
    settle.set_defaults(run=run_settle)

    margin = commands.add_parser("margin")
    margin.add_argument("file")
    margin.add_argument("--vector", required=True)
    margin.set_defaults(run=run_margin)

    tian = commands.add_parser("tian")
    tian.add_argument("voltage_file")
    tian.add_argument("current_file")
    tian.add_argument("--node", required=True)
    tian.add_argument("--probe", required=True)
    tian.set_defaults(run=run_tian)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
        for value in figures.values():
            if not np.isfinite(value):
                raise ValueError("result is not a finite number")
    except Exception as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

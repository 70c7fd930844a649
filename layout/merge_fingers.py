#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted SPICE netlist into one device each.

Magic writes every finger as its own transistor, which makes a transient of the drawn core
about seven times slower than one of the schematic. Fingers with the same model, length, finger
width, gate, bulk and pair of channel nets become one device with the summed width, the
finger count as ng, and their junction areas and perimeters summed on each net. Every other
line passes unchanged.

Instance parameters that are not sizes (Magic's pre_layout=0 among them) go onto the merged
device as they stand. Fingers of one group that disagree on such a parameter are refused,
because no single device could stand for them.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SIZES = ("w", "l", "ng", "m", *JUNCTIONS)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * SCALE[match[2]]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def finger(line):
    """Nets, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [word for word in words if "=" not in word]
    if positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 6:
        raise ValueError(f"a transistor with {len(positional) - 2} pins: {line}")
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    for name in ("w", "l", *JUNCTIONS):
        if name not in parameters:
            raise ValueError(f"no {name} on {line}")
    return positional[1:5], positional[5], parameters


def others(parameters):
    """Parameters that are not sizes, in their written order, names folded to lower case."""
    if parameters.get("m", "1") not in ("1", "1.0"):
        raise ValueError(f"a finger with m={parameters['m']}")
    return tuple((name.lower(), text) for name, text in parameters.items() if name.lower() not in SIZES)


def describe(pairs):
    return " ".join(f"{name}={text}" for name, text in pairs) or "no parameters"


def merge(text):
    lines = logical_lines(text)
    groups, order, out = {}, [], []
    for line in lines:
        found = finger(line)
        if found is None:
            out.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = found
        ng = int(parameters.get("ng", "1"))
        extra = others(parameters)
        key = (model, parameters["l"], value(parameters["w"]) / ng, gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"index": len(order), "drain": drain, "source": source, "w": 0.0,
                           "ng": 0, "area": {}, "perimeter": {}, "others": extra}
            order.append(key)
            # the merged devices take the place of the first finger
            out.append(key)
        group = groups[key]
        if extra != group["others"]:
            raise ValueError(f"fingers of one device disagree on {describe(group['others'])} and "
                             f"{describe(extra)}: {line}")
        group["w"] += value(parameters["w"])
        group["ng"] += ng
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters[perimeter])

    written = []
    for entry in out:
        if not isinstance(entry, tuple):
            written.append(entry)
            continue
        model, length, _, gate, bulk, _ = entry
        group = groups[entry]
        drain, source = group["drain"], group["source"]
        junctions = (f"ad={group['area'].get(drain, 0.0):.6g} as={group['area'].get(source, 0.0):.6g} "
                     f"pd={group['perimeter'].get(drain, 0.0):.6g} ps={group['perimeter'].get(source, 0.0):.6g}")
        if drain == source:
            junctions = (f"ad={group['area'][drain] / 2:.6g} as={group['area'][drain] / 2:.6g} "
                         f"pd={group['perimeter'][drain] / 2:.6g} ps={group['perimeter'][drain] / 2:.6g}")
        extra = "".join(f" {name}={text}" for name, text in group["others"])
        written.append(f"Xmerged{group['index']} {drain} {gate} {source} {bulk} {model} "
                       f"w={group['w']:.6g} l={length} ng={group['ng']} {junctions}{extra}")
    return "\n".join(written) + "\n", sum(group["ng"] for group in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    try:
        text = args.extracted.read_text()
        if not re.search(r"(?im)^\.subckt\s", text):
            raise ValueError("no subcircuit in it")
        merged, fingers, devices = merge(text)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {args.extracted}: {error}", file=sys.stderr)
        return 1
    header = f"* {args.merged.name}: {args.extracted.name} with parallel fingers merged by layout/merge_fingers.py\n"
    args.merged.write_text(header + merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

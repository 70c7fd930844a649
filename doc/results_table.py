#!/usr/bin/env python3
"""Results table of whole signoff runs, written as reStructuredText (doc/results.rst)."""

import argparse
import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/lomda.toml", "signoff/lomda_ota.toml"]
# benches that simulate no circuit, by what they run
LOGIC_VIEWS = {"sequencer": "RTL", "flow": "netlist after the stock flow"}
STATUS = re.compile(r"^(met|missed|not measured)(?: on the (?:schematic|layout))?( \(stretch\))?$")
STATISTIC = re.compile(r"^(\w+), (sigma|mean|3sigma|sigma/mean) of (\d+) samples$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
# a row with at = {...} names its corner and its parameters, as in "ss_hot gain=1"
SETTING = re.compile(r"^(\w+)((?: \w+=\S+)+)$")


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    reason: str
    corners: list
    values: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    statistic: dict = field(default_factory=dict)
    status: str = ""
    worst_where: str = ""
    pending: str = ""
    view: str = ""


def load_config(root, path):
    data = tomllib.loads((root / path).read_text())
    merged = {key: value for key, value in data.items() if key != "include"}
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        included = tomllib.loads((root / include).read_text())
        for key, value in included.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            else:
                merged.setdefault(key, value)
    merged.setdefault("name", Path(path).stem)
    return merged


# views

def instantiated(deck, seen, title):
    """Subcircuits that a deck instantiates at its top, and the definitions in it and its includes."""
    top, definitions, inside = set(), {}, None
    if deck in seen:
        return top, definitions
    seen.add(deck)
    if not deck.is_file():
        raise ResultsError(f"{deck}: missing")

    lines = []
    for line in deck.read_text().splitlines()[1 if title else 0:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include" and len(words) > 1:
            child_top, child_definitions = instantiated((deck.parent / words[1].strip("'\"")).resolve(), seen, False)
            top |= child_top
            definitions.update(child_definitions)
        elif keyword == ".subckt":
            inside = words[1].lower()
            definitions[inside] = set()
        elif keyword == ".ends":
            inside = None
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                (definitions[inside] if inside else top).add(names[-1].lower())
    return top, definitions


def reaches(deck, cells):
    top, definitions = instantiated(deck.resolve(), set(), True)
    pending, reached = list(top), set()
    while pending:
        name = pending.pop()
        if name not in reached:
            reached.add(name)
            pending.extend(definitions.get(name, ()))
    return bool(reached & cells)


def bench_view(root, config, bench_name):
    if bench_name == "model":
        return "model, fitted to the extracted core"
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        return "no bench yet"
    bench = benches[bench_name]
    extracted = {cell["name"].lower() for cell in config.get("cell", []) if "extracted" in cell}
    if config.get("kind") == "analog":
        if "extracted" in config.get("library", {}):
            extracted |= {name.lower() for name in config["library"].get("cells", [])}
        return "extracted core" if extracted else "schematic"

    cells = bench.get("cell", [])
    cells = {name.lower() for name in ([cells] if isinstance(cells, str) else cells)}
    if "deck" in bench:
        core = reaches(root / bench["deck"], extracted)
    elif cells:
        core = bool(cells & extracted)
    elif "no_corners" in bench:
        if bench_name not in LOGIC_VIEWS:
            raise ResultsError(f"bench {bench_name}: simulates no cell, and its view is not known")
        return LOGIC_VIEWS[bench_name]
    else:
        raise ResultsError(f"bench {bench_name}: neither a deck nor the cells it simulates")
    return "extracted core, other blocks schematic" if core else "schematic"


# signoff's outputs

def read_values(path, rows, corners):
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise ResultsError(f"{path}:{number}: {len(fields)} fields, expected 5")
            name, where, text, unit, _ = fields
            if name not in rows:
                raise ResultsError(f"{path}:{number}: row {name} is in no configuration read")
            try:
                value = float(text)
            except ValueError:
                raise ResultsError(f"{path}:{number}: value {text!r} is no number") from None
            row = rows[name]
            if unit != row.unit:
                raise ResultsError(f"{path}:{number}: unit {unit!r}, the row has {row.unit!r}")

            if where in corners:
                row.values.setdefault(where, []).append(value)
            elif (match := SETTING.match(where)) and match[1] in corners:
                row.values.setdefault(match[1], []).append(value)
            elif match := STATISTIC.match(where):
                row.statistic[match[1]] = (match[2], int(match[3]), value)
            elif match := SAMPLE.match(where):
                row.samples.setdefault(match[1], {}).setdefault(int(match[2]), []).append(value)
            else:
                raise ResultsError(f"{path}:{number}: unparsed place {where!r}")


def read_table(path, rows):
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    by_about = {row.about: row for row in rows.values()}
    found = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("| ") or line.startswith("| Row |"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ResultsError(f"{path}:{number}: {len(cells)} columns, expected 8")
        about, _, _, _, where, _, _, status = cells
        if about not in by_about:
            raise ResultsError(f"{path}:{number}: row {about!r} is in no configuration read")
        match = STATUS.match(status)
        if not match:
            raise ResultsError(f"{path}:{number}: unparsed status {status!r}")
        row = by_about[about]
        if bool(match[2]) != row.stretch:
            raise ResultsError(f"{path}:{number}: row {row.name} is stretch in one place only")
        row.status, row.worst_where = match[1], where
        found.add(row.name)
    missing = sorted(set(rows) - found)
    if missing:
        raise ResultsError(f"{path}: no status for {', '.join(missing)}")


def read_report(path, rows):
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
    except (KeyError, TypeError):
        raise ResultsError(f"{path}: no spec check or verdict") from None
    for item in items:
        if item.get("name") in rows and "pending" in item:
            rows[item["name"]].pending = item["pending"]
    return verdict


# table

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(row):
    parts = []
    if row.minimum is not None and row.maximum is not None:
        parts.append(f"{number(row.minimum)} to {number(row.maximum)}")
    elif row.minimum is not None:
        parts.append(f"at least {number(row.minimum)}")
    elif row.maximum is not None:
        parts.append(f"at most {number(row.maximum)}")
    if row.stretch:
        parts.append("(stretch)")
    return " ".join(parts)


def cell(row, corner):
    if corner in row.statistic:
        statistic, count, value = row.statistic[corner]
        return f"{number(value)} ({statistic} of {count} samples)"
    if corner in row.samples:
        values = [value for sample in row.samples[corner].values() for value in sample]
        return f"{number(min(values))} to {number(max(values))} ({len(row.samples[corner])} samples)"
    shown = []
    for value in row.values.get(corner, []):
        if number(value) not in shown:
            shown.append(number(value))
    return ", ".join(shown)


def status(row):
    text = {"missed": "**missed**", "met": "met", "not measured": "not measured"}[row.status]
    if row.stretch:
        text += " (stretch row, gates nothing)"
    if row.status == "missed":
        text += f", worst at {row.worst_where}"
    if row.pending:
        text += f". Open item: {row.pending}"
    return text


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {text}" for text in cells[1:])
    return lines + [""]


def collect(root, build, path):
    config = load_config(root, path)
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = {}
    for spec in config.get("spec", []):
        rows[spec["name"]] = Row(
            name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""), about=spec.get("about", ""),
            minimum=spec.get("min"), maximum=spec.get("max"), stretch=spec.get("stretch", False),
            reason=spec.get("reason", ""), corners=spec.get("corners", []))
    if not rows:
        raise ResultsError(f"{path}: no rows")

    folder = build / config["name"] / "spec"
    read_values(folder / "values.csv", rows, corners)
    read_table(folder / "table.md", rows)
    verdict = read_report(build / config["name"] / "report.json", rows)
    for row in rows.values():
        row.view = bench_view(root, config, row.figure.split(".")[0])
    return config, corners, rows, verdict


def render(run, build, sections):
    # The sections are underlined with "~", so that the datasheet can include the file below its
    # title as subsections of its own.
    title = "Sign-off results"
    lines = [
        f".. Generated by doc/results_table.py from the signoff runs in {build}. Edit the generator, not this file.",
        "",
        title,
        "=" * len(title),
        "",
        f":Run: {run}",
        ":Generated by: ``doc/results_table.py``",
        "",
        "Every row of both sign-off configurations is listed with its limit and its figure at each",
        "corner, or the statistic of its fixed-seed mismatch samples. The view says what was",
        "simulated. In the whole circuit the op-amp core lomda_ota is its extracted layout and the",
        "comparators, the feedback network and the sequencer's buffers are schematics, although",
        "signoff's own table calls those runs schematic. A stretch row is printed and gates nothing.",
        "A blank cell is a corner at which the row is not held.",
        "",
    ]

    for path, config, corners, rows, verdict in sections:
        heading = f"{config['name']} (``{path}``)"
        lines += [heading, "~" * len(heading), "", f"Verdict of the run: SIGNOFF {verdict}.", ""]
        header = ["Row", "Limit", *corners, "View", "Status"]
        body = [[f"``{row.name}``" + (f" ({row.unit})" if row.unit else ""), limit(row),
                 *(cell(row, corner) for corner in corners), row.view, status(row)]
                for row in rows.values()]
        lines += list_table(header, body, [14, 9, *([7] * len(corners)), 12, 16])

    lines += ["Rows", "~~~~", ""]
    body = []
    for path, config, corners, rows, verdict in sections:
        for row in rows.values():
            about = row.about
            if row.corners:
                about += f". Held at {', '.join(row.corners)} only, because {row.reason}"
            body.append([f"``{row.name}``", config["name"], f"``{row.figure}``", about])
    lines += list_table(["Row", "Configuration", "Figure", "Meaning"], body, [14, 10, 18, 58])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the figures, as the table names it")
    parser.add_argument("--build", type=Path, default=ROOT / "build/signoff", help="folder of the runs")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root, where the configurations lie")
    parser.add_argument("--config", action="append", help="configuration, once each (default: both)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/results.rst")
    args = parser.parse_args(argv)

    try:
        sections = [(path, *collect(args.root, args.build, path)) for path in args.config or CONFIGS]
    except (ResultsError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    build = args.build.resolve()
    shown = build.relative_to(ROOT) if build.is_relative_to(ROOT) else build
    args.out.write_text(render(args.run, shown, sections) + "\n")
    print(f"results_table: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

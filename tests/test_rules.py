import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = sys.executable

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f",
         "TM2.bR"]
LINE = re.compile(r"^(\S+) worst_um=(none|inf|[0-9]+\.[0-9]{3}) violations=([0-9]+)( \(.+\))?$")
TOTAL = re.compile(r"^total violations=([0-9]+)$")


def draw(path, boxes, cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *args):
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *args], capture_output=True,
                          text=True)


def measure(path, *args):
    result = run(path, *args)
    assert result.returncode in (0, 1), result.stderr
    lines = result.stdout.splitlines()
    rules = {}
    for text in lines[:-1]:
        match = LINE.match(text)
        assert match, text
        worst = match.group(2)
        rules[match.group(1)] = (worst if worst in ("none", "inf") else float(worst),
                                 int(match.group(3)))
    total = TOTAL.match(lines[-1])
    assert total, lines[-1]
    assert list(rules) == RULES
    assert int(total.group(1)) == sum(count for _, count in rules.values())
    assert result.returncode == (1 if int(total.group(1)) else 0)
    return rules, int(total.group(1))


def tie(x, y, width, height):
    return [(ACTIV, (x, y, x + width, y + height)),
            (PSD, (x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2))]


# LU.b

@pytest.mark.parametrize("distance, count", [(20.01, 1), (19.99, 0)])
def test_latch_up_far_edge(tmp_path, distance, count):
    boxes = tie(0, 0, 1, 10) + [(ACTIV, (4, 2, 1 + distance, 8))]
    rules, total = measure(draw(tmp_path / "lu.gds", boxes))
    assert rules["LU.b"] == (pytest.approx(distance, abs=0.001), count)
    assert total == count


@pytest.mark.parametrize("distance, count", [(20.01, 1), (19.99, 0)])
def test_latch_up_off_axis(tmp_path, distance, count):
    # At 22.5 degrees from the tie corner an octagon reach would be furthest out.
    x = 1 + distance * math.cos(math.pi / 8)
    y = 1 + distance * math.sin(math.pi / 8)
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (x - 2, y - 2, x, y))]
    rules, _ = measure(draw(tmp_path / "lu.gds", boxes))
    assert rules["LU.b"] == (pytest.approx(distance, abs=0.002), count)


def test_latch_up_p_plus_in_nwell_is_no_tie(tmp_path):
    boxes = tie(0, 0, 1, 10) + [(NWELL, (-1, -1, 2, 11)), (ACTIV, (4, 2, 6, 8))]
    rules, _ = measure(draw(tmp_path / "lu.gds", boxes))
    assert rules["LU.b"] == ("inf", 1)


def test_latch_up_n_plus_in_nwell_is_not_judged(tmp_path):
    boxes = tie(0, 0, 1, 10) + [(NWELL, (40, 0, 50, 10)), (ACTIV, (42, 2, 48, 8))]
    rules, total = measure(draw(tmp_path / "lu.gds", boxes))
    assert rules["LU.b"] == ("none", 0)
    assert total == 0


# wide-metal spacing: rule, layer, wide and narrow width, length, least space
SPACING = [
    ("M1.e", METAL1, 0.31, 0.2, 5, 0.22),
    ("M3.e", METAL3, 0.40, 0.2, 5, 0.24),
    ("M4.f", METAL4, 10.01, 0.2, 20, 0.6),
    ("TM2.bR", TOPMETAL2, 5.01, 2.0, 60, 5.0),
]


@pytest.mark.parametrize("rule, layer, wide, narrow, length, space", SPACING,
                         ids=[case[0] for case in SPACING])
@pytest.mark.parametrize("order", ["wide_left", "narrow_left"])
@pytest.mark.parametrize("offset, count", [(-0.01, 1), (0.01, 0)], ids=["under", "over"])
def test_wide_spacing(tmp_path, rule, layer, wide, narrow, length, space, order, offset, count):
    gap = space + offset
    first, second = (wide, narrow) if order == "wide_left" else (narrow, wide)
    boxes = [(layer, (0, 0, first, length)),
             (layer, (first + gap, 0, first + gap + second, length))]
    rules, total = measure(draw(tmp_path / "metal.gds", boxes))
    assert rules[rule] == (pytest.approx(gap, abs=0.001), count)
    assert total == count


def test_two_wide_lines_are_one_violation(tmp_path):
    boxes = [(METAL1, (0, 0, 0.31, 5)), (METAL1, (0.52, 0, 0.83, 5))]
    rules, _ = measure(draw(tmp_path / "metal.gds", boxes))
    assert rules["M1.e"] == (pytest.approx(0.21, abs=0.001), 1)


def test_narrow_beside_narrow_passes(tmp_path):
    boxes = [(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.51, 0, 0.81, 5)),
             (METAL2, (0, 0, 0.39, 5)), (METAL2, (0.61, 0, 1.0, 5))]
    rules, total = measure(draw(tmp_path / "metal.gds", boxes))
    assert rules["M1.e"][0] == "none"
    assert rules["M2.e"][0] == "none"
    assert total == 0


@pytest.mark.parametrize("run_length, count", [(0.99, 0), (1.0, 0), (1.01, 1)])
def test_parallel_run(tmp_path, run_length, count):
    boxes = [(METAL1, (0, 0, 0.31, 5)), (METAL1, (0.52, 2, 0.72, 2 + run_length))]
    rules, total = measure(draw(tmp_path / "metal.gds", boxes))
    assert rules["M1.e"][1] == count
    assert total == count


def test_line_behind_a_nearer_line_is_shielded(tmp_path):
    # The second narrow line is 0.52 um from the wide one, but the first stands in between.
    boxes = [(METAL1, (0, 0, 10.01, 20)), (METAL1, (10.19, 0, 10.35, 20)),
             (METAL1, (10.53, 0, 10.69, 20))]
    rules, _ = measure(draw(tmp_path / "metal.gds", boxes))
    assert rules["M1.f"] == (pytest.approx(0.18, abs=0.001), 1)


# cells and files

def test_named_cell(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    clean = layout.create_cell("CLEAN")
    clean.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.31, 5))
    faulty = layout.create_cell("FAULTY")
    for box in [(0, 0, 0.31, 5), (0.52, 0, 0.72, 5)]:
        faulty.shapes(layout.layer(*METAL1)).insert(db.DBox(*box))
    layout.write(str(path))

    assert run(path).returncode == 2
    assert measure(path, "--cell", "CLEAN")[1] == 0
    assert measure(path, "--cell", "FAULTY")[1] == 1


def check_refused(result):
    assert result.returncode == 2
    assert result.stderr.strip()
    assert not result.stdout


def test_missing_file(tmp_path):
    check_refused(run(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    check_refused(run(path))


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    check_refused(run(path))


def test_absent_cell(tmp_path):
    path = draw(tmp_path / "metal.gds", [(METAL1, (0, 0, 0.31, 5))])
    check_refused(run(path, "--cell", "OTHER"))

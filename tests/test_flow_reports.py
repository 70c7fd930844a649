import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# The flow_* cases are cut from one run of flow/run.sh, with the routing and
# antenna counts and the DRC markers edited by hand to give known sums.
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)

PLACES = {
    "flow_route.json": ("logs", "5_2_route.json"),
    "flow_route.log": ("logs", "5_2_route.log"),
    "flow_drc.log": ("logs", "6_drc.log"),
    "flow_route_drc.rpt": ("reports", "5_route_drc.rpt"),
    "flow_drc.lyrdb": ("reports", "6_drc.lyrdb"),
}


def place(work, case):
    kind, name = PLACES.get(case, (None, None))
    if kind is None:
        return work / "timing" / "slack.rpt"
    return work / kind / reports.DESIGN / name


@pytest.fixture
def work(tmp_path):
    for case in [*PLACES, "flow_slack.rpt"]:
        target = place(tmp_path, case)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    (tmp_path / "reports" / reports.DESIGN / "drt_antennas.log").write_text("")
    return tmp_path


def edit(work, case, old, new):
    path = place(work, case)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_counts_and_worst_slack(work):
    figures = reports.figures(work)
    assert figures["routing_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["drc_violations"] == 1
    assert figures["drc_density_markers"] == 2
    assert figures["violations"] == 6
    assert figures["setup_slack_ns"] == pytest.approx(3.7748)
    assert figures["hold_slack_ns"] == pytest.approx(0.1172)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2778)


def test_worst_corner_in_the_other_order(work):
    place(work, "flow_slack.rpt").write_text(
        "fast setup_slack_ns = 2.5000\nfast hold_slack_ns = 0.3000\n"
        "slow setup_slack_ns = 4.0000\nslow hold_slack_ns = -0.0500\n")
    figures = reports.figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(2.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)


def test_clean_route_has_empty_marker_file(work):
    place(work, "flow_route_drc.rpt").write_text("")
    edit(work, "flow_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    edit(work, "flow_route.log", "Number of violations = 3.", "Number of violations = 0.")
    assert reports.figures(work)["routing_violations"] == 0


@pytest.mark.parametrize("case", [*PLACES, "flow_slack.rpt"])
def test_missing_report_fails(work, case):
    place(work, case).unlink()
    with pytest.raises(reports.ReportError, match="missing"):
        reports.figures(work)


def test_missing_antenna_report_fails(work):
    (work / "reports" / reports.DESIGN / "drt_antennas.log").unlink()
    with pytest.raises(reports.ReportError, match="drt_antennas.log: missing"):
        reports.figures(work)


@pytest.mark.parametrize("case, old, new", [
    ("flow_route.json", '"detailedroute__route__drc_errors": 3,', ""),
    ("flow_route.json", "{", "["),
    ("flow_route.json", '"detailedroute__antenna__violating__nets": 2,\n\t"detailedroute__antenna__violating__pins": 2,\n\t"detailedroute__flow',
     '"detailedroute__antenna__violating__nets": "2",\n\t"detailedroute__antenna__violating__pins": 2,\n\t"detailedroute__flow'),
    ("flow_route.log", "Number of violations", "Violations"),
    ("flow_route.log", "Found 2 net violations", "Found two net violations"),
    ("flow_drc.lyrdb", "</report-database>", ""),
    ("flow_drc.lyrdb", "<items>", "<markers>"),
    ("flow_drc.lyrdb", "<category>'M1.b'</category>", "<category>'M9.z'</category>"),
    ("flow_drc.log", "Number of DRC errors: 3", "DRC errors: 3"),
    ("flow_slack.rpt", "fast hold_slack_ns = 0.1172\n", ""),
    ("flow_slack.rpt", "0.1172", "nan"),
    ("flow_slack.rpt", "slow setup", "typical setup"),
    ("flow_slack.rpt", "fast hold_slack_ns = 0.1172", "fast hold_slack_ns = 0.1172\nslow hold_slack_ns = 0.3000"),
    ("flow_slack.rpt", "4.4236", "1000000000000000019884624838656.0000"),
    ("flow_slack.rpt", "slow setup", "slow check_setup: Warning: There are 4 unconstrained endpoints.\nslow setup"),
])
def test_garbled_report_fails(work, case, old, new):
    edit(work, case, old, new)
    with pytest.raises(reports.ReportError):
        reports.figures(work)


@pytest.mark.parametrize("case, old, new", [
    ("flow_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0'),
    ("flow_route.log", "Number of violations = 3.", "Number of violations = 0."),
    ("flow_route.log", "Found 2 net violations", "Found 0 net violations"),
    ("flow_drc.log", "Number of DRC errors: 3", "Number of DRC errors: 2"),
])
def test_counts_that_disagree_fail(work, case, old, new):
    edit(work, case, old, new)
    with pytest.raises(reports.ReportError, match="disagree"):
        reports.figures(work)


def test_main_prints_figures_or_fails(work, capsys):
    assert reports.main([str(work)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["violations"] == "6"
    assert printed["hold_slack_ns"] == "0.1172"

    place(work, "flow_slack.rpt").write_text("")
    assert reports.main([str(work)]) == 1
    assert "no slack for" in capsys.readouterr().err

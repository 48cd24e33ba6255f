import re
from pathlib import Path

import pytest

import flow_report

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()

EXPECTED = [
    "setup_slack_ns = 6.947",
    "setup_slack_ns = 9.044",
    "hold_slack_ns = 0.238",
    "hold_slack_ns = -0.125",
    "route_violations = 3",
]


def run(tmp_path, timing=TIMING, log=ROUTE_LOG, drc=ROUTE_DRC, corners=("slow", "fast")):
    paths = {}
    for name, text in (("timing", timing), ("log", log), ("drc", drc)):
        paths[name] = tmp_path / name
        if text is not None:
            paths[name].write_text(text)
    return flow_report.main(["x", "--corners", *corners, "--timing", str(paths["timing"]),
                             "--route-log", str(paths["log"]), "--route-drc", str(paths["drc"])])


def sections(text):
    return re.split(r"(?m)^(?===)", text)[1:]


def paths_reversed(section):
    head, *paths = re.split(r"(?m)^(?=Startpoint:)", section)
    return head + "".join(reversed(paths))


def test_worst_of_each_corner_and_check(tmp_path, capsys):
    assert run(tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == EXPECTED


def test_worst_path_either_first_or_last(tmp_path, capsys):
    timing = "".join(paths_reversed(section) for section in sections(TIMING))
    assert timing != TIMING
    assert run(tmp_path, timing=timing) == 0
    assert capsys.readouterr().out.splitlines() == EXPECTED


def test_corner_order_in_the_report_does_not_matter(tmp_path, capsys):
    timing = "".join(reversed(sections(TIMING)))
    assert run(tmp_path, timing=timing) == 0
    assert capsys.readouterr().out.splitlines() == EXPECTED


def test_clean_route(tmp_path, capsys):
    log = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")
    assert run(tmp_path, log=log, drc="") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "route_violations = 0"


@pytest.mark.parametrize("timing", [
    None,
    "",
    TIMING.split("== fast hold")[0],
    TIMING.replace("6.947   slack (MET)", "No paths found.").replace("78.147   slack (MET)", ""),
    TIMING.replace("6.947   slack", "6.9x7   slack"),
    TIMING.replace("6.947   slack (MET)", "-6.947   slack (MET)"),
    TIMING.replace("-0.125   slack (VIOLATED)", "0.125   slack (VIOLATED)"),
    TIMING + "== slow hold\n  0.500   slack (MET)\n",
    TIMING.replace("== fast setup", "== typical setup"),
    "  1.000   slack (MET)\n" + TIMING,
    TIMING.replace("== constraints\n", ""),
    TIMING.replace("== constraints\n", "== constraints\nWarning: There are 2 unconstrained endpoints.\n  half\n"),
], ids=["missing", "empty", "no_section", "no_path", "garbled", "sign_met", "sign_violated",
        "twice", "other_corner", "before_section", "no_constraints", "unconstrained"])
def test_bad_timing_fails(tmp_path, capsys, timing):
    assert run(tmp_path, timing=timing) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("log, drc", [
    (None, ROUTE_DRC),
    (ROUTE_LOG, None),
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", ""), ROUTE_DRC),
    (re.sub(r"Number of violations = \d+\.", "", ROUTE_LOG), ROUTE_DRC),
    (ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0."), ROUTE_DRC),
    (ROUTE_LOG, "".join(ROUTE_DRC.splitlines(keepends=True)[:6])),
    (ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0."), "segmentation fault\n"),
], ids=["no_log", "no_report", "unfinished", "no_count", "log_clean_report_not", "report_short",
        "garbled_report"])
def test_bad_route_fails(tmp_path, capsys, log, drc):
    assert run(tmp_path, log=log, drc=drc) == 1
    assert capsys.readouterr().out == ""

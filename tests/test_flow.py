import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(capsys, route="route.json", slack="corner_slack.rpt"):
    status = figures.main(["--route-metrics", str(CASES / route), "--slack-report", str(CASES / slack)])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


# KNOWN ANSWER
def test_figures_of_a_finished_run(capsys):
    status, lines, _ = run(capsys)
    assert status == 0
    assert lines == ["route_violations = 3", "setup_slack_ns = 17.992", "hold_slack_ns = 0.173"]


def test_clean_route_counts_zero():
    assert figures.route_violations(CASES / "route_clean.json") == 0


def test_each_corner_and_check_keeps_its_own_slack():
    slacks = figures.corner_slacks(CASES / "corner_slack.rpt")
    assert slacks == {
        ("slow", "setup"): 17.992,
        ("slow", "hold"): 0.932,
        ("fast", "setup"): 19.398,
        ("fast", "hold"): 0.173,
    }


# WORST OF THE PATH GROUPS
@pytest.mark.parametrize("case", ["worst_last.rpt", "worst_first.rpt"])
def test_worst_group_is_taken_in_either_order(case):
    result = figures.figures(CASES / "route.json", CASES / case)
    assert result["setup_slack_ns"] == -1.25
    assert result["hold_slack_ns"] == 0.173


# FAILURES
@pytest.mark.parametrize("route, slack", [
    ("missing.json", "corner_slack.rpt"),
    ("route.json", "missing.rpt"),
    ("route_garbled.json", "corner_slack.rpt"),
    ("route_no_count.json", "corner_slack.rpt"),
    ("route.json", "garbled.rpt"),
    ("route.json", "no_fast_hold.rpt"),
    ("route.json", "empty_section.rpt"),
])
def test_bad_input_prints_no_figure(capsys, route, slack):
    status, lines, error = run(capsys, route, slack)
    assert status != 0
    assert lines == []
    assert error.startswith("figures: ")


def test_repeated_section_fails(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text()
    report = tmp_path / "repeated.rpt"
    report.write_text(text + text)
    with pytest.raises(figures.FigureError, match="given twice"):
        figures.corner_slacks(report)

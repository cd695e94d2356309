import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.low_supply import main, parse, read  # noqa: E402

CASE = ROOT / "tests" / "cases" / "low_supply" / "macro.log"
NAMES = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def test_known_answer_in_the_corners_order():
    found = parse(CASE.read_text(), 1.2, NAMES)
    assert [found[name]["errors"] for name in NAMES] == [86, 165, 166, 0]
    assert found["ss_cold"]["tpd_rise_max_ns"] == pytest.approx(19.913)
    assert found["ss_cold"]["tpd_fall_max_ns"] == pytest.approx(21.001)
    assert found["ff_hot"]["samples"] == 304


def test_a_missing_corner_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("macro ss_hot"))
    with pytest.raises(MeasureError, match="ss_hot"):
        parse(text, 1.2, NAMES)


def test_another_supply_or_a_twice_printed_corner_fails():
    with pytest.raises(MeasureError, match="not 1.2"):
        parse(CASE.read_text().replace("macro tt vdd=1.2", "macro tt vdd=1.8"), 1.2, NAMES)
    first = CASE.read_text().splitlines()[1]
    with pytest.raises(MeasureError, match="twice"):
        parse(CASE.read_text() + first + "\n", 1.2, NAMES)


@pytest.mark.parametrize("old, new", [("errors=165", "errors=many"), ("errors=165, ", ""),
                                      ("errors=165", "errors=16.5"), ("samples=304, tpd", "samples=304,tpd")])
def test_a_garbled_figure_fails(old, new):
    with pytest.raises(MeasureError):
        parse(CASE.read_text().replace(old, new, 1), 1.2, NAMES)


def test_record_round_trip_and_cli_failure(tmp_path):
    out = tmp_path / "macro_1v2.csv"
    assert main([str(CASE), "--run", "a test run", "--output", str(out)]) == 0
    rows, run = read(out)
    assert run == "a test run"
    assert [(row["corner"], row["errors"]) for row in rows] == list(zip(NAMES, [86, 165, 166, 0]))
    assert main([str(tmp_path / "missing.log"), "--run", "x", "--output", str(tmp_path / "other.csv")]) == 1
    out.write_text(out.read_text().replace("# Generated", "#").replace(" from a test run.", ""))
    with pytest.raises(MeasureError, match="run"):
        read(out)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.records import at, corners, read_csv, run_records, wake_timing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"


def test_wake_timing_known_answer():
    timing = wake_timing(read_csv(CASES / "wake.csv"))
    assert timing["pd_out_ns"] == pytest.approx(2.5)
    assert timing["pd_fall_to_out_ns"] == pytest.approx(272.0)
    # the rch pulse while pd is high is not the wake pulse
    assert timing["wake_out_ns"] == pytest.approx(22.0)


def test_wake_timing_fails_without_a_release():
    with pytest.raises(MeasureError):
        wake_timing(read_csv(CASES / "wake_no_release.csv"))


def test_garbled_and_empty_records_fail():
    with pytest.raises(MeasureError):
        read_csv(CASES / "garbled.csv")
    with pytest.raises(MeasureError):
        read_csv(CASES / "empty.csv")


def test_row_lookup():
    rows = [{"vddl_v": 1.2, "rise_ns": 4.0}, {"vddl_v": 1.5, "rise_ns": 2.5}]
    assert at(rows, "vddl_v", 1.5)["rise_ns"] == 2.5
    with pytest.raises(MeasureError):
        at(rows, "vddl_v", 1.8)


def test_corners_of_the_specification():
    table = {name: (vddl, vddh) for name, vddl, vddh in corners()}
    assert table["tt"] == (1.8, 5.0)
    assert table["ss_hot"] == (1.5, 4.5)


def test_records_with_known_figures(tmp_path):
    figures = tmp_path / "figures"
    figures.mkdir()
    for name, _, _ in corners():
        (figures / f"{name}.txt").write_text((ROOT / "tests" / "cases" / "model" / "known.txt").read_text())
    results = run_records(figures, tmp_path / "records")
    tt = results["tt"]
    # VDDH 5.0 V, the reference of the known figures: 1.0 + 2.0 + 0.5 ns at VDDL 1.5 V
    assert at(tt["delay"], "vddl_v", 1.5)["rise_ns"] == pytest.approx(3.5, abs=0.002)
    assert at(tt["delay"], "vddl_v", 1.5)["fall_ns"] == pytest.approx(2.3, abs=0.002)
    # (4 + 3) pJ, 1 pF at 5 V, leakage 0.2 uA x 5 V x 40 ns, at most one periodic rch pulse in 20 cycles
    assert at(tt["energy"], "rate_hz", 2.5e7)["energy_pj"] == pytest.approx(32.04, abs=0.06)
    assert tt["random"][0]["errors"] == 0
    assert tt["random"][0]["checks"] > 4000
    timing = wake_timing(tt["wake"])
    assert timing["wake_out_ns"] == pytest.approx(0.2 + 20 + 0.5, abs=0.01)

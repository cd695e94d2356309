import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def results_by_name():
    results, corners, top = datasheet.collect(CASES / "run", CASES / "signoff")
    assert top == "demo"
    assert [c.name for c in corners] == ["typ", "slow"]
    return {result.row.name: result for result in results["demo"]}


# WORST FIGURE
def test_max_row_takes_the_largest_in_both_orders():
    values = [("typ", 2.5, "schematic"), ("slow", 6.2, "schematic")]
    assert datasheet.worst(values, "max") == ("slow", 6.2)
    assert datasheet.worst(values[::-1], "max") == ("slow", 6.2)


def test_min_row_takes_the_smallest_in_both_orders():
    values = [("typ", -0.3, "schematic"), ("slow", 0.4, "schematic")]
    assert datasheet.worst(values, "min") == ("typ", -0.3)
    assert datasheet.worst(values[::-1], "min") == ("typ", -0.3)


def test_worst_over_samples_names_the_sample():
    result = results_by_name()["spread"]
    assert result.worst == ("slow sample 2", 3.4)
    assert datasheet.worst_text(result) == "3.4 ns (3 samples)"


# MET OR NOT
def test_limits_are_inclusive_and_sided():
    assert datasheet.judge({"name": "d", "max": 6}, 6.0) == "met"
    assert datasheet.judge({"name": "d", "max": 6}, 6.01) == "not met"
    assert datasheet.judge({"name": "s", "min": 0}, 0.0) == "met"
    assert datasheet.judge({"name": "s", "min": 0}, -0.01) == "not met"
    assert datasheet.judge({"name": "i"}, 1.0e6) == "reported"


def test_rows_of_a_run():
    results = results_by_name()
    assert results["delay"].status == "not met"
    assert results["delay"].worst == ("slow vdd=1.5", 6.2)
    assert results["slack"].status == "not met"
    assert results["spread"].status == "met"
    assert results["follow"].status == "met"
    assert results["leakage"].status == "reported"


def test_missing_corner_is_not_met():
    result = results_by_name()["swing"]
    assert result.status == "incomplete"
    assert result.missing == ["slow"]


def test_not_run_row_takes_its_reason_from_pending():
    result = results_by_name()["agreement"]
    assert result.status == "not run"
    pending = datasheet.read_pending(CASES / "signoff" / "pending")
    assert datasheet.pending_note(pending, result.row) == "the model is not built yet"
    assert datasheet.pending_note(pending, results_by_name()["swing"].row) == "the toggle bench stops early at slow"


def test_sources():
    results = results_by_name()
    assert results["delay"].source == "schematic with cell A extracted"
    assert results["slack"].source == "RTL / flow"
    assert results["agreement"].source == "model"


def test_small_voltages_keep_their_scale():
    assert datasheet.number(2.13564e-4, "V") == "213.6 uV"
    assert datasheet.number(0.0193701, "V") == "19.37 mV"
    assert datasheet.number(5.67639, "V") == "5.676 V"


# BAD INPUTS
def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.collect(tmp_path, CASES / "signoff")


def test_missing_values_stop_the_generator(tmp_path, capsys):
    status = datasheet.main([str(tmp_path), "--config-dir", str(CASES / "signoff"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.collect(CASES / "garbled", CASES / "signoff")


def test_short_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="garbled line"):
        datasheet.collect(CASES / "short", CASES / "signoff")


def test_unknown_row_wrong_unit_and_repeated_row_fail(tmp_path):
    folder = tmp_path / "demo" / "spec"
    folder.mkdir(parents=True)
    for line, message in (("droop,typ,0.1,V,schematic", "not in the demo configuration"),
                          ("delay,typ vdd=1.5,2500,ps,schematic", "is in 'ps'"),
                          ("delay,typ vdd=1.5,2.5,ns,schematic\ndelay,typ vdd=1.5,2.6,ns,schematic", "twice")):
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + line + "\n")
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.collect(tmp_path, CASES / "signoff")


def test_total_area_adds_every_block_or_none():
    from types import SimpleNamespace as Result
    areas = [Result(worst=("tt", 98.6)), Result(worst=("tt", 169.5)), Result(worst=("tt", 138.0))]
    assert datasheet.total_area(areas) == pytest.approx(406.1)
    assert datasheet.total_area(areas + [None]) is None
    assert datasheet.total_area(areas + [Result(worst=None)]) is None
    assert datasheet.total_area([]) is None


# DESCRIPTIONS
def test_ramp_hold_names_its_reset_condition():
    spec = {"name": "ramp_hold", "figure": "powerdown.out_ramp_max_v", "unit": "V",
            "about": "OUT while VDDL ramps from 0 V"}
    row = datasheet.Row("demo", spec, "binding")
    assert datasheet.description(row) == "OUT while VDDL ramps from 0 V, monitor in reset until VDDL reaches 1.5 V"
    other = datasheet.Row("demo", dict(spec, name="pd_hold", about="OUT while PD is asserted"), "binding")
    assert datasheet.description(other) == "OUT while PD is asserted"

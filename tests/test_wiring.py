import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.wiring import main, wiring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wiring" / "pair.spice"


def test_known_answer_counts_a_coupling_under_both_nets():
    total, nets = wiring(CASE, "pair")
    assert total == pytest.approx(8.5e-15)
    assert nets["a"] == pytest.approx(3.5e-15)
    assert nets["b"] == pytest.approx(7e-15)
    assert nets["vss"] == pytest.approx(6.5e-15)


def test_the_listing_names_each_net(capsys):
    assert main([str(CASE), "--nets", "b,a"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["pair wiring 8.5 fF", "b 7.00 fF", "a 3.50 fF"]


def test_a_missing_file_cell_or_net_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice")]) == 1
    with pytest.raises(MeasureError, match="no subcircuit"):
        wiring(CASE, "other")
    assert main([str(CASE), "--nets", "a,c"]) == 1
    assert "no capacitor on c" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("1.5e-15", "many"), ("Cw2 b vss 5f", "Cw2 b vss"), ("5f", "-5f")])
def test_a_garbled_capacitor_fails(tmp_path, old, new):
    path = tmp_path / "pair.spice"
    path.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(MeasureError, match="capacitor"):
        wiring(path, "pair")


def test_a_cell_without_capacitors_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("Cw")))
    with pytest.raises(MeasureError, match="no capacitors"):
        wiring(path, "pair")

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"

spec = importlib.util.spec_from_file_location("record", ROOT / "crossings" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def write(tmp_path, case, *benches):
    output = tmp_path / "crossings.md"
    status = record.main(["--config", str(CONFIG), "--logs", str(CASES / case),
                          "--output", str(output), *benches])
    return status, output


def section(text, heading):
    start = text.index(f"## {heading}\n")
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def table_row(text, label):
    lines = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(lines) == 1, lines
    return [field.strip() for field in lines[0].strip("|").split("|")]


# KNOWN ANSWER
def test_met_figures_land_under_their_own_columns(tmp_path):
    status, output = write(tmp_path, "met", "delay")
    assert status == 0
    text = output.read_text()
    assert table_row(text, "cold (vdd=1.5)") == ["cold (vdd=1.5)", "1.7617", "2.02", "5.2", "met"]
    assert table_row(text, "hot (vdd=1.5)") == ["hot (vdd=1.5)", "2.1765", "1.9078", "5.3", "met"]
    assert "| Crossing | tpd_rise_ns (at most 6 ns) | tpd_fall_ns (at most 6 ns) | device_v_max | Result |" in text
    assert "`signoff sim crossings.toml delay --corner cold,hot -j 3 --out met/delay`, which exited with status 0 after 31 s" in text
    assert table_row(section(text, "Benches"), "delay")[-1] == "31 s"
    assert "from the schematic netlists" in text
    assert "extracted" not in text


def test_drawn_cells_are_named(tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text(CONFIG.read_text() + '\n[[cell]]\nname = "wooshift_cell_a"\nlayout = "cell_a.gds"\n')
    output = tmp_path / "crossings.md"
    assert record.main(["--config", str(config), "--logs", str(CASES / "met"), "--output", str(output), "delay"]) == 0
    assert "gives wooshift_cell_a a layout, so those blocks are simulated from their extracted netlists" in output.read_text()


def test_crossing_table_follows_the_configuration(tmp_path):
    _, output = write(tmp_path, "met", "delay")
    text = output.read_text()
    corners = section(text, "Crossings")
    assert table_row(corners, "cold") == ["cold", "sf", "1.5 V", "5.5 V", "-40 C", "typical"]
    assert table_row(corners, "hot") == ["hot", "ff", "1.95 V", "5.5 V", "125 C", "high"]


# WORST IN BOTH ORDERS
@pytest.mark.parametrize("case", ["met", "reversed"])
def test_worst_is_picked_whatever_the_order(tmp_path, case):
    status, output = write(tmp_path, case, "delay")
    assert status == 0
    text = output.read_text()
    assert table_row(text, "delay_rise (delay)")[2:4] == ["2.1765", "hot (vdd=1.5)"]
    assert table_row(text, "delay_fall (delay)")[2:4] == ["2.02", "cold (vdd=1.5)"]
    assert text.index("| cold (vdd=1.5) | 1.7617") < text.index("| hot (vdd=1.5) | 2.1765")


# MISSED LIMIT
def test_missed_row_is_recorded_with_its_note(tmp_path, capsys):
    status, output = write(tmp_path, "missed", "toggle")
    assert status == 0
    text = output.read_text()
    bench = section(text, "toggle")
    assert table_row(bench, "hot")[-2:] == ["5.7432 (missed)", "missed (device_voltage)"]
    assert table_row(bench, "cold")[-2:] == ["5.229", "met"]
    assert table_row(text, "device_voltage (toggle)")[1:] == ["at most 5.5 V", "5.7432", "hot", "hot"]
    assert table_row(text, "swing_25mhz (toggle)")[-1] == "none"
    assert "worst device xdut.xcell_a.xsw_oa" in text
    assert "device_voltage (toggle): hot" in capsys.readouterr().out


def test_failed_run_is_recorded_not_dropped(tmp_path):
    status, output = write(tmp_path, "failed", "delay")
    assert status == 0
    text = output.read_text()
    row = table_row(text, "hot (vdd=1.5)")
    assert row[-1].startswith("run failed: the post of bench delay exited with 1")
    assert table_row(text, "delay_rise (delay)")[-1] == "hot (vdd=1.5) (run failed)"


def test_lone_max_met_only_by_sign_is_missed():
    row = {"max": 0.5}
    assert record.meets(-0.4, row)
    assert not record.meets(-0.6, row)
    assert not record.meets(0.6, row)


# MISSING OR GARBLED OUTPUT
@pytest.mark.parametrize("case, bench, message", [
    ("garbled", "delay", "tpd_fall_ns is not a number"),
    ("truncated", "delay", "no exit status"),
    ("short", "delay", "no line for crossing hot"),
    ("disagree", "delay", "signoff judged row delay_rise met"),
    ("no_notes", "toggle", "notes of toggle at hot"),
    ("met", "toggle", "toggle.log"),
    ("nowhere", "delay", "delay.log"),
])
def test_bad_output_fails_and_writes_nothing(tmp_path, capsys, case, bench, message):
    status, output = write(tmp_path, case, bench)
    assert status != 0
    assert not output.exists()
    assert message in capsys.readouterr().err


def test_script_runs_on_its_own(tmp_path):
    output = tmp_path / "crossings.md"
    result = subprocess.run(
        [sys.executable, str(ROOT / "crossings" / "record.py"), "--config", str(CONFIG),
         "--logs", str(CASES / "garbled"), "--output", str(output), "delay"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()


def test_a_library_drawn_whole_is_said_so(tmp_path):
    layouts = '\n[[cell]]\nname = "wooshift_cell_a"\nlayout = "cell_a.gds"\n'
    for cells, expected in [('["wooshift_cell_a"]', "gives every block a layout (wooshift_cell_a), so every block"),
                            ('["wooshift_cell_a", "wooshift_cell_b"]', "gives wooshift_cell_a a layout, so those blocks")]:
        config = tmp_path / "library.toml"
        config.write_text(CONFIG.read_text() + f"\n[library]\ncells = {cells}\n" + layouts)
        output = tmp_path / "crossings.md"
        assert record.main(["--config", str(config), "--logs", str(CASES / "met"), "--output", str(output), "delay"]) == 0
        assert expected in output.read_text()


@pytest.mark.parametrize("count, expected", [(None, "signoff marked no row as run on a schematic netlist."),
                                             (1, "marked some rows as run on the schematic netlists and named none")])
def test_rows_without_a_netlist_label_are_not_called_schematic(tmp_path, count, expected):
    logs = tmp_path / "logs"
    logs.mkdir()
    text = (CASES / "met" / "delay.log").read_text()
    logs.joinpath("delay.log").write_text(text.replace(" on the schematic", "", -1 if count is None else count))
    output = tmp_path / "crossings.md"
    assert record.main(["--config", str(CONFIG), "--logs", str(logs), "--output", str(output), "delay"]) == 0
    assert expected in output.read_text()
    assert "Every figure here comes from" not in output.read_text()

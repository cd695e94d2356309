import importlib.util
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clamp"


def load(name):
    spec = importlib.util.spec_from_file_location(f"clamp_{name}", ROOT / "benches" / "clamp" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("run")
voltage = load("voltage")


# LOGS
def test_figures_of_a_log():
    figures = run.read_figures((CASES / "logs" / "good" / "run.log").read_text())
    assert figures == {"clear_time": pytest.approx(1.9055e-9), "clear_ns": pytest.approx(1.9055),
                       "clamp_pd_min_v": pytest.approx(4.999), "vddl_20_v": pytest.approx(0.943277),
                       "ivddh_set_na": pytest.approx(0.0334291)}


def test_failed_measure_is_an_error():
    with pytest.raises(run.RecordError, match="no value for clear_time, clear_ns"):
        run.read_figures((CASES / "logs" / "failed" / "run.log").read_text())


def test_nan_is_an_error():
    with pytest.raises(run.RecordError, match="no value for clamp_min_v"):
        run.read_figures("clamp_min_v = nan\n")


def test_run_with_device_voltage():
    figures = run.read_run(CASES / "logs" / "good", "reset")
    assert figures["device_v_max"] == pytest.approx(5.03163)
    worst = figures["worst_device"]
    assert (worst["device"], worst["high"], worst["low"]) == ("x20.xresetpresent", "d", "s")
    assert (worst["high_net"], worst["low_net"]) == ("clamp_20", "x20.reset_mid")


def test_deck_without_device_voltage_needs_no_post_log():
    assert "device_v_max" not in run.read_run(CASES / "logs" / "no_post", "sense")


@pytest.mark.parametrize("case, deck, message", [
    ("failed", "reset", "no value for clear_time"),
    ("garbled", "reset", "no line naming the worst device"),
    ("no_post", "reset", "post.log is missing"),
    ("no_figures", "reset", "no figures"),
    ("absent", "sense", "run.log is missing"),
])
def test_bad_runs_fail(case, deck, message):
    with pytest.raises(run.RecordError, match=message):
        run.read_run(CASES / "logs" / case, deck)


# TABLES
def results_with(deck, values):
    """Figures of one deck at every corner, values given by corner."""
    return {deck: {corner: dict(values[corner]) for corner in run.CORNERS}}


def corner_values(**by_corner):
    return {corner: by_corner.get(corner, by_corner["other"]) for corner in run.CORNERS}


def table_row(lines, label):
    return next(line for line in lines if line.startswith(f"| {label} |"))


def test_corner_table_scales_and_orders_columns():
    values = corner_values(tt={"threshold_v": 0.9633, "band_low_v": 0.8676, "band_high_v": 0.9661,
                               "sense_1v5_v": 0.018459, "sense_1v2_v": 0.040893, "margin_1v5_v": 0.5367,
                               "margin_1v2_v": 0.2367},
                           other={"threshold_v": 1.0, "band_low_v": 0.9, "band_high_v": 1.1, "sense_1v5_v": 0.5,
                                  "sense_1v2_v": 1.0, "margin_1v5_v": 0.5, "margin_1v2_v": 0.2})
    lines = run.corner_table(results_with("sense", values), run.TABLES["sense"])
    assert table_row(lines, "typical") == "| typical | 0.96 | 0.87 to 0.97 | 18 | 41 | 0.54 | 0.24 |"
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| " + label for label in run.CORNERS.values()]


@pytest.mark.parametrize("first, second", [(0.31, 0.42), (0.42, 0.31)])
def test_present_column_takes_the_larger_ramp(first, second):
    column = run.Column("", "vddh_ramp", ["clamp_n_max_1p_v", "clamp_n_max_50p_v"], 2)
    results = results_with("vddh_ramp", corner_values(other={"clamp_n_max_1p_v": first, "clamp_n_max_50p_v": second}))
    assert column.cell(results, "tt") == "0.42"


@pytest.mark.parametrize("first, second", [(4.98, 5.0), (5.0, 4.98)])
def test_final_clamp_column_takes_the_lower_end(first, second):
    column = run.Column("", "vddh_ramp", ["clamp_end_1a_v", "clamp_end_50a_v"], 2, pick=min)
    results = results_with("vddh_ramp", corner_values(other={"clamp_end_1a_v": first, "clamp_end_50a_v": second}))
    assert column.cell(results, "tt") == "4.98"


def test_missing_figure_is_an_error():
    results = results_with("reset", corner_values(other={"clear_ns": 2.0}))
    with pytest.raises(run.RecordError, match="reset at tt printed no clamp_n_ns"):
        run.corner_table(results, run.TABLES["reset"])


def worst_device(device, high_net, low_net):
    return {"device": device, "model": "sky130_fd_pr__nfet_g5v0d10v5", "value": "0", "high": "d",
            "high_net": high_net, "low": "s", "low_net": low_net, "at": "0"}


@pytest.mark.parametrize("hot, cold, corner", [(5.519, 5.508, "ff_hot"), (5.508, 5.519, "ff_cold")])
def test_device_voltage_takes_the_worst_corner(hot, cold, corner):
    values = corner_values(ff_hot={"device_v_max": hot, "worst_device": worst_device("xdut.xa", "clamp", "xdut.reset_mid")},
                           ff_cold={"device_v_max": cold, "worst_device": worst_device("xdut.xb", "xdut.sense", "0")},
                           other={"device_v_max": 5.0, "worst_device": worst_device("xdut.xc", "vddh", "0")})
    found, value, _ = run.worst_voltage(results_with("dominance", values), "dominance")
    assert (found, value) == (corner, 5.519)
    line = run.voltage_table(results_with("dominance", values))[2]
    assert line.startswith("| dominance | 5.519 |") and line.endswith(f"| {run.CORNERS[corner]} |")


def test_table_from_two_decks_needs_both(tmp_path):
    device = {"device_v_max": 5.54, "worst_device": worst_device("x20.xresetpresent", "clamp_20", "x20.reset_mid")}
    drops = {"clamp_drop_20_mv": 6.714, "clamp_drop_50_mv": 2.1873, "clamp_drop_100_mv": 1.2302} | device
    results = results_with("marginal", corner_values(other=drops))
    (tmp_path / "marginal.md").write_text("left from an earlier run\n")
    assert run.write_tables(tmp_path, results) == ["device_voltage"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["device_voltage.md"]
    results |= results_with("dominance", corner_values(other={"clamp_drop_mv": 1.5834} | device))
    assert run.write_tables(tmp_path, results) == ["blocked", "device_voltage"]
    text = (tmp_path / "blocked.md").read_text()
    assert text.startswith("From `make clamp-records`, benches/clamp/dominance.sp and benches/clamp/marginal.sp, schematic.")
    assert "| typical | 1.6 | 6.7 | 2.2 | 1.2 |" in text


def test_tables_and_results_are_written(tmp_path):
    values = corner_values(other={"cin_pd_ff": 4.629, "cin_r_ff": 3.0222, "cin_pdn_ff": 3.0221})
    results = results_with("input_charge", values)
    assert run.write_tables(tmp_path / "tables", results) == ["input_charge"]
    text = (tmp_path / "tables" / "input_charge.md").read_text()
    assert text.startswith("From `make clamp-records`, benches/clamp/input_charge.sp, schematic.")
    assert "| fast cold | 4.63 | 3.02 | 3.02 |" in text
    run.write_results(tmp_path / "results", results)
    rows = (tmp_path / "results" / "input_charge.csv").read_text().splitlines()
    assert rows[0] == "corner,figure,value" and "ff_cold,cin_pd_ff,4.629" in rows


def test_config_runs_every_deck_and_adds_fast_cold():
    config = tomllib.loads(run.config_text(run.DECKS))
    assert config["include"] == "signoff/wooshift.toml"
    assert [bench["deck"] for bench in config["bench"]] == [f"benches/clamp/{deck}.sp" for deck in run.DECKS]
    assert all(("post" in bench) == (bench["name"][6:] in run.VOLTAGE_DECKS) for bench in config["bench"])
    assert config["corner"] == [{"name": "ff_cold", "process": "ff", "vdd": 1.95, "temp": -40, "res": "low",
                                 "cap": "low", "params": {"vddh": 5.5}}]
    for deck in run.DECKS:
        assert (ROOT / "benches" / "clamp" / f"{deck}.sp").is_file()


# DEVICE VOLTAGE
def write_raw(path, time, vectors):
    names = ["time", *vectors]
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{number}\t{'time' if number == 0 else f'v({name})'}\t{'time' if number == 0 else 'voltage'}"
              for number, name in enumerate(names)]
    table = np.column_stack([time, *vectors.values()])
    body = "".join(f" {index}\t" + "\t".join(f"{value:.15e}" for value in row) + "\n" for index, row in enumerate(table))
    path.write_text("\n".join(lines) + "\nValues:\n" + body)


def voltage_case(tmp_path, peak_1, peak_2):
    """Two clamps whose top device sees clamp against inner; the other instance peaks higher but is no clamp."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "voltage", folder)
    time = np.linspace(0, 10e-9, 11)
    bump = np.interp(time, [0, 4e-9, 5e-9, 6e-9, 10e-9], [0, 0, 1, 0, 0])
    quiet = np.zeros_like(time)
    write_raw(folder / "reset.raw", time, {
        "clamp_1": 5.0 + (peak_1 - 5.0) * bump, "pd_1": quiet, "r_1": quiet, "x1.inner": quiet,
        "clamp_2": 5.0 + (peak_2 - 5.0) * bump, "pd_2": quiet, "r_2": quiet, "x2.inner": quiet,
        "probe": quiet - 2.0,
    })
    return folder


@pytest.mark.parametrize("peak_1, peak_2, device", [(5.2, 5.6, "x2.xtop"), (5.6, 5.2, "x1.xtop")])
def test_voltage_takes_the_worst_clamp(tmp_path, peak_1, peak_2, device):
    value, note = voltage.worst_device_voltage(voltage_case(tmp_path, peak_1, peak_2), "reset")
    assert value == pytest.approx(5.6)
    assert note.startswith(f"worst device {device} ") and " at 5 ns" in note


def test_voltage_prints_a_figure_and_drops_the_raw(tmp_path, capsys):
    folder = voltage_case(tmp_path, 5.2, 5.45)
    assert voltage.main(["reset", "--drop-raw"], {"SIGNOFF_DIR": str(folder)}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "device_v_max = 5.45"
    assert run.read_worst_device("\n".join(lines))["device"] == "x2.xtop"
    assert not (folder / "reset.raw").exists()


def test_voltage_fails_without_a_raw_file(tmp_path, capsys):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "voltage", folder)
    assert voltage.main(["reset"], {"SIGNOFF_DIR": str(folder)}) == 1
    assert "reset.raw" in capsys.readouterr().err


def test_voltage_fails_on_a_missing_net(tmp_path, capsys):
    folder = voltage_case(tmp_path, 5.2, 5.6)
    text = (folder / "reset.raw").read_text().replace("v(x2.inner)", "v(x2.other)")
    (folder / "reset.raw").write_text(text)
    assert voltage.main(["reset"], {"SIGNOFF_DIR": str(folder)}) == 1
    assert "x2.inner" in capsys.readouterr().err


def test_voltage_needs_a_clamp(tmp_path, capsys):
    folder = voltage_case(tmp_path, 5.2, 5.6)
    deck = folder / "run.sp"
    deck.write_text("".join(line for line in deck.read_text().splitlines(keepends=True) if "wooshift_clamp" not in line))
    assert voltage.main(["reset"], {"SIGNOFF_DIR": str(folder)}) == 1
    assert "no instance of wooshift_clamp" in capsys.readouterr().err


def test_voltage_needs_its_folder(capsys):
    assert voltage.main(["reset"], {}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# COLLECTING A RUN FOLDER
def idle_run_folder(tmp_path, corners):
    for corner in corners:
        folder = tmp_path / "signoff" / "spec" / "clamp_idle" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "logs" / "idle" / "run.log", folder)
    return tmp_path


def test_collect_writes_results_and_tables(tmp_path):
    out = idle_run_folder(tmp_path, run.CORNERS)
    assert run.main(["--collect", "--out", str(out), "--decks", "idle"]) == 0
    assert "ss_hot,ivddh_set_na,0.0334291" in (out / "results" / "idle.csv").read_text()
    assert "| slow hot | 0.240 | 0.241 | 1.3 | 0.03 |" in (out / "tables" / "idle.md").read_text()


def test_collect_fails_on_a_missing_corner(tmp_path, capsys):
    out = idle_run_folder(tmp_path, [corner for corner in run.CORNERS if corner != "ff_cold"])
    assert run.main(["--collect", "--out", str(out), "--decks", "idle"]) == 1
    assert "clamp_idle/ff_cold/run.log is missing" in capsys.readouterr().err


def test_unknown_deck_is_refused(tmp_path):
    assert run.main(["--collect", "--out", str(tmp_path), "--decks", "idle,noise"]) == 2

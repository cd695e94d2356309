import io
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import benches  # noqa: E402
from measure.cli import main, measure  # noqa: E402
from measure.netlist import Deck, spice_number  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.run import Run  # noqa: E402

NS = 1e-9

DECK = """* wooshift {bench} testbench
.param vdd=1.8 vddh=5
{params}
.subckt wooshift in pd rch out vddl vddh vddhc vss
xcella in a vddhc vss wooshift_cell_a w = 2
+ l=0.5
xinv a in vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15
m1 out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1u l=1u $ output stage
c1 out vss 1f ; extracted
rbig hv vss 1meg
.ends
vh vddh 0 {{vddh}}
{instance} in pd rch out vddl vddh vddhc 0 wooshift
.control
tran 0.1n 1u
write {bench}.raw
.endc
.end
"""

CELLS = """* leaf cells
.subckt wooshift_cell_a i o vp vn params: w=1 l=1
xn o i vn vn sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
xp o n1 vp vp
+ sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
r1 i n1 1k
.ends
"""


# WAVEFORM HELPERS
def grid(stop, step=0.1 * NS):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def steps(time, initial, changes, slew=0.2 * NS):
    """Piecewise-linear signal whose transitions are centred on the given times."""
    points_t, points_v = [time[0]], [initial]
    value = initial
    for middle, target in changes:
        points_t += [middle - slew / 2, middle + slew / 2]
        points_v += [value, target]
        value = target
    points_t.append(time[-1])
    points_v.append(value)
    return np.interp(time, points_t, points_v)


def bump(time, centre, height, base=0.0, width=2 * NS):
    return base + height * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)


def write_raw(path, time, vectors, binary=True, flags="real"):
    names = ["time"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    for number, name in enumerate(names):
        kind = "time" if number == 0 else "current" if "#" in name else "voltage"
        label = name if number == 0 or "#" in name or name.startswith("i(") else f"v({name})"
        lines.append(f"\t{number}\t{label}\t{kind}")
    table = np.column_stack([time] + [np.broadcast_to(np.asarray(v, float), time.shape) for v in vectors.values()])
    if binary:
        data = ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    else:
        body = "".join(f" {k}\t{row[0]:.15e}\n" + "".join(f"\t{x:.15e}\n" for x in row[1:]) + "\n"
                       for k, row in enumerate(table))
        data = ("\n".join(lines) + "\nValues:\n" + body).encode()
    Path(path).write_bytes(data)


def make_case(folder, bench, time, vectors, params="", binary=True, deck=DECK, cells=CELLS, instance="xdut"):
    """A run folder with the default device nets held quiet unless overridden."""
    folder.mkdir(parents=True, exist_ok=True)
    quiet = {"in": 0.0, "out": 0.0, "vddl": 1.8, "vddhc": 5.0, "xdut.a": 0.0, "xdut.xcella.n1": 0.0}
    quiet.update(vectors)
    (folder / "run.sp").write_text(deck.format(bench=bench, params=params, instance=instance))
    (folder / "cells.spice").write_text(cells)
    write_raw(folder / f"{bench}.raw", time, {k: v for k, v in quiet.items() if v is not None}, binary)
    return folder


def figures(folder, bench, instance="xdut"):
    return dict(measure(folder, bench, instance)[0])


def cli(folder, bench, environ=None):
    stdout, stderr = io.StringIO(), io.StringIO()
    environ = {"SIGNOFF_DIR": str(folder)} if environ is None else environ
    code = main([bench], environ, stdout, stderr)
    return code, stdout.getvalue(), stderr.getvalue()


# PARAMETERS
@pytest.mark.parametrize("text, value", [
    ("1.5", 1.5), ("6n", 6e-9), ("500n", 5e-7), ("10u", 1e-5), ("5m", 5e-3),
    ("2meg", 2e6), ("3k", 3e3), ("1e-9", 1e-9), ("-2.5p", -2.5e-12), ("4fs", 4e-15)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{vdd/2}", "'vdd*2'", "abc", "1.2.3", ""])
def test_spice_number_rejects_expressions(text):
    assert spice_number(text) is None


def test_params_last_definition_wins_and_expressions_fail(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title .param vdd=9\n.param vdd=1.8 vddh = 5\n.param t_stop={10*t_step} vdd=1.5\n"
                    ".subckt local a\n.param vdd=3\n.ends\n")
    parsed = Deck()
    parsed.read(deck, main=True)
    assert parsed.param("VDD") == 1.5
    assert parsed.param("vddh") == 5.0
    with pytest.raises(MeasureError, match="not a plain number"):
        parsed.param("t_stop")
    with pytest.raises(MeasureError, match="no .param t_measure"):
        parsed.param("t_measure")


# RAW FILES
def test_raw_binary_and_ascii_agree(tmp_path):
    time = grid(20 * NS)
    vectors = {"out": np.sin(time * 1e9), "xdut.xcella.n1": time * 1e8, "i(vh)": -time * 1e3}
    write_raw(tmp_path / "b.raw", time, vectors, binary=True)
    write_raw(tmp_path / "a.raw", time, vectors, binary=False)
    binary, ascii = read_raw(tmp_path / "b.raw"), read_raw(tmp_path / "a.raw")
    assert sorted(binary.vectors) == sorted(ascii.vectors) == ["out", "vh#branch", "xdut.xcella.n1"]
    for name in binary.vectors:
        np.testing.assert_allclose(binary.vector(name), ascii.vector(name), rtol=1e-13, atol=1e-300)
    assert binary.vector("V(OUT)") is binary.vector("out")


def test_raw_rejects_bad_files(tmp_path):
    time = grid(5 * NS)
    good = tmp_path / "good.raw"
    write_raw(good, time, {"out": time})
    data = good.read_bytes()

    cases = {
        "garbled": data.replace(b"No. Variables: 2", b"No. Variables: two"),
        "truncated": data[:-8],
        "twoplots": data + data,
        "noheader": b"just some bytes\n" * 4,
        "noflags": data.replace(b"Flags: real\n", b""),
    }
    for name, content in cases.items():
        (tmp_path / f"{name}.raw").write_bytes(content)
        with pytest.raises(MeasureError):
            read_raw(tmp_path / f"{name}.raw")

    write_raw(tmp_path / "complex.raw", time, {"out": time}, flags="complex")
    with pytest.raises(MeasureError, match="complex"):
        read_raw(tmp_path / "complex.raw")
    write_raw(tmp_path / "ascii.raw", time, {"out": time}, binary=False)
    text = (tmp_path / "ascii.raw").read_bytes()
    (tmp_path / "twoascii.raw").write_bytes(text + text)
    with pytest.raises(MeasureError, match="more than one plot"):
        read_raw(tmp_path / "twoascii.raw")
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "missing.raw")


def test_nan_vector_fails(tmp_path):
    time = grid(10 * NS)
    out = np.zeros_like(time)
    out[5] = np.nan
    folder = make_case(tmp_path, "startup", time, {"out": out})
    with pytest.raises(MeasureError, match="NaN"):
        figures(folder, "startup")


# NGSPICE
NGSPICE_DECK = """* measure package check
.param vdd=1.8 vddh=5
vh vddh 0 {vddh}
vin in 0 pulse(0 1.8 2n 0.2n 0.2n 4n 10n)
xdut in out vddh 0 wooshift
cload out 0 10f
.subckt wooshift a y vp vn
r1 a g 1k
m1 y g vn vn nlevel1 w=10u l=1u
r2 vp y 10k
.ends
.model nlevel1 nmos level=1 vto=0.5 kp=100u
.control
set num_threads=1
set filetype=binary
tran 0.05n 20n
write startup.raw
set filetype=ascii
write ascii.raw
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_ngspice_raw_files(tmp_path):
    (tmp_path / "run.sp").write_text(NGSPICE_DECK)
    (tmp_path / "cells.spice").write_text("")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    binary, ascii = read_raw(tmp_path / "startup.raw"), read_raw(tmp_path / "ascii.raw")
    assert binary.time.size > 100
    assert sorted(binary.vectors) == sorted(ascii.vectors)
    for name in ("in", "out", "vddh", "xdut.g", "vh#branch", "vin#branch"):
        assert binary.has(name), name
        np.testing.assert_allclose(binary.vector(name), ascii.vector(name), rtol=1e-12, atol=1e-18)
    np.testing.assert_allclose(binary.time, ascii.time, rtol=1e-12)
    assert binary.vector("vh#branch").max() < 0  # the supply delivers current

    result = dict(measure(tmp_path, "startup", device_check=False)[0])
    assert result["out_max_v"] == pytest.approx(5.0, abs=1e-3)
    with pytest.raises(MeasureError, match="xdut.m1 is a nlevel1, which has no rating"):
        figures(tmp_path, "startup")


# DEVICE VOLTAGE
def device_case(tmp_path, **vectors):
    time = grid(100 * NS)
    return make_case(tmp_path, "startup", time, {"out": 5.0, **{k: v(time) for k, v in vectors.items()}})


def worst_note(notes, label="device"):
    found = [note for note in notes if note.startswith(f"worst {label} ")]
    assert len(found) == 1, notes
    return found[0]


def test_device_voltage_worst_output_stage(tmp_path):
    folder = device_case(tmp_path, out=lambda t: bump(t, 30 * NS, 0.6, base=5.0))
    measured, notes = measure(folder, "startup")
    assert dict(measured)["device_v_max"] == pytest.approx(5.6)
    assert "worst device xdut.m1" in worst_note(notes) and "30 ns" in worst_note(notes)


def test_device_voltage_worst_cell_device(tmp_path):
    folder = device_case(tmp_path, **{"xdut.xcella.n1": lambda t: bump(t, 70 * NS, -1.2)})
    measured, notes = measure(folder, "startup")
    assert dict(measured)["device_v_max"] == pytest.approx(6.2)
    note = worst_note(notes)
    assert "xdut.xcella.xp" in note and "70 ns" in note
    assert "s (vddhc) to g (xdut.xcella.n1)" in note


THIN_CELLS = CELLS + """.subckt wooshift_thin i o vp vn
xtp o i vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xtn n1 i vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""
THIN_DECK = DECK.replace("xinv a in vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                         "xinv a in vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15\nxthin pd q vddl vss wooshift_thin")


def thin_case(tmp_path, **vectors):
    time = grid(100 * NS)
    values = {"out": 5.0, "pd": 0.0, "xdut.q": 1.8, "xdut.xthin.n1": 0.0}
    values.update({k: v(time) if callable(v) else v for k, v in vectors.items()})
    return make_case(tmp_path, "startup", time, values, deck=THIN_DECK, cells=THIN_CELLS)


def test_thin_devices_are_judged_apart_from_the_5v_devices(tmp_path):
    # in at -0.4 V puts 2.2 V across the 1.8 V pfet xinv, and 5.4 V from out to in, which share no device
    folder = thin_case(tmp_path, **{"in": lambda t: bump(t, 40 * NS, -0.4)})
    measured, notes = measure(folder, "startup")
    result = dict(measured)
    assert result["thin_v_max"] == pytest.approx(2.2)
    assert result["device_v_max"] == pytest.approx(5.0)
    note = worst_note(notes, "1.8 V device")
    assert "xdut.xinv (sky130_fd_pr__pfet_01v8)" in note and "40 ns" in note
    assert "s (vddl) to g (in)" in note


@pytest.mark.parametrize("low_in, high_n1, device", [(-0.4, 2.0, "xdut.xinv"), (-0.1, 2.4, "xdut.xthin.xtn")])
def test_thin_voltage_takes_the_worst_device(tmp_path, low_in, high_n1, device):
    folder = thin_case(tmp_path, **{"in": lambda t: bump(t, 20 * NS, low_in),
                                    "xdut.xthin.n1": lambda t: bump(t, 60 * NS, high_n1)})
    measured, notes = measure(folder, "startup")
    assert dict(measured)["thin_v_max"] == pytest.approx(max(1.8 - low_in, high_n1))
    assert f"worst 1.8 V device {device} " in worst_note(notes, "1.8 V device")


def test_thin_voltage_needs_every_device_net(tmp_path):
    folder = thin_case(tmp_path, **{"xdut.xthin.n1": None})
    with pytest.raises(MeasureError, match="no vector for net 'xdut.xthin.n1' of device xdut.xthin.xtn"):
        figures(folder, "startup")


@pytest.mark.parametrize("where, old, new, message", [
    ("cells", "sky130_fd_pr__nfet_g5v0d10v5", "nokit_nfet_5v", "xdut.xcella.xn is a nokit_nfet_5v, which has no rating"),
    ("deck", "xinv a in vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15\n", "",
     "no device under xdut is rated for thin_v_max"),
    ("deck", "xcella in a vddhc vss wooshift_cell_a", "xcella in a vddhc wooshift_cell_a",
     "3 nodes given to subcircuit wooshift_cell_a"),
    ("cells", "xn o i vn vn sky130", "xn o i vn sky130", "4 terminals, 3 given"),
])
def test_device_voltage_bad_netlists_fail(tmp_path, where, old, new, message):
    texts = {"deck": DECK, "cells": CELLS}
    assert old in texts[where]
    texts[where] = texts[where].replace(old, new)
    folder = make_case(tmp_path, "startup", grid(10 * NS), {}, deck=texts["deck"], cells=texts["cells"])
    with pytest.raises(MeasureError, match=message):
        figures(folder, "startup")


def test_device_voltage_needs_every_device_net(tmp_path):
    folder = make_case(tmp_path, "startup", grid(10 * NS), {"xdut.xcella.n1": None})
    with pytest.raises(MeasureError, match="xdut.xcella.n1"):
        figures(folder, "startup")


def test_device_voltage_instance_name(tmp_path):
    vectors = {"out": 5.0, "xdut.a": None, "xdut.xcella.n1": None, "xshift.a": 0.0, "xshift.xcella.n1": 0.0}
    folder = make_case(tmp_path, "startup", grid(10 * NS), vectors, instance="xshift")
    with pytest.raises(MeasureError, match="no top-level instance xdut"):
        figures(folder, "startup")
    assert figures(folder, "startup", instance="xshift")["device_v_max"] == pytest.approx(5.0)


# DELAY
def delay_case(tmp_path, fall_changes=True):
    time = grid(200 * NS)
    vin = steps(time, 0, [(20 * NS, 1.8), (35 * NS, 0), (60 * NS, 1.8), (110 * NS, 0)])
    changes = [(21 * NS, 5), (36 * NS, 0), (62.5 * NS, 5)] + ([(114 * NS, 0)] if fall_changes else [])
    out = steps(time, 0, changes, slew=1 * NS)
    return make_case(tmp_path, "delay", time, {"in": vin, "out": out}, ".param t_measure=50n")


def test_delay(tmp_path):
    result = figures(delay_case(tmp_path), "delay")
    assert result["tpd_rise_ns"] == pytest.approx(2.5)
    assert result["tpd_fall_ns"] == pytest.approx(4.0)


def test_delay_without_output_edge_fails(tmp_path):
    code, stdout, stderr = cli(delay_case(tmp_path, fall_changes=False), "delay")
    assert code != 0 and stdout == ""
    assert "no falling crossing of out" in stderr


def test_delay_missing_param_fails(tmp_path):
    folder = delay_case(tmp_path)
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace(".param t_measure=50n", ""))
    code, stdout, stderr = cli(folder, "delay")
    assert code != 0 and stdout == "" and "t_measure" in stderr


# TOGGLE
def toggle_case(tmp_path, out_changes, step_oa=0.07, step_oab=0.02, pd_at=None, read="100n",
                b_changes=((62.5, 1.8), (83.5, 0))):
    """Burst edges from 60 to 140 ns, the last one rising, then a lone falling edge at 400 ns. Cell A's
    high node (oa after a rise, oab after a fall) sits its step below VDDH, the low one at 0 V."""
    time = grid(600 * NS)
    edges = [60, 80, 100, 120, 140, 400]
    vin = steps(time, 0, [(t * NS, 1.8 * (k % 2 == 0)) for k, t in enumerate(edges)])
    out = steps(time, 0, [(t * NS, v) for t, v in out_changes], slew=1 * NS)
    a = steps(time, 0, [(61 * NS, 1.8), (81 * NS, 0)])
    b = steps(time, 0, [(t * NS, v) for t, v in b_changes])
    oa = steps(time, 0, [(141 * NS, 5 - step_oa), (401 * NS, 0)])
    oab = steps(time, 5, [(141 * NS, 0), (401 * NS, 5 - step_oab)])
    pd = 0.0 if pd_at is None else steps(time, 0, [(pd_at * NS, 1.8)])
    vectors = {"in": vin, "out": out, "xdut.a": a, "xdut.b": b, "xdut.oa": oa, "xdut.oab": oab, "pd": pd}
    return make_case(tmp_path, "toggle", time, vectors, f".param t_start=50n half_periods=4 t_step_read={read}")


def test_toggle_counts_partial_swing(tmp_path):
    folder = toggle_case(tmp_path, [(63, 5), (83, 0), (103, 5), (123, 1.0), (143, 5)])
    result = figures(folder, "toggle")
    assert result["missed_half_periods"] == 1
    assert result["td_rise_ns"] == pytest.approx(1.5)
    assert result["td_fall_ns"] == pytest.approx(2.5)


def test_toggle_without_b_reports_the_missed_half_periods(tmp_path):
    # b stuck low: t_d can't be read, and the missed half periods still reach the row
    folder = toggle_case(tmp_path, [(63, 5), (83, 0)], b_changes=[])
    result = figures(folder, "toggle")
    assert result["missed_half_periods"] == 2
    assert "td_rise_ns" not in result and "td_fall_ns" not in result
    code, stdout, _ = cli(folder, "toggle")
    assert code == 0 and "t_d not read, as out missed 2 half periods" in stdout


def test_toggle_without_b_fails_where_out_follows(tmp_path):
    folder = toggle_case(tmp_path, [(63, 5), (83, 0), (103, 5), (123, 0), (143, 5)], b_changes=[])
    with pytest.raises(MeasureError, match="xdut.b"):
        figures(folder, "toggle")


def test_toggle_inverted_output_misses_every_half_period(tmp_path):
    folder = toggle_case(tmp_path, [(10, 5), (63, 0), (83, 5), (103, 0), (123, 5), (143, 0)])
    assert figures(folder, "toggle")["missed_half_periods"] == 4


@pytest.mark.parametrize("step_oa, step_oab", [(0.07, 0.02), (0.02, 0.07)])
def test_toggle_high_node_step(tmp_path, step_oa, step_oab):
    folder = toggle_case(tmp_path, [(63, 5)], step_oa, step_oab)
    assert figures(folder, "toggle")["high_step_v"] == pytest.approx(0.07)


def test_toggle_high_node_step_skips_edges_with_pd(tmp_path):
    folder = toggle_case(tmp_path, [(63, 5)], 0.3, 0.02, pd_at=450)
    assert figures(folder, "toggle")["high_step_v"] == pytest.approx(0.3)


def test_toggle_high_node_step_needs_a_lone_edge(tmp_path):
    with pytest.raises(MeasureError, match="left alone"):
        figures(toggle_case(tmp_path, [(63, 5)], read="300n"), "toggle")
    with pytest.raises(MeasureError, match="t_step_read"):
        figures(toggle_case(tmp_path, [(63, 5)], read="0"), "toggle")


def test_toggle_needs_enough_edges(tmp_path):
    folder = toggle_case(tmp_path, [(63, 5)])
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("half_periods=4", "half_periods=6"))
    with pytest.raises(MeasureError, match="needs 7"):
        figures(folder, "toggle")


# ENERGY
def energy_case(tmp_path, supply=True):
    time = grid(100 * NS)
    vectors = {"vhc#branch": -1e-3 * time / (100 * NS), "vddhc": 5.0 if supply else None}
    params = ".param t_energy_start=20.05n t_energy_stop=80.05n cycles=3"
    return make_case(tmp_path, "energy", time, vectors, params)


def test_energy(tmp_path):
    start, stop = 20.05 * NS, 80.05 * NS
    expected = 5.0 * 1e-3 / (100 * NS) * (stop ** 2 - start ** 2) / 2 / 3 * 1e12
    assert figures(energy_case(tmp_path), "energy")["e_cells_pj"] == pytest.approx(expected, rel=1e-9)


def test_energy_without_supply_vector_uses_vddh(tmp_path):
    run = Run(energy_case(tmp_path, supply=False), "energy")
    start, stop = 20.05 * NS, 80.05 * NS
    expected = 5.0 * 1e-3 / (100 * NS) * (stop ** 2 - start ** 2) / 2 / 3 * 1e12
    assert dict(benches.energy(run))["e_cells_pj"] == pytest.approx(expected, rel=1e-9)


def test_energy_window_outside_run_fails(tmp_path):
    folder = energy_case(tmp_path)
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("80.05n", "180n"))
    with pytest.raises(MeasureError, match="outside the run"):
        figures(folder, "energy")


# IDLE
def idle_case(tmp_path, droop_high, droop_low, low_pulse=True, early_step=0.0, in_edges=(2, 202), high_pulse=(20, 30)):
    """In rises at 2 ns and falls at 202 ns, so the droop windows open at 52 and 252 ns. A step of
    early_step on oa from 60 to 110 ns lies inside the droop window and ahead of a late rch pulse."""
    time = grid(400 * NS)
    rch = steps(time, 0, [(high_pulse[0] * NS, 1.95), (high_pulse[1] * NS, 0)]
                + ([(230 * NS, 1.95), (240 * NS, 0)] if low_pulse else []))
    vin = steps(time, 0, [(in_edges[0] * NS, 1.95), (in_edges[1] * NS, 0)])
    early = -early_step * ((time >= 60 * NS) & (time < 110 * NS))
    vectors = {
        "rch": rch,
        "in": vin,
        "xdut.oa": (bump(time, 100 * NS, -droop_high, 5.5) + bump(time, 10 * NS, -1.0) + bump(time, 40 * NS, -0.8)
                    + bump(time, 300 * NS, -2.0) + early),
        "xdut.oab": bump(time, 300 * NS, -droop_low, 5.5) + bump(time, 100 * NS, -2.5) + bump(time, 240 * NS, -0.8),
        "vh#branch": -1e-6 + bump(time, 10 * NS, -1e-3),
        "vhc#branch": np.full_like(time, -0.5e-6),
        "vl#branch": np.full_like(time, -0.2e-6),
        "vddhc": 5.5,
    }
    params = (".param vdd=1.95 vddh=5.5\n"
              ".param t_droop_settle=50n\n"
              ".param t_high_start=0 t_high_stop=200n t_low_start=200n t_low_stop=400n")
    return make_case(tmp_path, "idle", time, vectors, params)


@pytest.mark.parametrize("droop_high, droop_low", [(0.2, 0.35), (0.35, 0.2)])
def test_idle(tmp_path, droop_high, droop_low):
    result = figures(idle_case(tmp_path, droop_high, droop_low), "idle")
    assert result["droop_v"] == pytest.approx(0.35)
    assert result["ivddh_avg_ua"] == pytest.approx(1.5, rel=1e-6)
    assert result["ivddl_avg_ua"] == pytest.approx(0.2, rel=1e-6)


def test_idle_droop_window_opens_after_the_edge_not_the_pulse(tmp_path):
    result = figures(idle_case(tmp_path, 0.1, 0.1, early_step=0.3, high_pulse=(150, 160)), "idle")
    assert result["droop_v"] == pytest.approx(0.4, abs=1e-6)


def test_idle_without_input_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="no falling input edge"):
        figures(idle_case(tmp_path, 0.1, 0.1, in_edges=(2, 500)), "idle")


def test_idle_without_recharge_pulse_fails(tmp_path):
    with pytest.raises(MeasureError, match="no rch pulse in the low phase"):
        figures(idle_case(tmp_path, 0.1, 0.1, low_pulse=False), "idle")


# MISMATCH
def mismatch_case(tmp_path, delays, window="20n"):
    time = grid(220 * NS)
    edges = [60, 90, 120, 150, 180]
    vin = steps(time, 0, [(t * NS, 1.8 * (k % 2 == 0)) for k, t in enumerate(edges)])
    out = steps(time, 0, [((t + d) * NS, 5 * (k % 2 == 0)) for k, (t, d) in enumerate(zip(edges, delays))],
                slew=1 * NS)
    params = f".param t_measure=50n edges=4 window={window}"
    return make_case(tmp_path, "mismatch", time, {"in": vin, "out": out}, params)


@pytest.mark.parametrize("delays", [[7, 2, 3, 2, 2], [2, 3, 2, 7, 2]])
def test_mismatch_worst_delay(tmp_path, delays):
    result = figures(mismatch_case(tmp_path, delays), "mismatch")
    assert result["failed_transitions"] == 0
    assert result["tpd_max_ns"] == pytest.approx(7.0)


def test_mismatch_slow_edge_counts_window(tmp_path):
    result = figures(mismatch_case(tmp_path, [2, 3, 25, 2, 2]), "mismatch")
    assert result["failed_transitions"] == 1
    assert result["tpd_max_ns"] == pytest.approx(20.0)


def test_mismatch_response_after_next_edge_fails(tmp_path):
    result = figures(mismatch_case(tmp_path, [2, 3, 32, 4, 2], window="40n"), "mismatch")
    assert result["failed_transitions"] == 1
    assert result["tpd_max_ns"] == pytest.approx(40.0)


# POWERDOWN
def powerdown_case(tmp_path, wakes, bumps, collapse_bumps=(0.1, 0.1), falls=(150, 150), low_glitch=None,
                   clamp=True, ramp_params=None, wake_limit="500n", collapse=True):
    """VDDL up at 100 ns, lost at 3000 and 4200 ns, with the clamp set 350 ns later, and back from 3400 and 4600 ns. pd is released at
    300 and 2000 ns with in high, and at 1000 ns with in low."""
    time = grid(5000 * NS, 0.5 * NS)
    vddl = np.interp(time, [0, 100 * NS, 3000 * NS, 3050 * NS, 3400 * NS, 3500 * NS,
                            4200 * NS, 4250 * NS, 4600 * NS, 4700 * NS],
                     [0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 1.8] if collapse else [0, 1.8] + [1.8] * 8)
    pd = steps(time, 1, [(300 * NS, 0), (900 * NS, 1), (1000 * NS, 0), (1700 * NS, 1), (2000 * NS, 0)]) * vddl
    vin = steps(time, 0, [(250 * NS, 1), (950 * NS, 0), (1600 * NS, 1)]) * vddl / 1.8

    changes = [(300 * NS + wakes[0], 5), (902 * NS, 0)]
    if low_glitch is not None:
        changes += [(1010 * NS, 5), (1000 * NS + low_glitch, 0)]
    changes += [(1604 * NS, 5), (1702 * NS, 0)]
    if wakes[1] is not None:
        changes += [(2000 * NS + wakes[1], 5)]
    changes += [(3000 * NS + falls[0] * NS, 0), (3800 * NS, 5), (4200 * NS + falls[1] * NS, 0), (4900 * NS, 5)]
    out = steps(time, 0, changes, slew=1 * NS)
    out += bump(time, 50 * NS, 0.2) + bump(time, 200 * NS, 0.45) + bump(time, 903.5 * NS, 2.0, width=1 * NS)
    out += bump(time, 950 * NS, bumps[0]) + bump(time, 1850 * NS, bumps[1])
    out += bump(time, 3330 * NS, 1.0) + bump(time, 4530 * NS, 1.0)  # before the clamp sets
    out += bump(time, 3370 * NS, collapse_bumps[0]) + bump(time, 4570 * NS, collapse_bumps[1])
    out += bump(time, 3450 * NS, 0.25)

    vectors = {"vddl": vddl, "pd": pd, "in": vin, "out": out}
    if clamp == "stuck":
        vectors["xdut.clamp"] = steps(time, 5, [(150 * NS, 0)], slew=1 * NS)
    elif clamp:
        vectors["xdut.clamp"] = steps(time, 5, [(150 * NS, 0), (3350 * NS, 5), (3600 * NS, 0),
                                                 (4550 * NS, 5), (4800 * NS, 0)], slew=1 * NS)
    if ramp_params is None:
        ramp_params = ".param ramp_start_1=0 ramp_stop_1=150n ramp_start_2=3400n ramp_stop_2=3700n"
    params = ".param t_pd_settle=6n\n" + ramp_params
    if wake_limit:
        params += f"\n.param t_wake_limit={wake_limit}"
    return make_case(tmp_path, "powerdown", time, vectors, params)


@pytest.mark.parametrize("wakes, bumps, collapse_bumps, falls", [
    ((200, 350), (0.3, 0.4), (0.1, 0.2), (150, 290)),
    ((350, 200), (0.4, 0.3), (0.2, 0.1), (290, 150)),
])
def test_powerdown(tmp_path, wakes, bumps, collapse_bumps, falls):
    wakes = [w * NS - 0.5 * NS for w in wakes]  # 90 % of the 1 ns output edge lies 0.4 ns after its centre
    result = figures(powerdown_case(tmp_path, wakes, bumps, collapse_bumps, falls), "powerdown")
    assert result["out_pd_max_v"] == pytest.approx(0.4)
    assert result["out_ramp_max_v"] == pytest.approx(0.25)
    assert result["wake_ns"] == pytest.approx(349.9)
    assert result["out_collapse_max_v"] == pytest.approx(0.2)
    # 0.5 V of the falling edge lies 0.4 ns after its centre, 99 % of VDDL 0.5 ns into its fall
    assert result["collapse_out_low_ns"] == pytest.approx(289.9)


def test_powerdown_wake_with_input_low(tmp_path):
    wakes = [100 * NS, 100 * NS]
    quiet = figures(powerdown_case(tmp_path / "quiet", wakes, (0.1, 0.1)), "powerdown")
    assert quiet["wake_ns"] == pytest.approx(100.4)
    glitch = figures(powerdown_case(tmp_path / "glitch", wakes, (0.1, 0.1), low_glitch=420 * NS), "powerdown")
    assert glitch["wake_ns"] == pytest.approx(420.4)  # 10 % of the falling edge, 0.4 ns after its centre


def test_powerdown_output_that_never_follows_in_low(tmp_path):
    result = figures(powerdown_case(tmp_path, [100 * NS, 100 * NS], (0.1, 0.1), low_glitch=650 * NS), "powerdown")
    assert result["wake_ns"] == pytest.approx(4000.0)


def test_powerdown_output_that_never_wakes(tmp_path):
    result = figures(powerdown_case(tmp_path, [100 * NS, None], (0.1, 0.1)), "powerdown")
    assert result["wake_ns"] == pytest.approx(3000.0)


def test_powerdown_collapse_without_clamp_set(tmp_path):
    result = figures(powerdown_case(tmp_path / "stuck", [100 * NS, 100 * NS], (0.1, 0.1), clamp="stuck"), "powerdown")
    assert result["out_collapse_max_v"] == pytest.approx(5.0)  # out is still high when vddl is at 10 %
    folder = powerdown_case(tmp_path / "missing", [100 * NS, 100 * NS], (0.1, 0.1), clamp=False)
    with pytest.raises(MeasureError, match="xdut.clamp"):
        figures(folder, "powerdown")


def test_powerdown_needs_a_collapse_and_a_wake_limit(tmp_path):
    folder = powerdown_case(tmp_path / "steady", [100 * NS, 100 * NS], (0.1, 0.1), collapse=False)
    with pytest.raises(MeasureError, match="vddl never falls"):
        figures(folder, "powerdown")
    folder = powerdown_case(tmp_path / "limit", [100 * NS, 100 * NS], (0.1, 0.1), wake_limit="")
    with pytest.raises(MeasureError, match="t_wake_limit"):
        figures(folder, "powerdown")
    folder = powerdown_case(tmp_path / "short", [100 * NS, 100 * NS], (0.1, 0.1), low_glitch=650 * NS,
                            wake_limit="700n")
    with pytest.raises(MeasureError, match="less than t_wake_limit"):
        figures(folder, "powerdown")


def test_powerdown_needs_ramp_windows(tmp_path):
    folder = powerdown_case(tmp_path / "none", [100 * NS, 100 * NS], (0.1, 0.1), ramp_params="")
    with pytest.raises(MeasureError, match="ramp_start_1"):
        figures(folder, "powerdown")
    folder = powerdown_case(tmp_path / "half", [100 * NS, 100 * NS], (0.1, 0.1),
                            ramp_params=".param ramp_start_1=0 ramp_stop_1=150n ramp_start_2=1u")
    with pytest.raises(MeasureError, match="ramp_stop_2"):
        figures(folder, "powerdown")


# STARTUP
def test_startup(tmp_path):
    time = grid(100 * NS)
    folder = make_case(tmp_path, "startup", time, {"out": bump(time, 40 * NS, 0.37)})
    result = figures(folder, "startup")
    assert result["out_max_v"] == pytest.approx(0.37)
    assert result["device_v_max"] == pytest.approx(5.0)


# VDDH RAMP
def vddh_ramp_case(tmp_path, follows, low_bump=0.3, fall_back=False,
                   windows=".param low_start_1=10n low_stop_1=90n high_start_1=100n high_stop_1=900n "
                           "high_start_2=1000n high_stop_2=2000n"):
    """VDDH ramps to 5 V over 100 ns from 100 ns and from 1000 ns, so it passes 4.5 V at 190 and 1090 ns."""
    time = grid(2000 * NS, 0.5 * NS)
    vddh = np.interp(time, [0, 100 * NS, 200 * NS, 900 * NS, 950 * NS, 1000 * NS, 1100 * NS],
                     [0, 0, 5, 5, 0, 0, 5])
    out = bump(time, 50 * NS, low_bump)
    for ready, stop, follow in zip((190 * NS, 1090 * NS), (900 * NS, 2000 * NS), follows):
        if follow is None:
            continue
        rise = ready + follow * NS - 0.4 * NS  # 90 % of the 1 ns edge lies 0.4 ns after its centre
        changes = [(rise, 5), (rise + 150 * NS, 0)] if fall_back else [(rise, 5), (stop + 20 * NS, 0)]
        out = out + steps(time, 0, changes, slew=1 * NS)
    params = ".param t_follow_limit=500n\n" + windows
    return make_case(tmp_path, "vddh_ramp", time, {"vddh": vddh, "in": 1.8, "out": out}, params)


@pytest.mark.parametrize("follows", [(120, 300), (300, 120)])
def test_vddh_ramp(tmp_path, follows):
    result = figures(vddh_ramp_case(tmp_path, follows), "vddh_ramp")
    assert result["out_low_max_v"] == pytest.approx(0.3)
    assert result["follow_ns"] == pytest.approx(300, abs=0.1)


def test_vddh_ramp_output_high_before_vddh_is_ready(tmp_path):
    result = figures(vddh_ramp_case(tmp_path, (-30, -60)), "vddh_ramp")
    assert result["follow_ns"] == 0


def test_vddh_ramp_output_tracking_a_slow_ramp_follows(tmp_path):
    """VDDH still rises past 4.5 V toward 5.5 V, and out tracks it from 1700 ns."""
    time = grid(2000 * NS, 0.5 * NS)
    vddh = np.interp(time, [0, 100 * NS, 1900 * NS], [0, 0, 5.5])
    out = np.where(time > 1700 * NS, 0.98 * vddh, 0.0)
    params = (".param vddh=5.5 t_follow_limit=500n\n"
              ".param low_start_1=10n low_stop_1=90n high_start_1=100n high_stop_1=2000n")
    folder = make_case(tmp_path, "vddh_ramp", time, {"vddh": vddh, "in": 1.8, "out": out}, params)
    ready = 100 + 1800 * 4.499 / 5.5
    assert figures(folder, "vddh_ramp")["follow_ns"] == pytest.approx(1700 - ready, abs=0.5)


def test_vddh_ramp_output_that_never_follows(tmp_path):
    result = figures(vddh_ramp_case(tmp_path, (120, None)), "vddh_ramp")
    assert result["follow_ns"] == pytest.approx(2000 - 1089.98, abs=0.1)


def test_vddh_ramp_output_that_falls_back(tmp_path):
    result = figures(vddh_ramp_case(tmp_path / "back", (120, 100), fall_back=True), "vddh_ramp")
    assert result["follow_ns"] == pytest.approx(2000 - 1089.98, abs=0.1)


def test_vddh_ramp_bad_windows_fail(tmp_path):
    with pytest.raises(MeasureError, match="low_start_1"):
        figures(vddh_ramp_case(tmp_path / "none", (100, 100), windows=".param high_start_1=100n high_stop_1=900n"),
                "vddh_ramp")
    with pytest.raises(MeasureError, match="ends before it starts"):
        figures(vddh_ramp_case(tmp_path / "reversed", (100, 100),
                               windows=".param low_start_1=90n low_stop_1=10n high_start_1=100n high_stop_1=900n"),
                "vddh_ramp")
    with pytest.raises(MeasureError, match="never reaches"):
        figures(vddh_ramp_case(tmp_path / "short", (100, 100),
                               windows=".param low_start_1=10n low_stop_1=90n high_start_1=100n high_stop_1=150n"),
                "vddh_ramp")


# MACRO
def macro_case(tmp_path, stuck=False, t_start="50n", min_pulse="1n", rise=(2, 2, 2), fall=(2, 2)):
    """Delays of out after the rising edges of in at 100, 300 and 400 ns and the falling ones at 200 and
    1600 ns. The edges at 1200 and 1250 ns lie in the wake after pd."""
    time = grid(2000 * NS, 0.5 * NS)
    vin = steps(time, 0, [(t * NS, v) for t, v in [(100, 1.8), (200, 0), (300, 1.8), (303, 0), (400, 1.8),
                                                   (1200, 0), (1250, 1.8), (1600, 0)]])
    pd = steps(time, 0, [(600 * NS, 1.8), (900 * NS, 0)])
    changes = [(100 + rise[0], 5), (200 + fall[0], 0), (300 + rise[1], 5), (305, 0), (400 + rise[2], 5),
               (602, 0), (1100, 5), (1202, 0), (1257, 5)]
    if not stuck:
        changes.append((1600 + fall[1], 0))
    out = steps(time, 0, [(t * NS, v) for t, v in changes], slew=1 * NS)
    params = f".param t_start={t_start} t_delay_limit=6n t_wake_limit=500n t_min_pulse={min_pulse}"
    return make_case(tmp_path, "macro", time, {"in": vin, "pd": pd, "out": out}, params)


def short_pulse_case(tmp_path, min_pulse, out_fall, lead=True):
    """A 2 ns input pulse at 300 ns whose output is stretched to end at out_fall ns, after a 50 ns pulse."""
    time = grid(600 * NS, 0.5 * NS)
    vin = steps(time, 0, ([(100 * NS, 1.8), (150 * NS, 0)] if lead else []) + [(300 * NS, 1.8), (302 * NS, 0)])
    out = steps(time, 0, ([(102 * NS, 5), (152 * NS, 0)] if lead else []) + [(302 * NS, 5), (out_fall * NS, 0)],
                slew=1 * NS)
    params = f".param t_start=50n t_delay_limit=6n t_wake_limit=500n t_min_pulse={min_pulse}"
    return make_case(tmp_path, "macro", time, {"in": vin, "pd": 0.0, "out": out}, params)


def test_macro(tmp_path):
    result = figures(macro_case(tmp_path), "macro")
    assert result["errors"] == 0
    assert result["samples"] == 13
    assert result["tpd_rise_max_ns"] == pytest.approx(2.0)
    assert result["tpd_fall_max_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("rise, fall", [((3.5, 2, 2.5), (4.5, 2)), ((2.5, 2, 3.5), (2, 4.5))])
def test_macro_edge_delays(tmp_path, rise, fall):
    result = figures(macro_case(tmp_path, rise=rise, fall=fall), "macro")
    assert result["errors"] == 0
    assert result["tpd_rise_max_ns"] == pytest.approx(3.5)  # the 7 ns rise in the wake is left out
    assert result["tpd_fall_max_ns"] == pytest.approx(4.5)


def test_macro_edge_delay_needs_both_edges(tmp_path):
    with pytest.raises(MeasureError, match="edge of in that out follows"):
        figures(short_pulse_case(tmp_path, "5n", 310, lead=False), "macro")

    # in rises at 100 ns, and its one fall starts a 2 ns low pulse
    time = grid(600 * NS, 0.5 * NS)
    vin = steps(time, 0, [(100 * NS, 1.8), (300 * NS, 0), (302 * NS, 1.8)])
    out = steps(time, 0, [(102 * NS, 5)], slew=1 * NS)
    params = ".param t_start=50n t_delay_limit=6n t_wake_limit=500n t_min_pulse=5n"
    folder = make_case(tmp_path / "rise", "macro", time, {"in": vin, "pd": 0.0, "out": out}, params)
    with pytest.raises(MeasureError, match="no falling edge"):
        figures(folder, "macro")


def test_macro_stuck_output(tmp_path):
    result = figures(macro_case(tmp_path, stuck=True), "macro")
    assert result["errors"] == 2
    assert result["samples"] == 13


def test_macro_stretched_short_pulse_is_not_sampled_at_its_end(tmp_path):
    assert figures(short_pulse_case(tmp_path / "long", "5n", 310), "macro")["errors"] == 0
    assert figures(short_pulse_case(tmp_path / "short", "1n", 310), "macro")["errors"] == 1


def test_macro_stretched_pulse_must_still_end(tmp_path):
    result = figures(short_pulse_case(tmp_path, "5n", 650), "macro")
    assert result["errors"] == 1
    assert result["samples"] == 5


def test_macro_needs_min_pulse(tmp_path):
    folder = macro_case(tmp_path)
    deck = (folder / "run.sp").read_text().replace(" t_min_pulse=1n", "")
    (folder / "run.sp").write_text(deck)
    with pytest.raises(MeasureError, match="t_min_pulse"):
        figures(folder, "macro")


def test_macro_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no samples"):
        figures(macro_case(tmp_path, t_start="1950n"), "macro")


# COMMAND LINE
def test_cli_prints_figures(tmp_path):
    folder = delay_case(tmp_path)
    code, stdout, stderr = cli(folder, "delay")
    assert code == 0, stderr
    lines = stdout.splitlines()
    figure_lines = [line for line in lines if "=" in line]
    assert figure_lines == ["tpd_rise_ns = 2.5", "tpd_fall_ns = 4", "device_v_max = 5", "thin_v_max = 1.8"]
    assert len(lines) > len(figure_lines)


@pytest.mark.parametrize("limit, listed", [(None, 2), ("1", 1), ("3", 2)])
def test_cli_lists_failures_up_to_the_note_limit(tmp_path, limit, listed):
    environ = {"SIGNOFF_DIR": str(macro_case(tmp_path, stuck=True))}
    if limit is not None:
        environ["MEASURE_NOTE_LIMIT"] = limit
    stdout, stderr = io.StringIO(), io.StringIO()
    assert main(["macro"], environ, stdout, stderr) == 0, stderr.getvalue()
    lines = stdout.getvalue().splitlines()
    assert "errors = 2" in lines
    assert [line for line in lines if line.startswith("error at")][:1] == ["error at 1606 ns, expected 0, out 5 V"]
    assert len([line for line in lines if line.startswith("error at")]) == listed


@pytest.mark.parametrize("limit", ["0", "-2", "two", ""])
def test_cli_garbled_note_limit_fails(tmp_path, limit):
    environ = {"SIGNOFF_DIR": str(macro_case(tmp_path, stuck=True)), "MEASURE_NOTE_LIMIT": limit}
    stdout, stderr = io.StringIO(), io.StringIO()
    assert main(["macro"], environ, stdout, stderr) == 1
    assert "MEASURE_NOTE_LIMIT" in stderr.getvalue()


def test_cli_without_device_voltage(tmp_path):
    folder = make_case(tmp_path, "startup", grid(10 * NS), {"out": 0.2, "xdut.a": None})
    stdout, stderr = io.StringIO(), io.StringIO()
    assert main(["startup", "--no-device-voltage"], {"SIGNOFF_DIR": str(folder)}, stdout, stderr) == 0
    assert [line for line in stdout.getvalue().splitlines() if "=" in line] == ["out_max_v = 0.2"]
    code, stdout, stderr = cli(folder, "startup")
    assert code != 0 and "no vector for net 'xdut.a'" in stderr


def test_cli_failures(tmp_path):
    code, stdout, stderr = cli(tmp_path, "startup", environ={})
    assert code != 0 and stdout == "" and "SIGNOFF_DIR" in stderr

    folder = make_case(tmp_path, "startup", grid(10 * NS), {})
    (folder / "startup.raw").unlink()
    code, stdout, stderr = cli(folder, "startup")
    assert code != 0 and stdout == "" and "startup.raw" in stderr

    make_case(tmp_path, "startup", grid(10 * NS), {"out": None})
    code, stdout, stderr = cli(folder, "startup")
    assert code != 0 and stdout == "" and "no vector 'out'" in stderr


def test_module_entry_point(tmp_path):
    time = grid(20 * NS)
    folder = make_case(tmp_path, "startup", time, {"out": bump(time, 10 * NS, 0.25)})
    environ = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure", "startup"], cwd=ROOT, env=environ,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "out_max_v = 0.25" in result.stdout.splitlines()

    environ.pop("SIGNOFF_DIR")
    result = subprocess.run([sys.executable, "-m", "measure", "startup"], cwd=ROOT, env=environ,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""



# RAW FILE CLEAN-UP
def test_drop_raw_removes_the_file_after_success(tmp_path):
    folder = device_case(tmp_path, out=lambda t: bump(t, 30 * NS, 0.6, base=5.0))
    stdout, stderr = io.StringIO(), io.StringIO()
    assert main(["startup", "--drop-raw"], {"SIGNOFF_DIR": str(folder)}, stdout, stderr) == 0
    assert "out_max_v = 5.6" in stdout.getvalue()
    assert not (folder / "startup.raw").exists()


def test_drop_raw_keeps_the_file_when_asked(tmp_path):
    folder = device_case(tmp_path)
    environ = {"SIGNOFF_DIR": str(folder), "MEASURE_KEEP_RAW": "1"}
    assert main(["startup", "--drop-raw"], environ, io.StringIO(), io.StringIO()) == 0
    assert (folder / "startup.raw").exists()


def test_drop_raw_keeps_the_file_after_a_failure(tmp_path):
    folder = make_case(tmp_path, "startup", grid(10 * NS), {"xdut.xcella.n1": None})
    assert main(["startup", "--drop-raw"], {"SIGNOFF_DIR": str(folder)}, io.StringIO(), io.StringIO()) == 1
    assert (folder / "startup.raw").exists()


# SUPPLY ROWS
def test_supply_rows_of_the_configuration(monkeypatch):
    from measure.supply import judges
    monkeypatch.chdir(ROOT)
    assert judges("signoff/wooshift.toml", 1.5) == (["delay_rise", "delay_fall", "model_delay"], ["ss_cold", "ss_hot"])
    assert judges("signoff/wooshift.toml", 1.2) == (["function_1v2"], [])
    assert judges("signoff/wooshift.toml", 1.95) == ([], ["ff_hot"])


def test_supply_rows_of_a_bad_configuration(tmp_path):
    from measure.supply import judges, main
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = tt")
    with pytest.raises(MeasureError, match="cannot read"):
        judges(tmp_path / "garbled.toml", 1.5)
    (tmp_path / "empty.toml").write_text('kind = "analog"\n')
    with pytest.raises(MeasureError, match="no corner"):
        judges(tmp_path / "empty.toml", 1.5)
    assert main([str(tmp_path / "missing.toml"), "1.5"]) == 1
    (tmp_path / "no_vdd.toml").write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "delay"\n')
    with pytest.raises(MeasureError, match="lacks its name or VDDL"):
        judges(tmp_path / "no_vdd.toml", 1.5)
    assert main([str(tmp_path / "no_vdd.toml"), "1.5"]) == 1

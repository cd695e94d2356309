#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.low_supply import read as read_low_supply  # noqa: E402
from measure.records import RECORDS, read_csv, wake_timing  # noqa: E402

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOGIC_BENCHES = {"logic", "logic_reset", "flow"}
GROUPS = [
    ("binding", "Locked rows"),
    ("stretch", "Stretch rows"),
    ("own", "Own rows"),
    ("cell", "Cell rows"),
]
LAYOUT_BLOCKS = [
    ("area_cell_a", "cell A"),
    ("area_cell_b", "cell B"),
    ("area_front_end", "front end"),
    ("area_buffer", "buffer"),
    ("area_recharge", "recharge block"),
    ("area_clamp", "clamp"),
]
LAYOUT_PICTURES = {"area_front_end": "delay"}
# Conditions that a locked row's description leaves out
ROW_CONDITIONS = {"ramp_hold": "monitor in reset until VDDL reaches 1.5 V"}
PLOT_SIZE = (6.0, 3.5)  # inches at 100 dpi
PLOT_DPI = 100


class DatasheetError(Exception):
    """An input of the datasheet is missing or unreadable."""


# CONFIGURATIONS
@dataclass
class Corner:
    name: str
    process: str
    vddl: float
    vddh: float
    temp: float
    passives: str


@dataclass
class Row:
    config: str
    spec: dict
    group: str
    values: list = field(default_factory=list)  # (where, value, netlist)

    @property
    def name(self):
        return self.spec["name"]

    @property
    def bench(self):
        return self.spec["figure"].split(".")[0]


@dataclass
class Config:
    name: str
    corners: list
    rows: list
    extracted_cells: list
    all_extracted: bool


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_corners(table, path):
    try:
        return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["params"]["vddh"]), float(c["temp"]),
                       c.get("res", "typical")) for c in table.get("corner", [])]
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{path}: a corner lacks its process, vdd, vddh or temp") from None


def load_config(path):
    path = Path(path)
    table = read_toml(path)
    corners = read_corners(table, path)
    rows = []
    if "include" in table:
        included_path = path.parent.parent / table["include"]
        included = read_toml(included_path)
        corners = corners or read_corners(included, included_path)
        rows += [Row(path.stem, spec, "stretch" if spec.get("stretch") else "binding")
                 for spec in included.get("spec", [])]
        own = "own"
    else:
        own = "cell"
    rows += [Row(path.stem, spec, own) for spec in table.get("spec", [])]
    for row in rows:
        if "name" not in row.spec or "figure" not in row.spec or "unit" not in row.spec:
            raise DatasheetError(f"{path}: a row lacks its name, figure or unit")
    extracted = [cell["name"] for cell in table.get("cell", []) if "layout" in cell]
    return Config(path.stem, corners, rows, extracted, "layout" in table.get("library", {}))


# SIGN-OFF VALUES
def read_values(path):
    """Rows of one values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so there are no sign-off values")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{line_number}: garbled line {','.join(line)}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value {line[2]!r} is not a number")
        if any(line[0] == row and line[1] == where for row, where, *_ in values):
            raise DatasheetError(f"{path}:{line_number}: row {line[0]} at {line[1]} is given twice")
        values.append((line[0], line[1], value, line[3], line[4]))
    return values


def attach_values(config, values, path):
    rows = {row.name: row for row in config.rows}
    for name, where, value, unit, netlist in values:
        if name not in rows:
            raise DatasheetError(f"{path}: row {name} is not in the {config.name} configuration")
        if unit != rows[name].spec["unit"]:
            raise DatasheetError(f"{path}: row {name} is in {unit!r}, the configuration says "
                                 f"{rows[name].spec['unit']!r}")
        rows[name].values.append((where, value, netlist))


def read_pending(path):
    """Open items of signoff/pending by their first word."""
    items = {}
    if not Path(path).is_file():
        return items
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, text = line.strip().partition(" ")
        items[key] = text.strip()
    return items


def pending_note(pending, row):
    return pending.get(f"{row.config}:spec:{row.name}") or pending.get(row.name)


# JUDGEMENT
def limit_kind(spec):
    if "max" in spec and "min" in spec:
        raise DatasheetError(f"row {spec['name']} has both a min and a max")
    if "max" in spec:
        return "max"
    if "min" in spec:
        return "min"
    return None


def worst(values, kind):
    """Worst (where, value): the smallest for a min row, else the largest."""
    if not values:
        return None
    pick = min if kind == "min" else max
    value = pick(value for _, value, *_ in values)
    where = next(where for where, candidate, *_ in values if candidate == value)
    return where, value


def judge(spec, figure):
    kind = limit_kind(spec)
    if kind is None:
        return "reported"
    limit = float(spec[kind])
    if kind == "max":
        return "met" if figure <= limit else "not met"
    return "met" if figure >= limit else "not met"


def corner_of(where, corners):
    words = where.split()
    return words[0] if words and words[0] in {c.name for c in corners} else None


def missing_runs(row, corners):
    """Corners or samples that the row asks for and the run lacks."""
    seen = {corner_of(where, corners) for where, *_ in row.values} - {None}
    if not seen:
        return []
    missing = [name for name in row.spec.get("corners", [c.name for c in corners]) if name not in seen]
    samples = row.spec.get("samples")
    if samples and len(row.values) < samples:
        missing.append(f"{samples - len(row.values)} of {samples} samples")
    return missing


def cell_names(cells):
    letters = [name.rsplit("_", 1)[-1].upper() for name in cells]
    if len(letters) == 1:
        return f"cell {letters[0]}"
    return "cells " + ", ".join(letters[:-1]) + " and " + letters[-1]


def source(config, row):
    if row.bench == "model":
        return "model"
    if row.bench in LOGIC_BENCHES:
        return "RTL / flow"
    netlists = {netlist for *_, netlist in row.values}
    if netlists == {"configured"}:
        return "drawn layout"
    if "layout" in netlists or config.all_extracted:
        return "extracted"
    if config.extracted_cells:
        return f"schematic with {cell_names(config.extracted_cells)} extracted"
    return "schematic"


@dataclass
class Result:
    row: Row
    status: str
    worst: tuple = None
    missing: list = field(default_factory=list)
    source: str = ""


def evaluate(config):
    results = []
    for row in config.rows:
        found = worst(row.values, limit_kind(row.spec))
        if found is None:
            results.append(Result(row, "not run", source=source(config, row)))
            continue
        missing = missing_runs(row, config.corners)
        status = "incomplete" if missing else judge(row.spec, found[1])
        results.append(Result(row, status, found, missing, source(config, row)))
    return results


# FORMATTING
def number(value, unit):
    if unit == "V" and value != 0 and abs(value) < 0.1:
        for scale, prefix in ((1e-3, "mV"), (1e-6, "uV"), (1e-9, "nV")):
            if abs(value) >= scale:
                return f"{value / scale:.4g} {prefix}"
        return f"{value / 1e-9:.4g} nV"
    return f"{value:.4g} {unit}"


def limit_text(spec):
    kind = limit_kind(spec)
    if kind is None:
        return "none"
    return f"{'at most' if kind == 'max' else 'at least'} {float(spec[kind]):g} {spec['unit']}"


def where_text(where):
    words = where.split()
    if len(words) >= 2 and words[1].startswith("vdd="):
        return f"{words[0]}, VDDL {words[1][4:]} V"
    if len(words) == 3 and words[1] == "sample":
        return f"{words[0]}, sample {words[2]}"
    return where


def worst_text(result):
    row = result.row
    text = number(result.worst[1], row.spec["unit"])
    if row.spec.get("samples"):
        text += f" ({len(row.values)} samples)"
    return text


def where_column(result):
    values = [value for _, value, *_ in result.row.values]
    if len(values) > 1 and len(set(values)) == 1:
        return f"all {len(values)} {'samples' if result.row.spec.get('samples') else 'corners'}"
    return where_text(result.worst[0])


def status_text(result):
    if result.status == "incomplete":
        return "not met, no figure at " + ", ".join(result.missing)
    return result.status


def description(row):
    about = row.spec.get("about", "")
    condition = ROW_CONDITIONS.get(row.name)
    return f"{about}, {condition}" if condition else about


def row_label(result):
    if result.row.group == "cell":
        return f"{result.row.config} {result.row.name}"
    return result.row.name


def relative(path, start):
    return os.path.relpath(Path(path).resolve(), Path(start).resolve())


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# MODEL RECORDS
def read_figures(path):
    figures = {}
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing, so there are no model figures")
    for line_number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: garbled line {line!r}") from None
    return figures


def read_records(records, figures, corners):
    model = {}
    for corner in corners:
        folder = Path(records) / corner.name
        entry = {}
        for record in RECORDS:
            path = folder / f"{record}.csv"
            if not path.is_file():
                raise DatasheetError(f"{path} is missing, so the model records are incomplete (make model-records)")
            try:
                entry[record] = read_csv(path)
            except MeasureError as error:
                raise DatasheetError(str(error)) from None
        entry["figures"] = read_figures(Path(figures) / f"{corner.name}.txt")
        if "min_pulse_ns" not in entry["figures"]:
            raise DatasheetError(f"{figures}/{corner.name}.txt has no min_pulse_ns")
        try:
            entry["wake_timing"] = wake_timing(entry["wake"])
        except MeasureError as error:
            raise DatasheetError(f"{folder}/wake.csv: {error}") from None
        model[corner.name] = entry
    return model


def rch_pulses(rows):
    """Rising and falling times of rch in a waveform record."""
    edges, last = [], 0
    for row in rows:
        if row["rch"] != last:
            edges.append(row["time_ns"])
            last = row["rch"]
    return list(zip(edges[0::2], edges[1::2]))


def wake_release(rows):
    """Time at which pd falls in a waveform record."""
    for before, after in zip(rows, rows[1:]):
        if before["pd"] == 1 and after["pd"] == 0:
            return after["time_ns"]
    raise DatasheetError("the wake record has no fall of pd")


def monitor_counts(path):
    text = Path(path).read_text()
    counts = {}
    for name in ("IdleWidth", "PeriodWidth"):
        found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)", text)
        if not found:
            raise DatasheetError(f"{path} has no localparam {name}")
        counts[name] = 2 ** int(found.group(1))
    return counts["IdleWidth"], counts["PeriodWidth"]


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def corner_label(corner):
    return f"{corner.name}, {corner.temp:g} C, VDDH {corner.vddh:.1f} V"


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_delay(model, corners, signoff, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE, sharey=True)
    for index, corner in enumerate(corners):
        rows = model[corner.name]["delay"]
        color = f"C{index}"
        for axis, key in zip(axes, ("rise_ns", "fall_ns")):
            axis.plot([r["vddl_v"] for r in rows], [r[key] for r in rows], color=color, label=corner_label(corner))
            if (corner.name, key) in signoff:
                axis.plot(*signoff[(corner.name, key)], "x", color=color, markersize=7)
    for axis, title in zip(axes, ("rising", "falling")):
        axis.set_title(f"in to out, {title}, 1 pF", fontsize=9)
        axis.set_xlabel("VDDL (V)", fontsize=9)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("delay (ns)", fontsize=9)
    axes[0].legend(fontsize=7, title="lines: model, x: sign-off", title_fontsize=7)
    save(plt, figure, path)


def step_trace(rows, key, end, scale=1.0):
    times = [r["time_ns"] for r in rows] + [end]
    levels = [r[key] * scale for r in rows]
    return times, levels + levels[-1:]


def plot_wave(rows, corner, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    end = rows[-1]["time_ns"] + 20.0
    axis.step(*step_trace(rows, "out_v", end), where="post", label="out (V)", color="C0")
    axis.step(*step_trace(rows, "in", end, corner.vddl), where="post", label="in (V)", color="C1")
    axis.set_xlabel("time (ns)", fontsize=9)
    axis.set_ylabel("V", fontsize=9)
    axis.set_title(f"model at 25 MHz, {corner_label(corner)}, VDDL {corner.vddl:g} V, 1 pF", fontsize=9)
    axis.set_ylim(-0.3, corner.vddh + 1.3)
    axis.legend(fontsize=8, loc="upper center", ncol=2)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    save(plt, figure, path)


def plot_wake(rows, corner, path):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=PLOT_SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1, 2]})
    end = rows[-1]["time_ns"] + 100.0
    for axis, key, scale, label in ((axes[0], "pd", corner.vddl, "pd (V)"), (axes[1], "rch", corner.vddl, "rch (V)"),
                                    (axes[2], "out_v", 1.0, "out (V)")):
        times, levels = step_trace(rows, key, end, scale)
        axis.step([t / 1000.0 for t in times], levels, where="post", color="C0" if key == "out_v" else "C1")
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[2].set_xlim((rows[0]["time_ns"] - 100.0) / 1000.0, end / 1000.0)
    axes[0].set_title(f"model wake sequence with the monitor, in high, {corner_label(corner)}", fontsize=9)
    axes[2].set_xlabel("time (us)", fontsize=9)
    save(plt, figure, path)


def plot_energy(model, corners, path):
    plt = pyplot()
    from matplotlib import ticker
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for index, corner in enumerate(corners):
        rows = model[corner.name]["energy"]
        axis.loglog([r["rate_hz"] for r in rows], [r["energy_pj"] for r in rows], "o-", markersize=3,
                    color=f"C{index}", label=corner_label(corner))
    axis.set_xlabel("input rate (Hz)", fontsize=9)
    axis.set_ylabel("VDDH energy per cycle (pJ)", fontsize=9)
    low = min(r["energy_pj"] for c in corners for r in model[c.name]["energy"])
    high = max(r["energy_pj"] for c in corners for r in model[c.name]["energy"])
    axis.set_yticks([tick for tick in (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000)
                     if low / 2 <= tick <= high * 2])
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_title("model, 1 pF load, recharge pulses and leakage included", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.tick_params(labelsize=8)
    save(plt, figure, path)


# DOCUMENT
def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


def signoff_at(results, config, name, corner):
    for result in results.get(config, []):
        if result.row.name == name:
            for where, value, _ in result.row.values:
                if where.split()[0] == corner:
                    return value
    return None


def find(results, config, name):
    for result in results.get(config, []):
        if result.row.name == name:
            return result
    return None


def figure_sentence(result):
    """Worst figure and its place, as "3.16 ns (ss_hot, VDDL 1.5 V)"."""
    if result is None or result.worst is None:
        return "no figure (not run)"
    return f"{number(result.worst[1], result.row.spec['unit'])} ({where_text(result.worst[0])})"


def figure_only(result):
    if result is None or result.worst is None:
        return "not run"
    return number(result.worst[1], result.row.spec["unit"])


def total_area(areas):
    """Sum of the blocks' areas, or None when a block has no figure, so the total is never short."""
    if not areas or any(area is None or area.worst is None for area in areas):
        return None
    return sum(area.worst[1] for area in areas)


def document(ctx):
    corners, results, model = ctx["corners"], ctx["results"], ctx["model"]
    run, records_run = ctx["run"], ctx["records_run"]
    top = ctx["top"]
    typical = next((c for c in corners if c.name == "tt"), corners[0])
    vddl = sorted(c.vddl for c in corners)
    vddh = sorted(c.vddh for c in corners)
    temps = sorted(c.temp for c in corners)
    main = results[top]
    delay_rise, delay_fall = find(results, top, "delay_rise"), find(results, top, "delay_fall")
    delay_limit = limit_text(delay_rise.row.spec).removeprefix("at most ")
    lines = [
        "Generated by `make datasheet` (doc/datasheet.py) from the runs named below. Do not edit by hand.",
        "",
        "# wooshift level shifter",
        "",
        f"wooshift is a hard-macro level shifter for an SKY130 industrial gate-driver chip. It carries a logic "
        f"signal from the VDDL domain ({vddl[0]:g} to {vddl[-1]:g} V) into the VDDH gate-drive domain "
        f"({vddh[0]:g} to {vddh[-1]:g} V) within {delay_limit} into 1 pF. Two cross-coupled cells of 5 V devices, "
        "cell A driven by the input and cell B by a copy delayed by t_d, open and close each other's series "
        "pull-up switches, so the input pull-downs never fight a pull-up. A power-down pin (pd) forces the "
        "output low, and the macro wakes on a pulse at rch from its activity monitor "
        "(`logic/wooshift_monitor.sv`). The same monitor tops up cell A's floating high node with 100 ns "
        "recharge pulses while the input is idle.",
        "",
        "We take every figure from one of two runs, and each table or plot names its own:",
        "",
        f"- Sign-off: `values.csv` of {run}, made by `signoff run` on each configuration in `signoff/`. "
        "In the macro configuration every drawn block is simulated from its extracted layout (capacitance "
        "only), with the estimated wire loads between blocks of the top netlist. The kit buffer that drives "
        "rch in the testbench is simulated from the kit's own layout, extracted. Each block's own "
        "configuration simulates it from its extracted layout.",
        f"- Model record: {records_run}, made by `make model-records` and summarised in "
        f"[model_records.md]({ctx['summary_link']}). These run the real-number model "
        "(`model/wooshift_model.sv`) with the monitor's RTL in Icarus, at each corner's own VDDL and VDDH with "
        f"1 pF on out. The model's figures come from {ctx['model_run']} at VDDL 1.5 V (every block "
        f"extracted), kept in `{ctx['figures_run']}`. The model's out is a step "
        "between 0 V and VDDH.",
        "",
        "## Pins",
        "",
    ]
    lines += table(["Pin", "Domain", "Direction", "Function"], [
        ["in", "VDDL", "input", "logic input, out follows it when the macro is awake"],
        ["pd", "VDDL", "input", "power-down, active high. Forces out low and sets the clamp, which stays set "
                                "after pd falls until the next pulse on rch"],
        ["rch", "VDDL", "input", "wake and recharge pulses from the activity monitor (100 ns). A pulse with pd low "
                                 "and VDDL present releases the clamp (wake and idle pulses alike), and every pulse "
                                 "tops up cell A's high node"],
        ["out", "VDDH", "output", "level-shifted in, drives the 1 pF gate-driver input. Low while pd is high, "
                                  "VDDL is absent or the clamp is set"],
        ["vddl", "VDDL", "supply", "front end, t_d chain and C-element. Sensed by the clamp, which sets when it "
                                   "is absent"],
        ["vddh", "VDDH", "supply", "output buffer, recharge pull-ups and clamp"],
        ["vddhc", "VDDH", "supply", "cells A and B alone, held at the VDDH level in every bench. It is a pin of "
                                    "its own so that the energy of the cells can be measured apart"],
        ["vss", "both", "ground", "common ground of both domains"],
    ])
    lines += [
        "",
        "## Operating conditions",
        "",
        "The corners of the specification bound the conditions below. Every bench loads out with 1 pF.",
        "",
    ]
    lines += table(["Parameter", "Min", "Typical", "Max", "Unit"], [
        ["VDDL", f"{vddl[0]:g}", f"{typical.vddl:g}", f"{vddl[-1]:g}", "V"],
        ["VDDH (vddh and vddhc)", f"{vddh[0]:g}", f"{typical.vddh:g}", f"{vddh[-1]:g}", "V"],
        ["Temperature", f"{temps[0]:g}", f"{typical.temp:g}", f"{temps[-1]:g}", "C"],
        ["Load on out", "", "1", "", "pF"],
        ["Input rate, full swing", "", "", "25", "MHz"],
        ["Monitor clock", "", f"{ctx['clock_mhz']:g}", "", "MHz"],
    ])
    lines += [
        "",
        "Hold the monitor's rst_n low while VDDL is below 1.5 V, at power-up and after any loss of VDDL "
        "(see Power-down, wake and recharge).",
        "",
        "The sign-off corners are:",
        "",
    ]
    lines += table(["Corner", "Process", "VDDL (V)", "VDDH (V)", "Temperature (C)", "Resistors and capacitors"],
                   [[c.name, c.process, f"{c.vddl:g}", f"{c.vddh:g}", f"{c.temp:g}", c.passives] for c in corners])

    # SPECIFICATION
    lines += [
        "",
        "## Specification",
        "",
        f"Every figure in these tables comes from the sign-off run, `values.csv` of {run}. The worst figure is "
        "the largest over every corner and sample for an at-most row, and the smallest for an at-least row. "
        "Rows with no limit report their largest figure. Where names the corner (and sample) of the worst "
        "figure, and the source says what was simulated. model_delay compares the model's delay with the "
        "transistors (every block extracted), and logic_bench, logic_reset and the flow rows "
        "judge the monitor's RTL and its OpenROAD flow.",
    ]
    for group, title in GROUPS:
        chosen = [result for config in results.values() for result in config if result.row.group == group]
        if not chosen:
            continue
        lines += ["", f"### {title}", ""]
        body = []
        for result in chosen:
            if result.worst is None:
                body.append([row_label(result), description(result.row), limit_text(result.row.spec),
                             "", "", result.source, "not run"])
            else:
                body.append([row_label(result), description(result.row), limit_text(result.row.spec),
                             worst_text(result), where_column(result), result.source, status_text(result)])
        lines += table(["Row", "Description", "Limit", "Worst", "Where", "Source", "Status"], body)

    failed = [r for config in results.values() for r in config if r.status in ("not met", "incomplete")]
    idle = [r for config in results.values() for r in config if r.status == "not run"]
    if failed:
        lines += ["", "### Rows not met", ""]
        for result in failed:
            note = pending_note(ctx["pending"], result.row)
            text = (f"- {row_label(result)}{' (stretch)' if result.row.group == 'stretch' else ''} reads "
                    f"{number(result.worst[1], result.row.spec['unit'])} at {where_text(result.worst[0])}, "
                    f"{limit_text(result.row.spec)} allowed.")
            if result.status == "incomplete":
                text += " The run has no figure at " + ", ".join(result.missing) + "."
            if note:
                text += f" Open item in `signoff/pending`: {note.rstrip('.')}."
            else:
                text += " It is not listed in `signoff/pending`."
            lines.append(text)
    if idle:
        lines += ["", "### Rows not run", "",
                  "These rows have no figure in the sign-off run. The reason is the one in `signoff/pending`.", ""]
        for result in idle:
            note = pending_note(ctx["pending"], result.row)
            reason = note.rstrip(".") if note else "no reason is given in signoff/pending"
            lines.append(f"- {row_label(result)}: {reason}.")

    # DELAY
    lowest = min(model[typical.name]["delay"], key=lambda row: row["vddl_v"])
    lines += [
        "",
        "## Delay",
        "",
        f"![delay against VDDL]({ctx['plots']['delay']})",
        "",
        f"The curves are the model records (delay.csv) at each corner's VDDH and temperature, and the crosses are "
        f"the sign-off delay rows at VDDL 1.5 V (every block extracted). At worst the sign-off "
        f"run reads {figure_sentence(delay_rise)} rising and {figure_sentence(delay_fall)} falling, against "
        f"{delay_limit}. At the typical corner and VDDL {typical.vddl:g} V it reads "
        f"{figure_only(find(results, top, 'delay_rise_fast'))} rising and "
        f"{figure_only(find(results, top, 'delay_fall_fast'))} falling. The model fits its delay law to block "
        "runs at VDDL 1.5 V and one more supply point, so its curve below 1.5 V is an extrapolation. At "
        f"{lowest['vddl_v']:g} V the model record gives {lowest['rise_ns']:.2f} ns rising at {typical.name}, "
        f"while the transistor macro at VDDL 1.2 V misses the stretch row function_1v2 with "
        f"{figure_only(find(results, top, 'function_1v2'))}. In the post.log of `MEASURE_NOTE_LIMIT=200 signoff sim "
        "signoff/wooshift.toml macro --corner tt --at vdd=1.2` on commit 1df8858, which lists every error, 78 of "
        "its 81 errors fall in the deck's 60 MHz burst (8.1 ns "
        "pulses), above the rated 25 MHz input rate. The other 3 are the checks 6 ns after the end of 5 and 6 ns "
        "input pulses, and the level that each pulse leaves is right.",
    ]
    low_rows, low_run = ctx["low_supply"]
    lines += [
        "",
        f"The same macro deck at VDDL 1.2 V was run once at every corner, outside CI, by `make macro-1v2` "
        f"({low_run}). Errors are samples in which out does not follow in within the deck's check time, and "
        "the delays are the worst of each edge over the deck. The deck holds a 30-cycle burst at 60 MHz, above "
        "the rated 25 MHz input rate, and most of the errors at tt lie in it:",
        "",
    ]
    lines += table(["Corner", "Errors", "Samples", "Worst rise", "Worst fall"],
                   [[row["corner"], str(row["errors"]), str(row["samples"]), f"{row['tpd_rise_max_ns']:.2f} ns",
                     f"{row['tpd_fall_max_ns']:.2f} ns"] for row in low_rows])

    # OUTPUT AT 25 MHZ
    swing = find(results, top, "swing_25mhz")
    lines += [
        "",
        "## Output at 25 MHz",
        "",
        f"![out at 25 MHz]({ctx['plots']['wave']})",
        "",
        f"The plot is the model record wave_25mhz.csv at {typical.name}. The sign-off toggle bench counts the half "
        f"periods at 25 MHz in which out fails to cross 10 % and 90 % of VDDH, and reads "
        f"{figure_only(swing)} at worst (every block extracted). In the model record random.csv, "
        "out is checked 6 ns after every input edge while the macro is awake:",
        "",
    ]
    lines += table(["Corner", "Edges", "Checks", "Errors"],
                   [[c.name] + [f"{model[c.name]['random'][0][k]:.0f}" for k in ("edges", "checks", "errors")]
                    for c in corners])

    # ENERGY
    energy = find(results, top, "energy_cells")
    lines += [
        "",
        "## Energy",
        "",
        f"![energy per cycle]({ctx['plots']['energy']})",
        "",
        "The plot is the model record energy.csv: VDDH energy per input cycle with the 1 pF load "
        "(C VDDH squared, 25 pJ at 5 V), the buffer, the recharge pulses of an idle input and leakage. At low "
        "rates the recharge pulses and leakage dominate. The sign-off row energy_cells covers cells A and B "
        f"alone on vddhc at 25 MHz and reads {figure_sentence(energy)}, every block extracted. "
        f"Over 10 us of idle the sign-off run reads an average VDDH current of "
        f"{figure_sentence(find(results, top, 'idle_vddh_current'))} and an average VDDL current of "
        f"{figure_sentence(find(results, top, 'idle_vddl_current'))}.",
    ]

    # POWER-DOWN AND WAKE
    idle_cycles, period_cycles = ctx["monitor"]
    clock_ns = ctx["clock_ns"]
    pd_hold = find(results, top, "pd_hold")
    wake_limit = limit_text(find(results, top, "wake").row.spec).removeprefix("at most ")
    lines += [
        "",
        "## Power-down, wake and recharge",
        "",
        "pd sets the clamp through a fast-rising copy of itself, so out falls within a few ns even while the cells "
        "are switching. The sign-off row pd_hold checks out from 6 ns after pd rises, also when pd arrives 0.5 to "
        f"4 ns after an input edge, and reads at most {figure_sentence(pd_hold)}. Releasing pd does not release the "
        "clamp. The monitor synchronises pd over two flip-flops and then gives one wake pulse on rch, which "
        "clears the clamp and lets out follow in.",
        "",
        "The monitor (`logic/wooshift_monitor.sv`) drives rch by these rules, each pulse lasting one clock cycle "
        f"({clock_ns:g} ns in the model record wake.csv at {typical.name}):",
        "",
        "- one wake pulse after reset is released and after each fall of pd, starting on the third rising clock "
        "edge, so 2 to 3 clock cycles later",
        f"- one recharge pulse after {idle_cycles} clock cycles with no input edge, and another every "
        f"{idle_cycles} cycles while the input stays idle",
        f"- at least one pulse every {period_cycles} cycles while the input is active",
        "",
        f"![wake sequence]({ctx['plots']['wake']})",
        "",
        f"The plot is the model record wake.csv at {typical.name}: in high, pd high for 1 us, then the wake "
        "pulse and the first idle pulse. A pulse that arrives while pd is high leaves the clamp set, because the "
        "clamp's reset stack is gated by pdn. The table gives the model records of every corner beside the "
        "sign-off row wake, which the powerdown bench measures from each fall of pd, with in low or high, to the "
        "moment after which out stays past 90 % of VDDH (in high) or below 10 % (in low) until the next edge "
        "(every block extracted). That bench releases pd 10 ns after a clock edge, close "
        f"to the longest wait of the synchroniser, where the model record releases it {ctx['release_ns']:g} ns "
        "after one.",
        "",
    ]
    body = []
    for c in corners:
        timing = model[c.name]["wake_timing"]
        wake = signoff_at(results, top, "wake", c.name)
        body.append([c.name, f"{timing['pd_out_ns']:.2f}", f"{timing['wake_out_ns']:.1f}",
                     f"{timing['pd_fall_to_out_ns']:.1f}", "not run" if wake is None else f"{wake:.1f}"])
    lines += table(["Corner", "pd to out low, model (ns)", "Wake pulse to out high, model (ns)",
                    "pd released to out high, model (ns)", "pd released to out following in, sign-off (ns)"], body)
    lines += [
        "",
        f"The sign-off row wake allows {wake_limit}. The rows ramp_hold, startup_hold and vddh_ramp_hold keep out "
        "below 0.5 V while VDDL or VDDH ramps from 0 V, and the worst of them is in the specification tables above.",
        "",
        "ramp_hold holds only with the monitor's rst_n low until VDDL reaches 1.5 V, at power-up and after any "
        "loss of VDDL, as the powerdown bench holds it. The clamp senses VDDL present from 0.80 V (fast hot, "
        "schematic, in the section Sense threshold and current of the Power-down clamp note), and any rch pulse "
        "with pd low then releases it, so with the monitor running during a slow VDDL ramp out follows in part "
        "way up the ramp and fails ramp_hold.",
        "",
        "When VDDL is lost with in high, out stays at VDDH until the clamp's sense sets the clamp, and then stays "
        "low until VDDL has returned and a wake pulse clears the clamp. The row collapse_hold judges out from the "
        "clamp's set until VDDL is back at 10 % and reads at most "
        f"{figure_sentence(find(results, top, 'collapse_hold'))}. The table gives the time from VDDL falling "
        "through 99 % of its level, in 100 ns, to out below 0.5 V, from the same powerdown runs (row "
        "collapse_out_low, every block extracted).",
        "",
    ]
    body = []
    for c in corners:
        low = signoff_at(results, top, "collapse_out_low", c.name)
        body.append([c.name, f"{c.vddl:g}", f"{c.temp:g}", "not run" if low is None else f"{low:.0f}"])
    lines += table(["Corner", "VDDL (V)", "Temperature (C)", "VDDL lost to out below 0.5 V, sign-off (ns)"], body)

    # MINIMUM PULSE WIDTH
    lines += [
        "",
        "## Minimum pulse width",
        "",
        "The front end passes a new input level to cell A only once cell B has followed the last one, so an input "
        "pulse shorter than this handshake time is stretched to about its length rather than splitting the cells. "
        "The table gives the model's min_pulse_ns, measured from the C-element's output to cell B's done signal "
        f"in the front-end block run of {ctx['model_run']} at VDDL 1.5 V (every block extracted), "
        f"in `{ctx['figures_run']}`. The sign-off macro bench sends pulses of 0.2 to 12 ns and checks only the "
        "level that a pulse shorter than 5 ns leaves behind.",
        "",
    ]
    lines += table(["Corner", "VDDH (V)", "Temperature (C)", "Minimum pulse width, VDDL 1.5 V (ns)"],
                   [[c.name, f"{c.vddh:g}", f"{c.temp:g}", f"{model[c.name]['figures']['min_pulse_ns']:.2f}"]
                    for c in corners])

    # LAYOUT
    lines += [
        "",
        "## Layout",
        "",
        "Every block is drawn by a short Magic script from the kit's device generators, with the devices of one "
        "type and body in a shared well and ring, series devices on shared diffusion, and the halves of cells A "
        "and B, of the r shifter, of the clamp latch and of the C-element mirrored. The areas are the bounding "
        "boxes of the drawn blocks in the sign-off run.",
        "",
    ]
    areas = [find(results, top, row) for row, _ in LAYOUT_BLOCKS]
    rows = [[label, f"![{label}]({ctx['layout'][row]})", figure_only(area)]
            for (row, label), area in zip(LAYOUT_BLOCKS, areas)]
    total = total_area(areas)
    lines += table(["Block", "Layout", "Area"],
                   rows + [["all six blocks", "", "not run" if total is None else number(total, "um2")]])
    return "\n".join(lines) + "\n"


# MAIN
def collect(signoff, config_dir):
    signoff, config_dir = Path(signoff), Path(config_dir)
    configs = sorted(config_dir.glob("*.toml"))
    configs = [path for path in configs if not path.name.endswith(".limits.toml")]
    if not configs:
        raise DatasheetError(f"no configurations in {config_dir}")
    results, corners, top = {}, None, None
    for path in configs:
        config = load_config(path)
        values_path = signoff / config.name / "spec" / "values.csv"
        attach_values(config, read_values(values_path), values_path)
        results[config.name] = evaluate(config)
        if any(row.group == "binding" for row in config.rows):
            top, corners = config.name, config.corners
    if top is None:
        raise DatasheetError(f"no configuration in {config_dir} includes the locked limits")
    return results, corners, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py", description="Write the datasheet and its plots.")
    parser.add_argument("signoff", nargs="?", default=str(ROOT / "build" / "signoff"),
                        help="folder of the sign-off run, one subfolder per configuration")
    parser.add_argument("--run", help="how the datasheet names the sign-off run (default: its folder)")
    parser.add_argument("--records", default=str(ROOT / "build" / "model" / "records"))
    parser.add_argument("--figures", default=str(ROOT / "build" / "model" / "figures"))
    parser.add_argument("--model-run", default="the block runs of `make model`",
                        help="how the datasheet names the run that made the model's figures")
    parser.add_argument("--summary", default=str(ROOT / "doc" / "model_records.md"))
    parser.add_argument("--low-supply", default=str(ROOT / "doc" / "macro_1v2.csv"),
                        help="record of make macro-1v2")
    parser.add_argument("--config-dir", default=str(ROOT / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    args = parser.parse_args(argv)

    try:
        results, corners, top = collect(args.signoff, args.config_dir)
        if not Path(args.summary).is_file():
            raise DatasheetError(f"{args.summary} is missing (make model-records)")
        model = read_records(args.records, args.figures, corners)
        typical = next((c for c in corners if c.name == "tt"), corners[0])
        pulses = rch_pulses(model[typical.name]["wake"])
        if not pulses:
            raise DatasheetError(f"{args.records}/{typical.name}/wake.csv has no whole rch pulse")
        clock_ns = pulses[0][1] - pulses[0][0]
        release = wake_release(model[typical.name]["wake"])
        woken = next((start for start, _ in pulses if start > release), None)
        if woken is None:
            raise DatasheetError(f"{args.records}/{typical.name}/wake.csv has no rch pulse after pd falls")
        release_ns = (release - woken) % clock_ns

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        plots = {"delay": "datasheet_delay.png", "wave": "datasheet_wave_25mhz.png",
                 "wake": "datasheet_wake.png", "energy": "datasheet_energy.png"}
        signoff_delay = {}
        for name, key in (("delay_rise", "rise_ns"), ("delay_fall", "fall_ns")):
            result = find(results, top, name)
            for corner in corners:
                value = signoff_at(results, top, name, corner.name)
                if value is not None:
                    vddl = float(result.row.spec.get("at", {}).get("vdd", corner.vddl))
                    signoff_delay[(corner.name, key)] = ([vddl], [value])
        plot_delay(model, corners, signoff_delay, out / plots["delay"])
        plot_wave(model[typical.name]["wave_25mhz"], typical, out / plots["wave"])
        plot_wake(model[typical.name]["wake"], typical, out / plots["wake"])
        plot_energy(model, corners, out / plots["energy"])

        ctx = {
            "corners": corners, "results": results, "model": model, "top": top,
            "run": args.run or f"`{shown(args.signoff)}`",
            "records_run": f"`{shown(args.records)}`",
            "figures_run": shown(args.figures),
            "model_run": args.model_run,
            "summary_link": relative(args.summary, out),
            "pending": read_pending(Path(args.config_dir) / "pending"),
            "low_supply": read_low_supply(args.low_supply),
            "monitor": monitor_counts(ROOT / "logic" / "wooshift_monitor.sv"),
            "clock_ns": clock_ns, "clock_mhz": 1000.0 / clock_ns, "release_ns": release_ns,
            "plots": plots,
            "layout": {row: relative(ROOT / "doc" / f"layout_{LAYOUT_PICTURES.get(row, row.removeprefix('area_'))}.png",
                                     out)
                       for row, _ in LAYOUT_BLOCKS},
        }
        (out / "datasheet.md").write_text(document(ctx))
    except (DatasheetError, MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out / 'datasheet.md'} and {len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())

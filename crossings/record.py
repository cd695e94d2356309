#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

BLOCKS = {
    "delay": "front end and t_d chain, cells A and B, output buffer",
    "toggle": "cells A and B at 25 MHz, recharge block, device voltage",
    "startup": "power-down clamp, its VDDL sense while VDDH ramps",
    "powerdown": "power-down clamp with pd and VDDL ramps, wake",
}

SKIPPED = (
    "energy, mismatch, idle and macro are left out, because every block is already run by one of "
    "these. energy has a single row, which the specification sets at the typical corner, and mismatch "
    "runs the same blocks as delay and is judged over 200 samples at ss_cold. One run of idle takes "
    "about 60 s at tt and one of macro about 100 s, against 26 s for toggle and 41 s for powerdown, "
    "which run the recharge block and the clamp."
)

COMMAND = re.compile(r"^\$ (signoff sim .+)$")
EXIT = re.compile(r"^exit status (\d+)(?: after (\d+) s)?$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[a-z ]+?)(?: on the (?P<netlist>\w+))?: (?P<detail>.*)$")
OUTSIDE = re.compile(r", (\d+) outside$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
NOTE_FIGURE = re.compile(r"^\w+ = \S+$")


class RecordError(Exception):
    pass


# CONFIGURATION
def read_config(path):
    try:
        with open(path, "rb") as file:
            config = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    corners = config.get("corner", [])
    if not corners:
        raise RecordError(f"{path}: no [[corner]] entries")
    rows = {}
    for row in config.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        rows.setdefault(bench, []).append(dict(row, bench=bench, short=figure))
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    library = config.get("library", {}).get("cells", [])
    # None when the configuration has no library to compare with
    undrawn = [name for name in library if name not in drawn] if library else None
    return corners, rows, (drawn, undrawn)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def meets(value, row):
    if "max" in row and value > row["max"]:
        return False
    if "min" in row and value < row["min"]:
        return False
    # signoff fails a figure that meets a lone max only by its sign
    if "min" not in row and "max" in row and value < 0 and -value > row["max"]:
        return False
    return True


def is_worse(value, other, row):
    return value < other if "min" in row and "max" not in row else value > other


# LOG OF ONE BENCH
def read_log(path, bench, corners):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if not lines or not COMMAND.match(lines[0]):
        raise RecordError(f"{path}: the first line is not the signoff sim command")
    exit_match = EXIT.match(lines[-1])
    if exit_match is None:
        raise RecordError(f"{path}: no exit status at the end, the run was cut short")
    status = int(exit_match.group(1))
    if status not in (0, 1):
        raise RecordError(f"{path}: signoff sim exited with {status}")

    names = [corner["name"] for corner in corners]
    runs, verdicts = {}, {}
    for number, line in enumerate(lines[1:-1], start=2):
        row = ROW.match(line)
        if row:
            verdicts[row["name"]] = row.groupdict()
            continue
        if not line.startswith(f"{bench} "):
            continue
        where, separator, rest = line[len(bench) + 1:].partition(": ")
        if not separator or where.split()[0] not in names:
            raise RecordError(f"{path}:{number}: no crossing of the configuration in '{line}'")
        if where in runs:
            raise RecordError(f"{path}:{number}: a second line for {where}")
        runs[where] = read_figures(rest, f"{path}:{number}")

    for name in names:
        if not any(where.split()[0] == name for where in runs):
            raise RecordError(f"{path}: no line for crossing {name}")
    order = {name: index for index, name in enumerate(names)}
    ordered = dict(sorted(runs.items(), key=lambda item: order[item[0].split()[0]]))
    seconds = exit_match.group(2)
    return {"command": COMMAND.match(lines[0]).group(1), "status": status,
            "seconds": None if seconds is None else int(seconds), "runs": ordered, "verdicts": verdicts}


def read_figures(text, place):
    items = text.split(", ")
    if not FIGURE.match(items[0]):
        return {"error": text}
    figures = {}
    for item in items:
        match = FIGURE.match(item)
        if match is None:
            raise RecordError(f"{place}: '{item}' is not NAME=VALUE")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{place}: {match.group(1)} is not a number ('{match.group(2)}')") from None
        if not math.isfinite(value):
            raise RecordError(f"{place}: {match.group(1)} is not finite")
        figures[match.group(1)] = (value, match.group(2))
    return {"figures": figures}


def run_notes(logs, bench, where):
    folder = where.replace(" ", "_").replace("=", "_")
    path = Path(logs) / bench / "spec" / bench / folder / "post.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"notes of {bench} at {where}: {error}") from error
    return [line for line in lines if line.strip() and not NOTE_FIGURE.match(line)]


# JUDGEMENT
def judge(bench, log, rows, logs):
    results = []
    for where, run in log["runs"].items():
        if "error" in run:
            results.append({"where": where, "error": run["error"], "missed": [], "notes": []})
            continue
        missed = []
        for row in rows:
            if row["short"] not in run["figures"]:
                raise RecordError(f"{bench} at {where}: no figure {row['short']} for row {row['name']}")
            if not meets(run["figures"][row["short"]][0], row):
                missed.append(row["name"])
        results.append({"where": where, "figures": run["figures"], "missed": missed, "notes": []})

    summary = []
    for row in rows:
        measured = [result for result in results if "figures" in result]
        worst = None
        for result in measured:
            value = result["figures"][row["short"]][0]
            if worst is None or is_worse(value, worst[0], row):
                worst = (value, result["figures"][row["short"]][1], result["where"])
        missed = [result["where"] for result in measured if row["name"] in result["missed"]]
        failed = [result["where"] for result in results if "error" in result]
        check_verdict(bench, row, log["verdicts"].get(row["name"]), missed, failed)
        summary.append({"row": row, "worst": worst, "missed": missed, "failed": failed})

    for result in results:
        if result["missed"]:
            result["notes"] = run_notes(logs, bench, result["where"])
    return results, summary


def check_verdict(bench, row, verdict, missed, failed):
    """Holds the per-crossing judgement to the verdict that signoff printed for the row."""
    name = row["name"]
    if verdict is None:
        raise RecordError(f"{bench}: signoff printed no verdict for row {name}")
    status = verdict["status"]
    if status == "not measured":
        if not failed:
            raise RecordError(f"{bench}: signoff did not measure row {name}, but every run printed figures")
        return
    if failed and status == "met":
        raise RecordError(f"{bench}: signoff judged row {name} met, but {len(failed)} runs failed")
    if status == "met" and missed:
        raise RecordError(f"{bench}: signoff judged row {name} met, the figures miss it at {', '.join(missed)}")
    if status == "missed":
        outside = OUTSIDE.search(verdict["detail"])
        expected = int(outside.group(1)) if outside else 1
        if len(missed) != expected:
            raise RecordError(f"{bench}: signoff found row {name} missed {expected} times, "
                              f"the figures miss it {len(missed)} times")
    elif status != "met":
        raise RecordError(f"{bench}: row {name} has the verdict '{status}'")


# DOCUMENT
def cell(text):
    return str(text).replace("|", "\\|")


def crossing_label(where):
    corner, _, settings = where.partition(" ")
    return f"{corner} ({settings})" if settings else corner


def corner_table(corners):
    lines = ["| Crossing | Process | VDDL | VDDH | Temperature | Resistors and capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        vddh = corner.get("params", {}).get("vddh")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                     f"{vddh:g} V | {corner['temp']:g} C | {passives} |")
    return lines


def bench_section(bench, log, rows, results):
    names = []
    for result in results:
        for name in result.get("figures", {}):
            if name not in names:
                names.append(name)
    limits = {row["short"]: row for row in rows}
    headers = [f"{name} ({limit_text(limits[name])})" if name in limits else name for name in names]

    lines = [f"## {bench}", "",
             f"Blocks: {BLOCKS[bench]}.", "",
             f"Run by `{log['command']}`, which exited with status {log['status']}{took(log)}.", "",
             "| Crossing | " + " | ".join(headers) + " | Result |",
             "|---|" + "---|" * (len(names) + 1)]
    for result in results:
        label = crossing_label(result["where"])
        if "error" in result:
            blanks = " | ".join("" for _ in names)
            lines.append(f"| {label} | {blanks} | run failed: {cell(result['error'])} |")
            continue
        values = []
        for name in names:
            entry = result["figures"].get(name)
            if entry is None:
                values.append("none")
                continue
            row = limits.get(name)
            values.append(f"{entry[1]} (missed)" if row and row["name"] in result["missed"] else entry[1])
        outcome = f"missed ({', '.join(result['missed'])})" if result["missed"] else "met"
        lines.append(f"| {label} | " + " | ".join(values) + f" | {outcome} |")

    noted = [result for result in results if result["notes"]]
    if noted:
        lines += ["", "Notes of the runs that missed a row:", ""]
        for result in noted:
            lines.append(f"- {crossing_label(result['where'])}:")
            lines += [f"  - {note}" for note in result["notes"]]
    return lines


def summary_table(summaries):
    lines = ["| Row | Limit | Worst | Where | Missed at |", "|---|---|---|---|---|"]
    for bench, summary in summaries:
        for entry in summary:
            row = entry["row"]
            if entry["worst"] is None:
                worst, where = "none", ""
            else:
                worst, where = entry["worst"][1], crossing_label(entry["worst"][2])
            missed = [crossing_label(where) for where in entry["missed"]]
            missed += [f"{crossing_label(where)} (run failed)" for where in entry["failed"]]
            lines.append(f"| {row['name']} ({bench}) | {limit_text(row)} | {worst} | {where} | "
                         f"{', '.join(missed) if missed else 'none'} |")
    return lines


def netlist_text(logs, layouts):
    drawn, undrawn = layouts
    verdicts = [verdict for log in logs for verdict in log["verdicts"].values()]
    if not verdicts:
        return "No row was measured, so signoff named no netlist."
    netlists = sorted({verdict["netlist"] for verdict in verdicts if verdict["netlist"]})
    if netlists and all(verdict["netlist"] for verdict in verdicts):
        text = f"Every figure here comes from the {' and '.join(netlists)} netlists, as signoff reported for each row."
    elif netlists:
        text = f"signoff marked some rows as run on the {' and '.join(netlists)} netlists and named none for the others."
    else:
        text = "signoff marked no row as run on a schematic netlist."
    if drawn and undrawn == []:
        text += (f" The configuration gives every block a layout ({', '.join(drawn)}), so every block is "
                 "simulated from its extracted netlist.")
    elif drawn:
        text += (f" The configuration gives {' and '.join(drawn)} a layout, so those blocks are simulated from "
                 "their extracted netlists and the others from their schematics.")
    return text


def settings_text(rows, benches):
    fixed = [row for bench in benches for row in rows[bench] if row.get("at")]
    if not fixed:
        return []
    names = " and ".join(row["name"] for row in fixed)
    settings = sorted({", ".join(f"{key}={value}" for key, value in row["at"].items()) for row in fixed})
    return [f"The rows {names} are run with {' or '.join(settings)} at every crossing, as their locked rows are.", ""]


def took(log):
    return "" if log["seconds"] is None else f" after {log['seconds']} s"


def wall_time(log):
    return "not recorded" if log["seconds"] is None else f"{log['seconds']} s"


def document(corners, rows, drawn, benches, logs, sections, summaries):
    lines = [
        "# Crossings",
        "",
        "The four CI corners pair slow transistors with low supplies and fast transistors with high "
        "supplies. Here the shortest bench of each block is run once at the crossings of process, supply, "
        "temperature and passives that the specification's ranges allow beyond those corners, and each "
        "figure is held to the limit of the locked row of its bench. " + netlist_text(logs, drawn),
        "",
        "The runs are made by `make crossings`, which is not part of CI. A missed row is recorded here "
        "and does not stop the run. The printed output of each bench is kept in `build/crossings/BENCH.log`, "
        "and its run folders in `build/crossings/BENCH/`.",
        "",
        "## Crossings",
        "",
        *corner_table(corners),
        "",
        *settings_text(rows, benches),
        "## Benches",
        "",
        "| Bench | Blocks | Wall time at the crossings |",
        "|---|---|---|",
        *[f"| {bench} | {BLOCKS[bench]} | {wall_time(log)} |" for bench, log in zip(benches, logs)],
        "",
        SKIPPED,
        "",
        "Every bench prints device_v_max, but the locked row judges it on toggle alone, so it has no "
        "limit in the other tables.",
        "",
        "## Rows",
        "",
        *summary_table(summaries),
        "",
    ]
    for section in sections:
        lines += section + [""]
    return "\n".join(lines)


def record(config, logs, output, benches):
    corners, rows, drawn = read_config(config)
    parsed, sections, summaries = [], [], []
    for bench in benches:
        if bench not in BLOCKS:
            raise RecordError(f"bench {bench} has no entry in BLOCKS")
        if bench not in rows:
            raise RecordError(f"{config}: no row for bench {bench}")
        log = read_log(Path(logs) / f"{bench}.log", bench, corners)
        results, summary = judge(bench, log, rows[bench], logs)
        parsed.append(log)
        sections.append(bench_section(bench, log, rows[bench], results))
        summaries.append((bench, summary))

    Path(output).write_text(document(corners, rows, drawn, benches, parsed, sections, summaries))
    return [(bench, entry) for bench, summary in summaries for entry in summary
            if entry["missed"] or entry["failed"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings note from the signoff sim logs.")
    parser.add_argument("--config", default="crossings/wooshift_crossings.toml")
    parser.add_argument("--logs", default="build/crossings")
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    try:
        open_rows = record(args.config, args.logs, args.output, args.benches)
    except (RecordError, KeyError, TypeError) as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: rows missed or not measured at some crossing: {len(open_rows)}")
    for bench, entry in open_rows:
        places = entry["missed"] + [f"{where} (run failed)" for where in entry["failed"]]
        print(f"  {entry['row']['name']} ({bench}): {', '.join(places)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

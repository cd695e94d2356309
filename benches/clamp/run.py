#!/usr/bin/env python3
import argparse
import csv
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK_FOLDER = "benches/clamp"
TARGET = "make clamp-records"

DECKS = ["sense", "idle", "slow_fall", "vddh_ramp", "collapse", "reset", "recharge", "marginal", "dominance",
         "input_charge"]
VOLTAGE_DECKS = ["vddh_ramp", "collapse", "reset", "recharge", "marginal", "dominance"]

# CORNERS
# The sign-off configuration has no fast cold corner, so the scratch configuration adds
# it with the passives of ff_hot.
CORNERS = {
    "tt": "typical",
    "ss_cold": "slow cold",
    "ss_hot": "slow hot",
    "ff_hot": "fast hot",
    "ff_cold": "fast cold",
}
FAST_COLD = """
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.95
temp = -40
res = "low"
cap = "low"
params = { vddh = 5.5 }
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
WORST_DEVICE = re.compile(r"^worst device (?P<device>\S+) \((?P<model>\S+)\) (?P<value>\S+) V "
                          r"from (?P<high>\w+) \((?P<high_net>\S+)\) to (?P<low>\w+) \((?P<low_net>\S+)\) at (?P<at>\S+) ns$")


class RecordError(Exception):
    pass


# CONFIGURATION AND SIMULATION
def config_text(decks):
    lines = ['include = "signoff/wooshift.toml"', 'name = "clamp"']
    for deck in decks:
        lines += ["", "[[bench]]", f'name = "clamp_{deck}"', f'deck = "{DECK_FOLDER}/{deck}.sp"']
        if deck in VOLTAGE_DECKS:
            lines.append(f'post = "python3 {DECK_FOLDER}/voltage.py {deck} --drop-raw"')
    return "\n".join(lines) + "\n" + FAST_COLD


def simulate(out, decks, cores):
    """Run every deck at every corner through signoff sim. Returns the exit status and the wall and CPU seconds."""
    config = out / "clamp.toml"
    config.write_text(config_text(decks))
    command = ["signoff", "sim", str(config), *(f"clamp_{deck}" for deck in decks), "--schematic",
               "--corner", ",".join(CORNERS), "-j", str(cores), "--out", str(out / "signoff")]
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(out / "signoff.log", "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return status, time.monotonic() - start, cpu


# LOGS
def read_figures(text):
    """{name: value} of the lines 'name = number'. A measure that failed or printed no number is an error."""
    figures, failed = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if word.lower() == "failed":
            failed.append(name)
            continue
        try:
            value = float(word)
        except ValueError:
            continue
        if not math.isfinite(value):
            failed.append(name)
            continue
        figures[name] = value
    if failed:
        raise RecordError(f"no value for {', '.join(dict.fromkeys(failed))}")
    return figures


def read_worst_device(text):
    for line in text.splitlines():
        match = WORST_DEVICE.match(line.strip())
        if match:
            return match.groupdict()
    raise RecordError("no line naming the worst device")


def read_run(folder, deck):
    """Figures of one deck at one corner, from its ngspice log and, for the device voltage, its post log."""
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    try:
        figures = read_figures(log.read_text(errors="replace"))
    except RecordError as error:
        raise RecordError(f"{log}: {error}") from None
    if not figures:
        raise RecordError(f"{log}: no figures")
    if deck in VOLTAGE_DECKS:
        post = folder / "post.log"
        if not post.is_file():
            raise RecordError(f"{post} is missing")
        text = post.read_text(errors="replace")
        try:
            voltage = read_figures(text)
            worst = read_worst_device(text)
        except RecordError as error:
            raise RecordError(f"{post}: {error}") from None
        if "device_v_max" not in voltage:
            raise RecordError(f"{post}: no device_v_max")
        figures["device_v_max"] = voltage["device_v_max"]
        figures["worst_device"] = worst
    return figures


def collect(spec, decks):
    """{deck: {corner: figures}} from signoff's run folders."""
    found = {}
    for deck in decks:
        found[deck] = {corner: read_run(spec / f"clamp_{deck}" / corner, deck) for corner in CORNERS}
    return found


# RESULTS
def write_results(folder, results):
    folder.mkdir(parents=True, exist_ok=True)
    for deck, corners in results.items():
        with open(folder / f"{deck}.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["corner", "figure", "value"])
            for corner, figures in corners.items():
                table.writerows([corner, name, f"{value:.6g}"] for name, value in figures.items() if name != "worst_device")


# TABLES
def figure(results, deck, corner, name):
    try:
        return results[deck][corner][name]
    except KeyError:
        raise RecordError(f"{deck} at {corner} printed no {name}") from None


def number(value, digits):
    text = f"{value:.{digits}f}"
    return "0." + "0" * digits if re.fullmatch(r"-0\.0*", text) else text


class Column:
    """One column of a corner table: a figure of a deck, or the largest or smallest of several."""

    def __init__(self, heading, deck, names, digits, scale=1.0, pick=max):
        self.heading, self.deck, self.digits, self.scale, self.pick = heading, deck, digits, scale, pick
        self.names = [names] if isinstance(names, str) else names

    def cell(self, results, corner):
        value = self.pick(figure(results, self.deck, corner, name) for name in self.names)
        return number(value * self.scale, self.digits)


class Band(Column):
    def __init__(self, heading, deck):
        super().__init__(heading, deck, ["band_low_v", "band_high_v"], 2)

    def cell(self, results, corner):
        low, high = (number(figure(results, self.deck, corner, name), self.digits) for name in self.names)
        return f"{low} to {high}"


CLAMP_ENDS = [f"clamp_end_{case}_v" for case in ("1a", "1w", "1p", "50a", "50w", "50p", "1v0", "1v5", "2v5")]

TABLES = {
    "sense": [
        Column("Threshold (V)", "sense", "threshold_v", 2),
        Band("Band (V)", "sense"),
        Column("`sense` at 1.5 V (mV)", "sense", "sense_1v5_v", 0, 1e3),
        Column("`sense` at 1.2 V (mV)", "sense", "sense_1v2_v", 0, 1e3),
        Column("Margin at 1.5 V (V)", "sense", "margin_1v5_v", 2),
        Column("Margin at 1.2 V (V)", "sense", "margin_1v2_v", 2),
    ],
    "slow_fall": [
        Column("VDDL at set (V)", "slow_fall", "set_vddl_v", 2),
        Column("Peak VDDH current (uA)", "slow_fall", "ivddh_peak_ua", 0),
    ],
    "idle": [
        Column("Sense current, clear (uA)", "idle", "isense_clear_ua", 3),
        Column("Total VDDH, clear (uA)", "idle", "ivddh_clear_ua", 3),
        Column("Leakage beside the sense (nA)", "idle", "leakage_clear_na", 1),
        Column("Total VDDH, set, VDDL absent (nA)", "idle", "ivddh_set_na", 2),
    ],
    "vddh_ramp": [
        Column("1 us, absent (V)", "vddh_ramp", "clamp_n_max_1a_v", 2),
        Column("1 us, worst load (V)", "vddh_ramp", "clamp_n_max_1w_v", 2),
        Column("50 us, absent (V)", "vddh_ramp", "clamp_n_max_50a_v", 2),
        Column("50 us, worst load (V)", "vddh_ramp", "clamp_n_max_50w_v", 2),
        Column("VDDL and pd present (V)", "vddh_ramp", ["clamp_n_max_1p_v", "clamp_n_max_50p_v"], 2),
        Column("Lowest final `clamp` (V)", "vddh_ramp", CLAMP_ENDS, 2, pick=min),
        Column("`sense` at VDDH 2.5 V, 1 us (V)", "vddh_ramp", "sense_2v5_v", 2),
    ],
    "ramp_clear": [
        Column("From 1.0 V (ns)", "vddh_ramp", "set_1v0_ns", 1),
        Column("From 1.5 V (ns)", "vddh_ramp", "set_1v5_ns", 1),
        Column("From 2.5 V (ns)", "vddh_ramp", "set_2v5_ns", 1),
    ],
    "collapse": [
        Column("Set after collapse starts (us)", "collapse", "set_us", 2),
        Column("VDDL at set (V)", "collapse", "set_vddl_v", 2),
        Column("Dip of `clamp` before wake (mV)", "collapse", "clamp_dip_mv", 0),
        Column("Highest `clamp_n` before wake (uV)", "collapse", "clamp_n_max_v", 1, 1e6),
        Column("`clamp` after wake (V)", "collapse", "clamp_wake_v", 2),
    ],
    "reset": [
        Column("Clear time (ns)", "reset", "clear_ns", 1),
        Column("`clamp_n` past VDDH/2 (ns)", "reset", "clamp_n_ns", 1),
        Column("`clamp` with pd high during `r` (V)", "reset", "clamp_pd_min_v", 2),
        Column("Lowest `clamp`, pd and pdn high (V)", "reset", "clamp_forced_min_v", 2),
        Column("Highest `clamp_n`, pd and pdn high (V)", "reset", "clamp_n_forced_max_v", 2),
        Column("`clamp` afterwards (V)", "reset", "clamp_end_v", 2),
    ],
    "blocked": [
        Column("VDDL absent (mV)", "dominance", "clamp_drop_mv", 1),
        Column("20 mV below threshold (mV)", "marginal", "clamp_drop_20_mv", 1),
        Column("50 mV below (mV)", "marginal", "clamp_drop_50_mv", 1),
        Column("100 mV below (mV)", "marginal", "clamp_drop_100_mv", 1),
    ],
    "input_charge": [
        Column("`pd` (fF)", "input_charge", "cin_pd_ff", 2),
        Column("`r` (fF)", "input_charge", "cin_r_ff", 2),
        Column("`pdn` (fF)", "input_charge", "cin_pdn_ff", 2),
    ],
}


def corner_table(results, columns):
    lines = ["| Corner | " + " | ".join(one.heading for one in columns) + " |",
             "|" + "---|" * (len(columns) + 1)]
    for corner, label in CORNERS.items():
        lines.append(f"| {label} | " + " | ".join(one.cell(results, corner) for one in columns) + " |")
    return lines


def net_name(net):
    return net.rsplit(".", 1)[-1]


def worst_voltage(results, deck):
    """Corner, value and worst-device fields of the largest device voltage of a deck. The first corner wins a tie."""
    best = None
    for corner in CORNERS:
        value = figure(results, deck, corner, "device_v_max")
        if best is None or value > best[1]:
            best = (corner, value, figure(results, deck, corner, "worst_device"))
    return best


def voltage_table(results):
    lines = ["| Deck | Largest pair (V) | Device | Between | Corner |", "|---|---|---|---|---|"]
    for deck in VOLTAGE_DECKS:
        if deck not in results:
            continue
        corner, value, worst = worst_voltage(results, deck)
        device = net_name(worst["device"])
        between = f"`{net_name(worst['high_net'])}` to `{net_name(worst['low_net'])}`"
        lines.append(f"| {deck} | {value:.3f} | {device} ({worst['high']} to {worst['low']}) | {between} | {CORNERS[corner]} |")
    return lines


def caption(decks):
    names = " and ".join(f"{DECK_FOLDER}/{deck}.sp" for deck in dict.fromkeys(decks))
    return f"From `{TARGET}`, {names}, schematic."


def write_tables(folder, results):
    """The tables whose decks all ran, one markdown file each. Tables of an earlier run are removed first."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.md"):
        old.unlink()
    written = []
    for name, columns in TABLES.items():
        decks = [one.deck for one in columns]
        if not all(deck in results for deck in decks):
            continue
        lines = [caption(decks), "", *corner_table(results, columns)]
        (folder / f"{name}.md").write_text("\n".join(lines) + "\n")
        written.append(name)
    if any(deck in results for deck in VOLTAGE_DECKS):
        lines = [caption([deck for deck in VOLTAGE_DECKS if deck in results]), "", *voltage_table(results)]
        (folder / "device_voltage.md").write_text("\n".join(lines) + "\n")
        written.append("device_voltage")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the clamp decks at five corners and write their figures and tables.")
    parser.add_argument("--out", default="build/clamp", help="run folder")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--decks", default=",".join(DECKS), help="decks, with commas between them")
    parser.add_argument("--collect", action="store_true", help="read the runs already in the run folder")
    args = parser.parse_args(argv)

    decks = args.decks.split(",")
    if unknown := [deck for deck in decks if deck not in DECKS]:
        print(f"run.py: no deck {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)

    status = 0
    if not args.collect:
        status, wall, cpu = simulate(out, decks, args.cores)
        summary = f"signoff sim exit status {status}, wall {wall:.0f} s, CPU {cpu:.0f} s, -j {args.cores}\n"
        (out / "time.txt").write_text(summary)
        print(summary, end="")
    try:
        results = collect(out / "signoff" / "spec", decks)
    except RecordError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    write_results(out / "results", results)
    try:
        written = write_tables(out / "tables", results)
    except RecordError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(f"tables {', '.join(written)} in {out / 'tables'}")
    if status:
        print(f"run.py: signoff sim exited with {status}; see {out / 'signoff.log'}", file=sys.stderr)
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())

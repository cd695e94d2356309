import argparse
import math
import os
import sys

from . import MeasureError
from .benches import BENCHES
from .devices import FIGURES, device_voltages
from .run import NOTE_LIMIT, Run


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def read_note_limit(environ):
    """Failures that a bench lists by name: MEASURE_NOTE_LIMIT where it is set."""
    text = environ.get("MEASURE_NOTE_LIMIT")
    if text is None:
        return NOTE_LIMIT
    if not text.strip().isdigit() or int(text) < 1:
        raise MeasureError(f"MEASURE_NOTE_LIMIT must be a positive whole number, not {text!r}")
    return int(text)


def measure(folder, bench, instance="xdut", device_check=True, note_limit=NOTE_LIMIT):
    """Figures and notes of one bench run."""
    run = Run(folder, bench, note_limit)
    figures = BENCHES[bench](run)
    if device_check:
        voltages = device_voltages(run, instance)
        for figure in FIGURES:
            value, note = voltages[figure]
            run.note(note)
            figures.append((figure, value))
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return figures, run.notes


def main(argv=None, environ=None, stdout=None, stderr=None):
    environ = os.environ if environ is None else environ
    stdout = stdout or sys.stdout
    stderr = stderr or sys.stderr
    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Print the figures of one bench from the ngspice run in SIGNOFF_DIR.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--instance", default="xdut", help="top-level instance checked for device voltage")
    parser.add_argument("--no-device-voltage", action="store_true",
                        help="print no device voltages, for decks that save only the nodes of their own figures")
    parser.add_argument("--drop-raw", action="store_true",
                        help="delete BENCH.raw once measured (kept if MEASURE_KEEP_RAW is set)")
    args = parser.parse_args(argv)

    folder = environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures, notes = measure(folder, args.bench, args.instance, not args.no_device_voltage,
                                 read_note_limit(environ))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=stderr)
        return 1

    # The raw file holds every net and runs to hundreds of MB on long benches.
    if args.drop_raw and not environ.get("MEASURE_KEEP_RAW"):
        os.remove(os.path.join(folder, f"{args.bench}.raw"))

    for note in notes:
        print(note, file=stdout)
    for name, value in figures:
        print(format_figure(name, value), file=stdout)
    return 0

#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.devices import device_voltages  # noqa: E402
from measure.netlist import tokens  # noqa: E402
from measure.run import Run  # noqa: E402

CELL = "wooshift_clamp"


def clamp_instances(run):
    found = []
    for where, line in run.deck.top:
        name = tokens(line)[0]
        if name.startswith("x") and run.deck.split_instance(line, where)[1] == CELL:
            found.append(name)
    return found


def worst_device_voltage(folder, bench):
    """Largest voltage across two terminals of any device in any clamp of the deck, and its note."""
    run = Run(folder, bench)
    instances = clamp_instances(run)
    if not instances:
        raise MeasureError(f"{run.deck.source}: no instance of {CELL} at the top level")
    found = [device_voltages(run, instance, required=("device_v_max",))["device_v_max"] for instance in instances]
    return max(found, key=lambda value_note: value_note[0])


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Print the device voltage of the clamps in one run of a clamp deck.")
    parser.add_argument("bench", help="the deck's name, whose run wrote BENCH.raw")
    parser.add_argument("--drop-raw", action="store_true", help="delete BENCH.raw once read")
    args = parser.parse_args(argv)

    folder = environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        value, note = worst_device_voltage(folder, args.bench)
    except MeasureError as error:
        print(f"voltage {args.bench}: {error}", file=sys.stderr)
        return 1

    # The raw files of the long decks hold every node of every copy and run to hundreds of MB.
    if args.drop_raw:
        os.remove(Path(folder) / f"{args.bench}.raw")
    print(note.replace("=", " "))
    print(f"device_v_max = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Wiring capacitance of an extracted block, in total and for each net.

The block's wiring is the sum of every capacitor of its extracted subcircuit. A net's wiring adds
up every capacitor with a terminal on that net, so a coupling between two nets counts under both.
"""
import argparse
import sys

from . import MeasureError
from .netlist import Deck, spice_number, tokens


def wiring(path, cell):
    """(total, {net: capacitance}) in farads for the subcircuit cell of an extracted netlist.
    A capacitor line that cannot be read, a missing cell or a cell without capacitors is an error."""
    deck = Deck()
    deck.read(path, main=False)
    if cell not in deck.subcircuits:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    total = 0.0
    nets = {}
    for where, line in deck.subcircuits[cell].body:
        words = tokens(line)
        if not words[0].startswith("c"):
            continue
        value = spice_number(words[3]) if len(words) == 4 else None
        if value is None or value < 0:
            raise MeasureError(f"{where}: cannot read the capacitor '{line}'")
        total += value
        for net in set(words[1:3]):
            nets[net] = nets.get(net, 0.0) + value
    if not nets:
        raise MeasureError(f"{path}: subcircuit {cell} has no capacitors")
    return total, nets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wiring", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted netlist, as written by signoff extract")
    parser.add_argument("--cell", help="subcircuit (default: the file's name)")
    parser.add_argument("--nets", default="", help="comma-separated nets to list (default: every net)")
    args = parser.parse_args(argv)
    cell = (args.cell or args.netlist.rsplit("/", 1)[-1].removesuffix(".spice")).lower()
    try:
        total, nets = wiring(args.netlist, cell)
        names = [name.strip().lower() for name in args.nets.split(",") if name.strip()] or sorted(nets)
        missing = [name for name in names if name not in nets]
        if missing:
            raise MeasureError(f"{args.netlist}: no capacitor on {', '.join(missing)}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{cell} wiring {total * 1e15:.1f} fF")
    for name in names:
        print(f"{name} {nets[name] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

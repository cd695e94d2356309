from pathlib import Path

import numpy as np

from . import MeasureError
from . import signals
from .netlist import Deck
from .rawfile import read_raw

NOTE_LIMIT = 5  # failures listed by name before the rest are only counted


class Run:
    """One bench run folder: the deck, the leaf cells and the waveforms."""

    def __init__(self, folder, bench, note_limit=NOTE_LIMIT):
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        self.folder = folder
        self.bench = bench
        self.deck = Deck()
        self.deck.read(folder / "run.sp", main=True)
        self.deck.read(folder / "cells.spice", main=False)
        self.waves = read_raw(folder / f"{bench}.raw")
        self.time = self.waves.time
        self.notes = []
        self.note_limit = note_limit
        self.edge_cache = {}

    @property
    def end(self):
        return float(self.time[-1])

    def note(self, text):
        self.notes.append(text.replace("=", " "))

    # PARAMETERS
    def param(self, name):
        return self.deck.param(name)

    def optional_param(self, name):
        return self.deck.param(name, required=False)

    def count(self, name):
        value = self.param(name)
        if value < 1 or value != int(value):
            raise MeasureError(f".param {name} must be a positive whole number, not {value:g}")
        return int(value)

    def positive(self, name):
        value = self.param(name)
        if not value > 0:
            raise MeasureError(f".param {name} must be positive, not {value:g}")
        return value

    @property
    def vdd(self):
        return self.positive("vdd")

    @property
    def vddh(self):
        return self.positive("vddh")

    # WAVEFORMS
    def vector(self, name):
        return self.waves.vector(name)

    def has(self, name):
        return self.waves.has(name)

    def at(self, name, moment):
        return signals.value_at(self.time, self.vector(name), moment)

    def edges(self, name, level):
        key = (name, level)
        if key not in self.edge_cache:
            self.edge_cache[key] = signals.crossings(self.time, self.vector(name), level)
        return self.edge_cache[key]

    def find_edge(self, name, level, direction=0, start=-np.inf, inclusive=True, stop=np.inf):
        times, directions = self.edges(name, level)
        return signals.first(times, directions, direction, start, inclusive, stop)

    def edge(self, name, level, direction, start, inclusive=True, stop=np.inf):
        """Like find_edge, but a missing crossing is an error."""
        found = self.find_edge(name, level, direction, start, inclusive, stop)
        if found is None:
            sense = {signals.RISE: "rising", signals.FALL: "falling"}.get(direction, "any")
            limit = f" before {stop * 1e9:.6g} ns" if np.isfinite(stop) else ""
            raise MeasureError(
                f"no {sense} crossing of {name} at {level:.6g} V after {start * 1e9:.6g} ns{limit}")
        return found

    def integral(self, values, start, stop):
        return signals.integral(self.time, values, start, stop)

    def minimum(self, name, start, stop):
        return signals.minimum(self.time, self.vector(name), start, stop)

    def maximum(self, name, start, stop):
        return signals.maximum(self.time, self.vector(name), start, stop)

# ----------------------------------------------------------------------------
# dac.py  DAC unit weights and summing-node coupling
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import weights as extraction

HALVES = ("positive", "negative")
KEYS   = ("units", "coupling")
FIELDS = ("positive", "negative", "coupling_positive", "coupling_negative")


class DacError(ValueError):
    """Weights that the modulator cannot be run with."""


@dataclass
class Dac:
    """Unit capacitors of both halves and their bottom-plate coupling.

    Unit j of both halves forms one pair, switched to opposite references.
    Coupling is each bottom plate's capacitance to its own half's summing
    node less that to the other half's, in the unit of the capacitors.
    """
    positive: np.ndarray
    negative: np.ndarray
    coupling_positive: np.ndarray
    coupling_negative: np.ndarray

    def __post_init__(self):
        for name in FIELDS:
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        shapes = {getattr(self, name).shape for name in FIELDS}
        if len(shapes) != 1 or len(shapes.pop()) != 1:
            raise DacError("both halves need one capacitor and one coupling per unit")
        if not self.units:
            raise DacError("no units")
        for name in FIELDS:
            if not np.all(np.isfinite(getattr(self, name))):
                raise DacError(f"{name} holds a value that is not finite")
        if np.any(self.positive <= 0) or np.any(self.negative <= 0):
            raise DacError("a unit capacitor is not positive")

    @property
    def units(self):
        return len(self.positive)

    def pair(self):
        """Pair weights over their mean, so the input charge is unchanged."""
        total = self.positive + self.negative
        return total / total.mean()

    def coupling(self):
        """Pair coupling over the mean pair weight."""
        total = self.positive + self.negative
        return (self.coupling_positive + self.coupling_negative) / total.mean()


def ideal(units=4, coupling=0.0):
    """Equal units, with an equal coupling given as a fraction of a unit."""
    return Dac(np.ones(units), np.ones(units),
               np.full(units, coupling), np.full(units, coupling))


def draw(sigma, seed, base=None, units=4):
    """One Monte Carlo draw, every capacitor of both halves independent."""
    base = ideal(units) if base is None else base
    generator = np.random.default_rng(seed)
    positive = base.positive * (1 + sigma * generator.standard_normal(base.units))
    negative = base.negative * (1 + sigma * generator.standard_normal(base.units))
    return Dac(positive, negative, base.coupling_positive, base.coupling_negative)


# ---- Files ------------------------------------------------------------------

def read(path, units=4):
    """Weights from a TOML file of both halves, or from an extracted netlist.

    The TOML file has the tables [positive] and [negative], each with the
    lists units and coupling, one value a unit and all in one unit (fF).
    Any other file is read as a flat extracted dac_array netlist.
    """
    path = Path(path)
    if not path.is_file():
        raise DacError(f"weight file {path} not found")
    if path.suffix.lower() == ".toml":
        return _read_toml(path, units)
    return _read_netlist(path, units)


def _read_toml(path, units):
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DacError(f"{path}: {error}") from None

    values = {}
    for half in HALVES:
        section = table.get(half)
        if not isinstance(section, dict):
            raise DacError(f"{path}: no [{half}] table")
        unknown = set(section) - set(KEYS)
        if unknown:
            raise DacError(f"{path}: [{half}] has unknown keys {sorted(unknown)}")
        for key in KEYS:
            row = section.get(key)
            if not isinstance(row, list):
                raise DacError(f"{path}: [{half}] has no list {key}")
            if len(row) != units:
                raise DacError(f"{path}: [{half}] {key} has {len(row)} values, not {units}")
            if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in row):
                raise DacError(f"{path}: [{half}] {key} holds a value that is not a number")
            if not all(math.isfinite(v) for v in row):
                raise DacError(f"{path}: [{half}] {key} holds a value that is not finite")
            values[half, key] = row
    unknown = set(table) - set(HALVES)
    if unknown:
        raise DacError(f"{path}: unknown tables {sorted(unknown)}")
    return Dac(values["positive", "units"], values["negative", "units"],
               values["positive", "coupling"], values["negative", "coupling"])


def _read_netlist(path, units):
    try:
        extracted = extraction.read(path)
        if len(extraction.PAIRS) != units:
            raise DacError(f"{path}: the array has {len(extraction.PAIRS)} units, not {units}")
        return assemble(extracted.capacitance)
    except extraction.WeightError as error:
        raise DacError(str(error)) from None


def assemble(capacitance):
    """Both halves and their coupling from the capacitance between two nets.

    capacitance(bottom, net) gives fF. Unit j is C(BPj,XP) - C(BPj,XN) on the
    positive half and C(BNj,XN) - C(BNj,XP) on the negative one, and each
    coupling is that to its own half's summing node less that to the other's.
    """
    pairs = extraction.PAIRS
    (top_p, top_n), (sum_p, sum_n) = extraction.TOPS, extraction.SUMS
    c = capacitance
    return Dac([c(p, top_p) - c(p, top_n) for p, _ in pairs],
               [c(n, top_n) - c(n, top_p) for _, n in pairs],
               [c(p, sum_p) - c(p, sum_n) for p, _ in pairs],
               [c(n, sum_n) - c(n, sum_p) for _, n in pairs])

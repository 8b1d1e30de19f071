# ----------------------------------------------------------------------------
# selection.py  DAC unit selection logic, one state per input
# ----------------------------------------------------------------------------

import math

import numpy as np


def lowest(code, values):
    """The code units with the smallest values, ties to the lowest index.

    Values are one row for each unit and one column for each input.
    """
    units = len(values)
    rank = np.zeros(values.shape, dtype=np.int64)
    for i in range(units):
        for j in range(i + 1, units):
            first = values[i] <= values[j]
            rank[j] += first
            rank[i] += ~first
    return rank < code


def rotated(pointer, code, units):
    """Units pointer to pointer + code - 1, modulo units, by table look-up."""
    index = np.arange(units)
    table = np.array([(index - p) % units < c for p in range(units) for c in range(units + 1)]).T
    return np.take(table, pointer * (units + 1) + code.astype(np.int64), axis=1)


def signed_bits(largest):
    """Width of a two's complement register that holds plus and minus largest."""
    return int(math.ceil(math.log2(largest + 1))) + 1 if largest > 0 else 1


# ---- Schemes ----------------------------------------------------------------

class Fixed:
    """Units 0 to code - 1 go to the positive reference."""
    name = "fixed"

    def __init__(self, units, count, weights):
        self.index = np.arange(units)
        self.largest = 0

    def choose(self, code, cycle):
        return self.index[:, None] < code

    def bits(self):
        return 0


class Rotation:
    """Data-weighted averaging, Design Techniques for Low Power ADCs, Section 4.7.

    The pointer is cleared with the integrators at the start of a conversion,
    so one conversion never depends on the one before it.
    """
    name = "dwa"

    def __init__(self, units, count, weights):
        self.units = units
        self.pointer = np.zeros(count, dtype=np.int64)
        self.largest = 0

    def choose(self, code, cycle):
        chosen = rotated(self.pointer, code, self.units)
        self.pointer = (self.pointer + code.astype(np.int64)) % self.units
        self.largest = self.units - 1
        return chosen

    def bits(self):
        return max(1, int(math.ceil(math.log2(self.units))))


class Shaping:
    """Second-order vector mismatch shaping by error feedback.

    The selection error e = s - code/units is shaped by (1 - z^-1)^2, so the
    quantizer picks the units whose 2 e(n-1) - e(n-2) is smallest. States are
    kept times the number of units, which makes them integers. They are not
    clipped, and they clear at the start of a conversion.
    """
    name = "shaping"

    def __init__(self, units, count, weights):
        self.units = units
        self.last = np.zeros((units, count))
        self.before = np.zeros((units, count))
        self.largest = 0

    def choose(self, code, cycle):
        feedback = 2 * self.last - self.before
        chosen = lowest(code, feedback)
        error = self.units * chosen - code + feedback
        self.before, self.last = self.last, error
        self.largest = max(self.largest, int(np.abs(error).max()))
        return chosen

    def bits(self):
        return signed_bits(self.largest)


class Weighted:
    """Decimator-weighted selection, one counter for each unit.

    Each cycle adds the CoI weight of that cycle times the unit's usage
    imbalance (units times its use less the code, an integer) to the
    counter. The counters clear at the start of a conversion. They are held
    as floats, which are exact for integers of this size.
    """
    name = "weighted"

    def __init__(self, units, count, weights):
        self.units = units
        self.weights = np.asarray(weights, dtype=float)
        self.counters = np.zeros((units, count))
        self.largest = 0

    def choose(self, code, cycle):
        chosen = lowest(code, self.counters)
        self.counters += self.weights[cycle] * (self.units * chosen - code)
        self.largest = max(self.largest, int(np.abs(self.counters).max()))
        return chosen

    def bits(self):
        return signed_bits(self.largest)


class Held:
    """A pointer of each input's own that never moves, for calibration."""
    name = "held"

    def __init__(self, units, pointer):
        self.units = units
        self.pointer = np.asarray(pointer, dtype=np.int64)
        self.largest = 0

    def choose(self, code, cycle):
        return rotated(self.pointer, code, self.units)

    def bits(self):
        return max(1, int(math.ceil(math.log2(self.units))))


SCHEMES = {scheme.name: scheme for scheme in (Fixed, Rotation, Shaping, Weighted)}

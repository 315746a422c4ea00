"""Coupling between the read bitlines of an extracted array"""

import math
import re

from vestile.measure import MeasureError

# A read bitline with the held input node of its amplifier, which follows it
# while SAE is low, in the net names of Magic's extraction of col16
BITLINE = re.compile(r"^rbl(\d+)$")
HELD = re.compile(r"^xsa(\d+)_gp$")


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a capacitance: '{text}'") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{path}:{number}: not a capacitance: '{text}'")
    return value


def _column(net):
    """The column whose read node a net is, or None."""
    for pattern in (BITLINE, HELD):
        match = pattern.match(net)
        if match:
            return int(match.group(1))
    return None


def read_couplings(path):
    """Wiring of each RBL, and the capacitance from each column's read node to every other column's.

    A column's read node is its RBL and its amplifier's held node GP. The
    wiring is every capacitor with one terminal on RBL and the other
    elsewhere; the coupling of column c is every capacitor between c's read
    node and another column's.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    wiring, coupling = {}, {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][:1] in ("C", "c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"{path}:{number}: a capacitor needs two nodes and a value: '{line.strip()}'")
        a, b = fields[1].lower(), fields[2].lower()
        value = _number(fields[3], path, number)
        for net, other in ((a, b), (b, a)):
            match = BITLINE.match(net)
            if match and other != net:
                column = int(match.group(1))
                wiring[column] = wiring.get(column, 0.0) + value
        ca, cb = _column(a), _column(b)
        if ca is not None and cb is not None and ca != cb:
            coupling[ca] = coupling.get(ca, 0.0) + value
            coupling[cb] = coupling.get(cb, 0.0) + value
    if not wiring:
        raise MeasureError(f"{path}: no capacitor on a read bitline rbl<N>")
    return wiring, {column: coupling.get(column, 0.0) for column in wiring}


def droops(wiring, coupling, load, supply):
    """For each column, the fall of a read bitline that stays high when every other read node falls to 0 V.

    `load` is the capacitance on the node besides its wiring: its devices and
    its amplifier's input load.
    """
    if load <= 0 or supply <= 0:
        raise MeasureError("the load and the supply must be positive")
    return {column: coupling[column] / (wiring[column] + load) * supply for column in wiring}


def worst_column(values):
    """The column of the largest value, the lower column where two are equal."""
    if not values:
        raise MeasureError("no column to take the worst of")
    return max(sorted(values), key=lambda column: values[column])

"""Unit placement patterns"""

from dataclasses import dataclass
from fractions import Fraction
from math import gcd


class PatternError(ValueError):
    """A pattern, ratio or finger count that cannot be placed."""


@dataclass(frozen=True)
class Placement:
    """Units of each row in placement order, one letter a unit."""

    rows: tuple[tuple[str, ...], ...]

    def units(self, device: str) -> int:
        return sum(row.count(device) for row in self.rows)


def parse_ratio(text: str) -> tuple[int, int]:
    parts = str(text).split(":")
    if len(parts) != 2:
        raise PatternError(f"ratio '{text}' must be two positive whole numbers such as 1:2")
    try:
        a, b = int(parts[0]), int(parts[1])
    except ValueError:
        raise PatternError(f"ratio '{text}' must be two positive whole numbers such as 1:2") from None
    if a < 1 or b < 1 or parts[0].strip() != str(a) or parts[1].strip() != str(b):
        raise PatternError(f"ratio '{text}' must be two positive whole numbers such as 1:2")
    common = gcd(a, b)
    return a // common, b // common


def centred(row) -> bool:
    """True when every device of the row has its centroid at the row's centre."""
    centre = Fraction(len(row) - 1, 2)
    for device in set(row):
        positions = [index for index, letter in enumerate(row) if letter == device]
        if Fraction(sum(positions), len(positions)) != centre:
            return False
    return True


def _expand(pattern, wanted, sizes):
    """Repeat the pattern until every device has its units, one letter standing for sizes[letter] units."""
    row, have = [], dict.fromkeys(wanted, 0)
    while any(have[device] < wanted[device] for device in wanted):
        progress = False
        for letter in pattern:
            if have[letter] >= wanted[letter]:
                if all(have[device] >= wanted[device] for device in wanted):
                    break
                continue
            row += [letter] * sizes[letter]
            have[letter] += sizes[letter]
            progress = True
        if not progress:
            break
    if have != wanted:
        return None
    return tuple(row)


def place(pattern: str, units: dict[str, int], sizes: dict[str, int] | None = None) -> Placement:
    """Rows of units for a pattern such as ABBA.

    units gives the units of each device, and sizes how many units one letter
    stands for (two for B in a 1:2 mirror). A row that is not common-centroid
    by itself is placed as two rows, the second reversed, each with half of
    every device's units.
    """
    sizes = sizes or dict.fromkeys(units, 1)
    letters = set(pattern)
    if not pattern or not pattern.isalpha() or not pattern.isupper():
        raise PatternError(f"pattern '{pattern}' must be capital letters, one for each unit, such as ABBA")
    unknown = letters - set(units)
    if unknown:
        raise PatternError(f"pattern '{pattern}' names {', '.join(sorted(unknown))}, "
                           f"which is not a device; the devices are {', '.join(sorted(units))}")
    missing = set(units) - letters
    if missing:
        raise PatternError(f"pattern '{pattern}' never places {', '.join(sorted(missing))}")

    placement = _try(pattern, units, sizes)
    if placement is None:
        raise PatternError(f"pattern '{pattern}' cannot place {_describe(units)} on a common centroid; "
                           f"{_suggest(units, sizes)}")
    return placement


def _try(pattern, units, sizes):
    # one row when it is common-centroid by itself
    if all(units[device] % sizes[device] == 0 for device in units):
        row = _expand(pattern, units, sizes)
        if row is not None and centred(row):
            return Placement((row,))

    # otherwise two rows, the second reversed
    if all(units[device] % (2 * sizes[device]) == 0 for device in units):
        half = {device: units[device] // 2 for device in units}
        row = _expand(pattern, half, sizes)
        if row is not None:
            return Placement((row, tuple(reversed(row))))
    return None


def _describe(units):
    return " and ".join(f"{count} unit{'s' if count != 1 else ''} of {device}"
                        for device, count in sorted(units.items()))


def _suggest(units, sizes):
    # Any pattern that names both devices places even units on a common
    # centroid through the two-row fallback, so only odd units are refused.
    odd = sorted(device for device in units if (units[device] // sizes[device]) % 2)
    who = f"{odd[0]} needs" if len(odd) == 1 else f"{' and '.join(odd) or 'every device'} need"
    return f"no pattern can, because {who} an even number of units (nf a multiple of 4)"

import math
import os
import sys

from batch import Failed, lines, post

CURRENTS = "leak.txt"
STATES = ("low", "high", "off")
SUPPLIES = ("vdd", "vddh")
KEYS = tuple((state, supply) for state in STATES for supply in SUPPLIES)


def currents(path):
    """Amperes by state and supply, from the deck's lines of a state, a supply and a current. Any
    other line, a repeated one or a missing one is an error."""
    found = {}
    for number, line in enumerate(lines(path), 1):
        fields = line.split()
        if len(fields) != 3 or tuple(fields[:2]) not in KEYS:
            raise Failed(f"{path}: line {number} is not a state, a supply and a current: '{line.strip()[:60]}'")
        key = tuple(fields[:2])
        if key in found:
            raise Failed(f"{path}: line {number} repeats the current of {' '.join(key)}")
        try:
            amperes = float(fields[2])
        except ValueError:
            amperes = math.nan
        if not math.isfinite(amperes):
            raise Failed(f"{path}: line {number} has no current of {' '.join(key)}: '{fields[2][:30]}'")
        found[key] = amperes
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise Failed(f"{path}: no current of {' '.join(missing[0])}")
    return found


def static_na(found):
    """The larger total of the two input states."""
    return max(abs(found[state, "vdd"]) + abs(found[state, "vddh"]) for state in ("low", "high")) * 1e9


def vddh_off_na(found):
    return abs(found["off", "vddh"]) * 1e9


def figures(path):
    found = currents(path)
    return [("static_na", static_na(found)), ("vddh_off_na", vddh_off_na(found))]


def main(arguments=sys.argv[1:], environment=os.environ):
    return post("leak", CURRENTS, figures, arguments, environment)


if __name__ == "__main__":
    sys.exit(main())

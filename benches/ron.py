import math
import os
import sys

from batch import Failed, lines, post

SWEEP = "ron.txt"
SENSE_V = 1e-3
START_V, STOP_V = 0.3, 3.0
# ngspice's last sweep point can fall short of the stop value by rounding.
SLACK_V = 1e-6


def sweep(path):
    """(volts, amperes) of every line that wrdata wrote; any other line is an error."""
    points = []
    for number, line in enumerate(lines(path), 1):
        try:
            volts, amperes = map(float, line.split())
        except ValueError:
            raise Failed(f"{path}: line {number} is not two numbers: '{line.strip()[:60]}'") from None
        if not math.isfinite(volts):
            raise Failed(f"{path}: line {number} has no input voltage: '{line.strip()[:60]}'")
        points.append((volts, amperes))
    return points


def worst(path):
    """The largest on-resistance of the sweep in path, in ohms."""
    points = sweep(path)
    if len(points) < 2:
        raise Failed(f"{path}: one point, where a sweep has two at least")
    low, high = min(volts for volts, _ in points), max(volts for volts, _ in points)
    if low > START_V + SLACK_V or high < STOP_V - SLACK_V:
        raise Failed(f"{path}: the sweep runs from {low:g} V to {high:g} V, not from {START_V:g} V to {STOP_V:g} V")
    ohms = []
    for volts, amperes in points:
        # ngspice counts a source's current from its + node through it, so the switch's current is negative here.
        value = -SENSE_V / amperes if -math.inf < amperes < 0 else math.nan
        if not math.isfinite(value):
            raise Failed(f"{path}: at {volts:g} V the current through vsense is {amperes:g} A, where a negative one is expected")
        ohms.append(value)
    return max(ohms)


def main(arguments=sys.argv[1:], environment=os.environ):
    return post("ron", SWEEP, lambda path: [("max_ohm", worst(path))], arguments, environment)


if __name__ == "__main__":
    sys.exit(main())

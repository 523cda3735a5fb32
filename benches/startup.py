import os
import sys

from batch import Failed, at, crossings, post, waveforms
from clocks import COLUMNS, HIGH, LOW, NETS, PHASE_1, PHASE_2, RAIL

WAVEFORMS = "startup.txt"
# the count leaves out the first 0.2 ns, in which the rails still hold the state that .ic forced
START_NS = 0.2


def table(path):
    return waveforms(path, COLUMNS, (RAIL,))


def spans(path):
    """The columns and each stretch of the run from START_NS on in which no switch changes state."""
    columns = table(path)
    times = columns["time"]
    if times[-1] <= START_NS:
        raise Failed(f"{path}: the run ends at {times[-1]:g} ns, before the count starts at {START_NS:g} ns")
    return columns, stretches(columns, START_NS)


def stretches(columns, begin):
    """(start, end, nets that are on) of each stretch of the run from begin on in which no switch
    changes state. A switch is on while its true rail is above 10 % of vddh or its complement below
    90 %, so that either device conducts."""
    times, rail = columns["time"], columns[RAIL]
    edges = {begin, times[-1]}
    for net in NETS:
        for side, level in (("", LOW), ("_b", HIGH)):
            found = crossings(times, columns[f"v({net}{side})"], [volts * level for volts in rail])
            edges.update(time for time, _ in found if begin < time < times[-1])
    edges = sorted(edges)
    found = []
    for start, end in zip(edges, edges[1:]):
        middle = (start + end) / 2
        supply = at(times, rail, middle)
        on = {net for net in NETS
              if at(times, columns[f"v({net})"], middle) > LOW * supply
              or at(times, columns[f"v({net}_b)"], middle) < HIGH * supply}
        found.append((start, end, on))
    return found


def overlap_ns(found):
    """Time during which a switch of each group is on."""
    return sum(end - start for start, end, on in found if on & set(PHASE_1) and on & set(PHASE_2))


def released(path, found):
    """(index, time, net) of the stretch in which the first switch turns on after it was off, and of
    that switch."""
    first = found[0][2]
    missing = [net for net in NETS if net not in first]
    if missing:
        raise Failed(f"{path}: v({missing[0]}) is off at {START_NS:g} ns, where the bench starts every phase on")
    been_off = set()
    for index, (start, end, on) in enumerate(found):
        rising = sorted((on & been_off), key=NETS.index)
        if rising:
            return index, start, rising[0]
        been_off |= set(NETS) - on
    raise Failed(f"{path}: no phase turns on again in the run, where one group is released")


def release(path, columns, found):
    """(time, net) of the first switch that turns on after it was off, which must then turn fully on,
    its true rail above 90 % of vddh and its complement below 10 %, before it turns off again."""
    index, start, net = released(path, found)
    stop = next((later_start for later_start, _, later_on in found[index:] if net not in later_on), None)
    times = columns["time"]
    window = [row for row, time in enumerate(times) if start <= time <= (times[-1] if stop is None else stop)]
    full = any(columns[f"v({net})"][row] >= HIGH * columns[RAIL][row]
               and columns[f"v({net}_b)"][row] <= LOW * columns[RAIL][row] for row in window)
    if not full:
        where = "the run ends" if stop is None else f"it is off again at {stop:.4f} ns"
        raise Failed(f"{path}: v({net}) turns on at {start:.4f} ns and {where} before it is fully on")
    return start, net


def low_ns(found, time):
    """The time during which every switch is off just before time, or zero where one is still on."""
    earliest = time
    for start, end, on in reversed([span for span in found if span[1] <= time]):
        if on:
            break
        earliest = start
    return time - earliest


def figures(path):
    columns, found = spans(path)
    overlap = overlap_ns(found)
    released, net = release(path, columns, found)
    low = low_ns(found, released)
    before = [on for start, end, on in found if end <= released]
    still = sorted(before[-1], key=NETS.index) if before and before[-1] else []
    print(f"startup: release_ns is {net} turning on", file=sys.stderr)
    if still:
        print(f"startup: low_ns is zero, as {still[0]} is still on when {net} turns on", file=sys.stderr)
    return [("overlap_ns", overlap), ("release_ns", released), ("low_ns", low)]


def main(arguments=sys.argv[1:], environment=os.environ):
    return post("startup", WAVEFORMS, figures, arguments, environment)


if __name__ == "__main__":
    sys.exit(main())

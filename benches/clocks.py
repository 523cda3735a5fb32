import os
import sys
from collections import namedtuple

from batch import FALL, RISE, Failed, crossings, post, waveforms

WAVEFORMS = "clocks.txt"
CLOCK, RAIL = "v(clk)", "v(vddh)"
PHASE_1 = ("phi1", "phi1d")
PHASE_2 = ("phi2", "phi2d", "phi2d_p", "phi2d_z", "phi2d_n")
EARLY = {PHASE_1: "phi1", PHASE_2: "phi2"}
GATED = ("phi2d_p", "phi2d_z", "phi2d_n")
NETS = PHASE_1 + PHASE_2
COLUMNS = ("time", CLOCK, RAIL, *(f"v({net}{side})" for net in NETS for side in ("", "_b")))
LOW, MIDDLE, HIGH = 0.1, 0.5, 0.9
WORDS = {RISE: "rises", FALL: "falls"}
GROUP_WORDS = {PHASE_1: "phase 1", PHASE_2: "phase 2"}

# first is the crossing of the level that the rail leaves, last that of the level it reaches
Rail = namedtuple("Rail", "column direction first middle last")
Edge = namedtuple("Edge", "net rails")
Half = namedtuple("Half", "start end falling rising edges")


def table(path):
    return waveforms(path, COLUMNS, (RAIL,))


def counted(number):
    return {0: "never", 1: "once", 2: "twice"}.get(number, f"{number} times")


def levels(direction):
    """The level that a rail's edge in direction leaves and the one that it reaches."""
    return (LOW, HIGH) if direction == RISE else (HIGH, LOW)


def percent(level):
    return f"{round(level * 100)} %"


def half_periods(path, columns):
    """(start, end, falling group, rising group) of each half period. A half period starts where clk
    crosses the middle of its own swing and ends at its next crossing or at the end of the run.
    Where clk rises, phase 2 ends and phase 1 begins, and where it falls, phase 1 ends and phase 2
    begins. The run before the first crossing is not read, since the generator may still be starting
    there. The deck therefore writes from the end of start-up and runs until the edges of its last
    half period have settled."""
    found = clock_halves(columns)
    rises, falls = (sum(way == direction for *_, way in found) for direction in (RISE, FALL))
    if not (rises and falls):
        raise Failed(f"{path}: {CLOCK} rises {counted(rises)} and falls {counted(falls)} in the run, "
                     "where both transitions are measured")
    return [(start, end, *((PHASE_2, PHASE_1) if way == RISE else (PHASE_1, PHASE_2))) for start, end, way in found]


def clock_halves(columns):
    """(start, end, direction of clk at the start) of each half period, from a crossing of the middle
    of clk's swing to the next one or to the end of the run."""
    times, clock = columns["time"], columns[CLOCK]
    middle = (min(clock) + max(clock)) / 2
    found = crossings(times, clock, [middle] * len(times))
    ends = [time for time, _ in found[1:]] + [times[-1]]
    return [(start, end, way) for (start, way), end in zip(found, ends)]


def rail_edge(path, column, marks, start, end, direction):
    """The rail's edge in direction between start and end, or None where it crosses neither level."""
    inside = {level: [(time, way) for time, way in found if start <= time < end] for level, found in marks.items()}
    if not any(inside.values()):
        return None
    if any(len(found) != 1 for found in inside.values()):
        raise Failed(f"{path}: {column} crosses {percent(LOW)} of vddh {counted(len(inside[LOW]))}, "
                     f"{percent(MIDDLE)} {counted(len(inside[MIDDLE]))} and {percent(HIGH)} "
                     f"{counted(len(inside[HIGH]))} in the half period from {start:g} ns, "
                     f"where it {WORDS[direction]} once through each")
    if any(found[0][1] != direction for found in inside.values()):
        raise Failed(f"{path}: {column} {WORDS[-direction]} in the half period from {start:g} ns, "
                     f"where it {WORDS[direction]}")
    leaves, reaches = levels(direction)
    return Rail(column, direction, inside[leaves][0][0], inside[MIDDLE][0][0], inside[reaches][0][0])


def net_edge(path, marks, net, start, end, direction):
    """The net's edge as its true and complement rails, or None where neither switches."""
    rails = [rail_edge(path, f"v({net}{side})", marks[f"v({net}{side})"], start, end, way)
             for side, way in (("", direction), ("_b", -direction))]
    if rails.count(None) == 1:
        moving, still = (f"v({net})", f"v({net}_b)") if rails[1] is None else (f"v({net}_b)", f"v({net})")
        raise Failed(f"{path}: {moving} switches in the half period from {start:g} ns and {still} does not")
    return None if rails[0] is None else Edge(net, tuple(rails))


def begins(edge):
    """The rail whose edge starts first, where the switch begins to change state."""
    return min(edge.rails, key=lambda rail: rail.first)


def ends(edge):
    """The rail whose edge finishes last, where the switch has changed state in both devices."""
    return max(edge.rails, key=lambda rail: rail.last)


def halves(path):
    """Every half period with the edges of the nets that switch in it, by net. Each net that is not
    gated switches in every half period, and one gated net in each, since the decoder selects one
    in every period. A net that never switches is named before any half period that lacks it."""
    columns = table(path)
    times = columns["time"]
    marks = {column: {level: crossings(times, columns[column], [volts * level for volts in columns[RAIL]])
                      for level in (LOW, MIDDLE, HIGH)} for column in COLUMNS[3:]}
    found = []
    for start, end, falling, rising in half_periods(path, columns):
        edges = {}
        for group, direction in ((falling, FALL), (rising, RISE)):
            for net in group:
                edge = net_edge(path, marks, net, start, end, direction)
                if edge:
                    edges[net] = edge
        found.append(Half(start, end, falling, rising, edges))
    for net in NETS:
        if not any(net in half.edges for half in found):
            raise Failed(f"{path}: v({net}) never switches in the run")
    for half in found:
        for net in NETS:
            if net not in GATED and net not in half.edges:
                raise Failed(f"{path}: v({net}) does not switch in the half period from {half.start:g} ns, "
                             f"where {GROUP_WORDS[half.falling]} ends and {GROUP_WORDS[half.rising]} begins")
        selected = [net for net in GATED if net in half.edges]
        if len(selected) != 1:
            raise Failed(f"{path}: {len(selected)} gated copies of phi2d switch in the half period from "
                         f"{half.start:g} ns, where the decision selects one")
    return found


def gaps(found):
    """(gap, closing edge, opening edge) of every pair of a closing and an opening switch."""
    for half in found:
        for closing in half.falling:
            for opening in half.rising:
                if closing in half.edges and opening in half.edges:
                    off, on = ends(half.edges[closing]), begins(half.edges[opening])
                    yield on.first - off.last, half.edges[closing], half.edges[opening]


def advances(found):
    """(advance, early edge, delayed edge) of the delayed gates of each group that falls."""
    for half in found:
        early = half.edges[EARLY[half.falling]]
        for delayed in half.falling:
            if delayed != early.net and delayed in half.edges:
                yield begins(half.edges[delayed]).first - ends(early).last, early, half.edges[delayed]


def skews(found):
    """(skew, edge) of each net, the crossing of vddh/2 by its complement less that by its true rail,
    the largest in magnitude over the run."""
    for net in NETS:
        edges = [half.edges[net] for half in found if net in half.edges]
        yield max(((edge.rails[1].middle - edge.rails[0].middle, edge) for edge in edges), key=lambda item: abs(item[0]))


def crossing(rail, last):
    """The rail's last or first crossing in words, or that of the middle where last is None."""
    leaves, reaches = levels(rail.direction)
    level, time = (MIDDLE, rail.middle) if last is None else (reaches, rail.last) if last else (leaves, rail.first)
    return f"{rail.column} {WORDS[rail.direction]} through {percent(level)} at {time:.4f} ns"


def figures(path):
    found = halves(path)
    gap, closing, opening = min(gaps(found), key=lambda item: item[0])
    advance, early, delayed = min(advances(found), key=lambda item: item[0])
    rails = [rail for half in found for edge in half.edges.values() for rail in edge.rails]
    slowest = max(rails, key=lambda rail: rail.last - rail.first)
    # the pairs in words on stderr, since the sign-off judges every name = number line of the output
    print(f"clocks: gap_ns runs from {closing.net} off, where {crossing(ends(closing), True)}, "
          f"to {opening.net} on, where {crossing(begins(opening), False)}", file=sys.stderr)
    print(f"clocks: advance_ns runs from {early.net} off, where {crossing(ends(early), True)}, "
          f"to {delayed.net} turning off, where {crossing(begins(delayed), False)}", file=sys.stderr)
    print(f"clocks: edge_ns is {slowest.column} as it {WORDS[slowest.direction]} from {slowest.first:.4f} "
          f"to {slowest.last:.4f} ns", file=sys.stderr)
    for skew, edge in skews(found):
        print(f"clocks: skew_{edge.net}_ns is {crossing(edge.rails[1], None)} against "
              f"{crossing(edge.rails[0], None)}", file=sys.stderr)
    # each at figure is where its gap or advance begins, or where the slowest edge leaves its first level
    return [("gap_ns", gap), ("gap_at_ns", ends(closing).last), ("advance_ns", advance),
            ("advance_at_ns", ends(early).last), ("edge_ns", slowest.last - slowest.first),
            ("edge_at_ns", slowest.first), *((f"skew_{edge.net}_ns", skew) for skew, edge in skews(found))]


def main(arguments=sys.argv[1:], environment=os.environ):
    return post("clocks", WAVEFORMS, figures, arguments, environment)


if __name__ == "__main__":
    sys.exit(main())

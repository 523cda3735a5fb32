import os
import sys
from collections import namedtuple

from batch import FALL, RISE, Failed, at, crossings, post
from clocks import CLOCK, COLUMNS, EARLY, HIGH, LOW, NETS, PHASE_1, PHASE_2, RAIL, clock_halves, percent
from startup import released, spans, stretches, table

WAVEFORMS = "transition.txt"
FROM_OPTION = "--from="
# the count begins at the first release after a start with every latch wrong, or at the first sample written
BEGINNINGS = ("release", "start")
RAILS = COLUMNS[3:]
OTHER = {PHASE_1: PHASE_2, PHASE_2: PHASE_1}

# a rail has left its level once it is more than this share of vddh from its rail
LEAVE = 0.05
# A rail's swing to the other level and its swing back pair with the complement when the complement
# completes a swing from this long before the rail leaves its level until this long after it is back,
# which takes in a skew of a few tenths of a ns and an edge of up to 1 ns.
PAIRING_NS = 1.0
# A half period's early phase may still turn fully on this long after clk has left it, since a latch
# set just before clk's edge drives its phase through a channel of about 2 ns at ss.
FOLLOW_NS = 5.0

# an excursion of a rail that left its level and came back to it, with the share of vddh that it crossed on
# leaving, the farthest share that it reached and, where it swung fully while its complement held, the complement
Runt = namedtuple("Runt", "column level mark left back reach complement")
# a swing of a rail from level to the other level, leaving it through mark
Swing = namedtuple("Swing", "level mark left reached")


def level(share):
    """The level that a share of vddh holds, below 10 % or at 90 % and above, or None between them."""
    return LOW if share < LOW else HIGH if share >= HIGH else None


def share(columns, column, row):
    return columns[column][row] / columns[RAIL][row]


def rail(held):
    return 0.0 if held == LOW else 1.0


def leaves(held):
    """The share of vddh that a rail crosses when it leaves the level held."""
    return LEAVE if held == LOW else 1 - LEAVE


def complement_of(column):
    return column[:-3] + ")" if column.endswith("_b)") else column[:-1] + "_b)"


def farthest(columns, column, held, start, end):
    inside = [share(columns, column, row) for row, time in enumerate(columns["time"]) if start <= time <= end]
    return max(inside) if held == LOW else min(inside)


def excursions(path, columns, column):
    """The runts of the rail, each an excursion of more than LEAVE of vddh from its rail that returns
    to within LEAVE of it without reaching the other level, and the swings of the rail from one level
    to the other. The rail must be within LEAVE of a rail at the first sample and must not be away from
    its level at the last. A rail that has swung is arriving until it is within LEAVE of its new rail,
    and it leaves again where it falls back through the level that it reached."""
    times, values, supply = columns["time"], columns[column], columns[RAIL]
    first = share(columns, column, 0)
    held = level(first)
    if held is None:
        raise Failed(f"{path}: {column} is at {percent(first)} of vddh at {times[0]:g} ns, "
                     "where the run starts, between its levels")
    if abs(first - rail(held)) > LEAVE:
        raise Failed(f"{path}: {column} is at {first * 100:.1f} % of vddh at {times[0]:g} ns, "
                     f"where the run starts, more than {percent(LEAVE)} from its rail")
    marks = sorted((time, mark * way, mark, way) for mark in (LEAVE, LOW, HIGH, 1 - LEAVE)
                   for time, way in crossings(times, values, [volts * mark for volts in supply]))
    runts, swings = [], []
    left, crossed, arriving = None, None, False
    for time, _, mark, way in marks:
        away = RISE if held == LOW else FALL
        # within LEAVE of its rail
        if left is None and not arriving:
            if mark == leaves(held) and way == away:
                left, crossed = time, mark
        # arriving from a swing
        elif left is None:
            if mark == leaves(held) and way == -away:
                arriving = False
            elif mark == held and way == away:
                left, crossed = time, mark
        # away from its level
        elif mark == leaves(held) and way == -away:
            runts.append(Runt(column, held, crossed, left, time, farthest(columns, column, held, left, time), None))
            left = None
        elif mark == (HIGH if held == LOW else LOW) and way == away:
            swings.append(Swing(held, crossed, left, time))
            held, left, arriving = mark, None, True
    if left is not None:
        raise Failed(f"{path}: {column} leaves {percent(crossed)} of vddh at {left:.4f} ns and the run ends "
                     "before it returns or reaches the other level")
    return runts, swings


def one_sided(columns, column, swings, others):
    """The runts in which the rail swings to the other level and back while its complement completes
    no swing, so that the switch left its state in one device only. A swing that closes such a runt
    does not open the next."""
    found, index = [], 0
    while index + 1 < len(swings):
        out, back = swings[index], swings[index + 1]
        if any(out.left - PAIRING_NS <= other.reached <= back.reached + PAIRING_NS for other in others):
            index += 1
            continue
        reach = farthest(columns, column, out.level, out.left, back.reached)
        found.append(Runt(column, out.level, out.mark, out.left, back.reached, reach, complement_of(column)))
        index += 2
    return found


def runts(path, columns):
    """Every runt of every rail, in the order of the columns."""
    found = {column: excursions(path, columns, column) for column in RAILS}
    return [runt for column, (partial, swings) in found.items()
            for runt in partial + one_sided(columns, column, swings, found[complement_of(column)][1])]


def depth(runt):
    """How far towards the other level the runt reached, as a share of vddh."""
    return runt.reach if runt.level == LOW else 1 - runt.reach


def followed(path, columns):
    """Where the run ends, every rail must hold a level, the early phase of the group that clk selects
    must be fully on and the other group fully off, so that the phases have settled to follow clk."""
    times, clock = columns["time"], columns[CLOCK]
    low, high = min(clock), max(clock)
    if not high > low:
        raise Failed(f"{path}: {CLOCK} stays at {low:g} V in the run, where the phases follow it")
    group = PHASE_1 if clock[-1] >= (low + high) / 2 else PHASE_2
    words = "high" if group == PHASE_1 else "low"
    for column in RAILS:
        if level(share(columns, column, -1)) is None:
            raise Failed(f"{path}: {column} is at {percent(share(columns, column, -1))} of vddh where the run ends "
                         f"at {times[-1]:g} ns, between its levels")
    if state(columns, EARLY[group], times[-1]) is not True:
        raise Failed(f"{path}: {EARLY[group]} is not fully on where the run ends at {times[-1]:g} ns with clk "
                     f"{words}, so the phases do not yet follow clk")
    for net in OTHER[group]:
        if state(columns, net, times[-1]) is not False:
            raise Failed(f"{path}: {net} is not fully off where the run ends at {times[-1]:g} ns with clk "
                         f"{words}, so the phases do not yet follow clk")


def state(columns, net, time):
    """True where the net is fully on, False where it is fully off and None between."""
    supply = at(columns["time"], columns[RAIL], time)
    true, complement = (level(at(columns["time"], columns[f"v({net}{side})"], time) / supply) for side in ("", "_b"))
    return {(HIGH, LOW): True, (LOW, HIGH): False}.get((true, complement))


def turn_ons(columns, net):
    """The times at which the net turns fully on after it was last fully off."""
    times, supply = columns["time"], columns[RAIL]
    edges = {times[0], times[-1]}
    for side in ("", "_b"):
        for mark in (LOW, HIGH):
            found = crossings(times, columns[f"v({net}{side})"], [volts * mark for volts in supply])
            edges.update(time for time, _ in found if times[0] < time < times[-1])
    edges = sorted(edges)
    found, last = [], None
    for start, end in zip(edges, edges[1:]):
        now = state(columns, net, (start + end) / 2)
        if now and last is False:
            found.append(start)
        if now is not None:
            last = now
    return found


def missed(path, columns):
    """The half periods of clk that the phases do not follow, as (start, end, group, latest time for
    its turn-on). The count begins at clk's first crossing of the middle of its swing, vdd/2 in the
    deck. A group's early phase makes a full turn-on where its true rail is at 90 % of vddh or above
    and its complement below 10 %, after it was last fully off, its true rail below 10 % and its
    complement at 90 % or above. A phase that dips and recovers thus makes no turn-on. Taken in
    order, each half period takes the first turn-on of its group's early phase that no earlier half
    period has taken, that comes no earlier than its start and at most FOLLOW_NS after its end. A half
    period that finds none is missed. A half period that the latches stretch, but that still gives one
    full phase pulse of its own, is followed. One that they ignore is missed, and so is the rest of the
    half period that it interrupted wherever the phase that was on stays on through it."""
    halves = [(start, end, PHASE_1 if way == RISE else PHASE_2) for start, end, way in clock_halves(columns)]
    if not halves:
        clock = columns[CLOCK]
        raise Failed(f"{path}: {CLOCK} never crosses {(min(clock) + max(clock)) / 2:g} V in the run, "
                     "where its half periods begin")
    first = halves[0][0]
    waiting = {group: [time for time in turn_ons(columns, EARLY[group]) if time >= first]
               for group in (PHASE_1, PHASE_2)}
    found = []
    for start, end, group in halves:
        ons = waiting[group]
        while ons and ons[0] < start:
            ons.pop(0)
        if ons and ons[0] <= end + FOLLOW_NS:
            ons.pop(0)
        else:
            found.append((start, end, group, min(end + FOLLOW_NS, columns["time"][-1])))
    return found


def overlaps(found):
    """(start, end, nets on) of each unbroken stretch in which a switch of each group is on."""
    merged = []
    for start, end, on in found:
        if not (on & set(PHASE_1) and on & set(PHASE_2)):
            continue
        if merged and merged[-1][1] == start:
            merged[-1] = (merged[-1][0], end, merged[-1][2] | on)
        else:
            merged.append((start, end, on))
    return merged


def counted(path, begin):
    """The columns, the time at which the count begins, the stretches of the run from there and the
    words that say where it begins."""
    if begin == "release":
        columns, found = spans(path)
        index, start, net = released(path, found)
        return columns, start, found[index:], f"the count starts at {start:.4f} ns, where {net} turns on"
    columns = table(path)
    times = columns["time"]
    if not times[-1] > times[0]:
        raise Failed(f"{path}: the run starts and ends at {times[0]:g} ns")
    words = f"the count starts where the run is written, at {times[0]:g} ns"
    return columns, times[0], stretches(columns, times[0]), words


def figures(path, begin):
    columns, start, found, words = counted(path, begin)
    followed(path, columns)
    notes = [words]
    stretched = overlaps(found)
    if stretched:
        first, last, on = max(stretched, key=lambda item: item[1] - item[0])
        nets = [min(on & set(group), key=NETS.index) for group in (PHASE_1, PHASE_2)]
        notes.append(f"overlap_after_ns is longest from {first:.4f} to {last:.4f} ns, where {nets[0]} and "
                     f"{nets[1]} conduct together")
    else:
        notes.append("overlap_after_ns is zero")
    found = [runt for runt in runts(path, columns) if runt.back > start]
    if found:
        worst = max(found, key=depth)
        words = f", while {worst.complement} does not switch" if worst.complement else ""
        notes.append(f"runts are worst at {worst.column}, which leaves {percent(worst.mark)} of vddh at "
                     f"{worst.left:.4f} ns, reaches {worst.reach * 100:.1f} % and returns at {worst.back:.4f} ns"
                     f"{words}")
    else:
        notes.append("runts is zero")
    results = [("overlap_after_ns", sum((end - opened for opened, end, _ in stretched), 0.0)), ("runts", len(found))]
    if begin == "start":
        dropped = missed(path, columns)
        for opened, end, group, latest in dropped:
            words = "high" if group == PHASE_1 else "low"
            notes.append(f"missed counts clk {words} from {opened:.4f} to {end:.4f} ns, where {EARLY[group]} "
                         f"makes no full turn-on of its own by {latest:.4f} ns")
        if not dropped:
            notes.append("missed is zero")
        results.append(("missed", len(dropped)))
    for note in notes:
        print(f"transition: {note}", file=sys.stderr)
    return results


def main(arguments=sys.argv[1:], environment=os.environ):
    """The post script of the start-up sweep with --from=release and of the short-pulse bench with
    --from=start, which also counts the missed half periods of clk."""
    options = [argument for argument in arguments if argument.startswith(FROM_OPTION)]
    files = [argument for argument in arguments if not argument.startswith(FROM_OPTION)]
    begin = options[0].removeprefix(FROM_OPTION) if len(options) == 1 else None

    def measure(path):
        if begin not in BEGINNINGS:
            raise Failed(f"{' '.join(options) or 'no option'} given, where {FROM_OPTION}release or "
                         f"{FROM_OPTION}start is expected")
        return figures(path, begin)

    return post("transition", WAVEFORMS, measure, files, environment)


if __name__ == "__main__":
    sys.exit(main())

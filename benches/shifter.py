import os
import sys

from batch import FALL, RISE, Failed, crossings, post, waveforms

WAVEFORMS = "shifter.txt"
COLUMNS = ("time", "v(in)", "v(out)", "v(outb)", "v(vdd)", "v(vddh)")
SUPPLIES = ("v(vdd)", "v(vddh)")
WORDS = {RISE: "upward", FALL: "downward"}
# half a 20 MHz period, which an output that does not cross in it is reported as
WINDOW_NS = 25.0
EDGES = {
    "out rising": ("v(out)", RISE, RISE),
    "outb falling": ("v(outb)", RISE, FALL),
    "out falling": ("v(out)", FALL, FALL),
    "outb rising": ("v(outb)", FALL, RISE),
}


def table(path):
    return waveforms(path, COLUMNS, SUPPLIES)


def levels(supply, fraction):
    return [volts * fraction for volts in supply]


def input_edges(path, columns):
    """The time of the input's one upward and one downward crossing of vdd/2."""
    found = crossings(columns["time"], columns["v(in)"], levels(columns["v(vdd)"], 0.5))
    edges = {}
    for direction in (RISE, FALL):
        times = [time for time, way in found if way == direction]
        if len(times) != 1:
            raise Failed(f"{path}: the input crosses vdd/2 {len(times)} times {WORDS[direction]}, not once")
        edges[direction] = times[0]
    return edges


def first(path, columns, output, fraction, start, direction):
    """ns of the output's first crossing of a fraction of vddh in direction within the window from
    start, or None where it has none."""
    for time, way in crossings(columns["time"], columns[output], levels(columns["v(vddh)"], fraction)):
        if way == direction and start <= time <= start + WINDOW_NS:
            return time
    if columns["time"][-1] < start + WINDOW_NS:
        raise Failed(f"{path}: the waveforms end at {columns['time'][-1]:g} ns, before the window of {output} "
                     f"closes at {start + WINDOW_NS:g} ns")
    return None


def delay(path, columns, output, start, direction):
    """ns from start to the output's crossing of vddh/2, or the window without one."""
    time = first(path, columns, output, 0.5, start, direction)
    return WINDOW_NS if time is None else time - start


def edge(path, columns, output, start, direction):
    """ns of the output's 10 to 90 % edge after start, or the window where it does not finish one."""
    low, high = (first(path, columns, output, fraction, start, direction) for fraction in (0.1, 0.9))
    return WINDOW_NS if low is None or high is None else abs(high - low)


def measured(path, measures):
    """Each measure's value of each of the four edges of the waveforms in path, in ns, by edge."""
    columns = table(path)
    starts = input_edges(path, columns)
    return [{name: measure(path, columns, output, starts[way_in], way_out)
             for name, (output, way_in, way_out) in EDGES.items()} for measure in measures]


def delays(path):
    return measured(path, [delay])[0]


def edges(path):
    return measured(path, [edge])[0]


def figures(path):
    found_delays, found_edges = measured(path, [delay, edge])
    return [("delay_ns", max(found_delays.values())), ("edge_ns", max(found_edges.values()))]


def main(arguments=sys.argv[1:], environment=os.environ):
    return post("shifter", WAVEFORMS, figures, arguments, environment)


if __name__ == "__main__":
    sys.exit(main())

import math
import os
import sys

from batch import Failed, at, post, waveforms

WAVEFORMS = "settling.txt"
COLUMNS = ("time", "v(vinp)", "v(vinn)", "v(phi1)", "v(phi1d)", "v(vddh)", "v(xdut.csp)", "v(xdut.cfp)",
           "v(xdut.csn)", "v(xdut.cfn)", "v(sump)", "v(sumn)")
CAPACITORS = {"Cs": ("v(xdut.csp)", "v(xdut.csn)"), "Cf": ("v(xdut.cfp)", "v(xdut.cfn)")}
BITS = 13
# half the bench's 1 V differential step, under which the input or a capacitor has not stepped
LEAST_STEP_V = 0.5
# the input's step starts where it has moved 1 % of its way and counts from its middle
START, MIDDLE = 0.01, 0.5
# a gate's edge starts where the line through its 90 % and 10 % crossings leaves vddh
HIGH, LOW = 0.9, 0.1
# tau is the time between the error's last falls through 10 % and 0.1 % of the step over the log of
# their ratio, which reads the envelope of a ringing error and needs no fit through its zeros
TAU_WINDOW = (0.1, 0.001)
# a capacitor that is still outside its band this close to the top switch's opening has not settled
HOLD_NS = 10.0
# the nominal Cs + Cf of one half, which holds the summing node while the sample switches hold the
# bottom plates. The wiring and junctions on sum and the corner's spread of the capacitors are left out.
SUM_PF = 1.0


def table(path):
    return waveforms(path, COLUMNS, ("v(vddh)",))


def difference(columns, plus, minus):
    return [high - low for high, low in zip(columns[plus], columns[minus])]


def across(columns, capacitor):
    """The differential voltage across a capacitor, its bottom plate less the summing node, p less n."""
    plus, minus = CAPACITORS[capacitor]
    return [(p - sump) - (n - sumn)
            for p, n, sump, sumn in zip(columns[plus], columns[minus], columns["v(sump)"], columns["v(sumn)"])]


def first_crossing(times, values, level, start=-math.inf):
    """ns of the first crossing of values through level from start on, interpolated linearly, or None."""
    for index in range(len(times) - 1):
        if times[index] < start:
            continue
        before, after = values[index] - level, values[index + 1] - level
        if before == 0:
            return times[index]
        if before < 0 <= after or before > 0 >= after:
            return times[index] + (times[index + 1] - times[index]) * before / (before - after)
    return None


def input_step(path, columns):
    """(start, middle) in ns of the input's one differential step."""
    differential = difference(columns, "v(vinp)", "v(vinn)")
    initial, final = differential[0], differential[-1]
    if abs(final - initial) < LEAST_STEP_V:
        raise Failed(f"{path}: the differential input moves by {final - initial:g} V, where the bench steps it by 1 V")
    return tuple(first_crossing(columns["time"], differential, initial + (final - initial) * fraction)
                 for fraction in (START, MIDDLE))


def opening(path, columns, phase, after):
    """ns at which the phase's gate begins to fall after the time given. The switch feeds its gate's
    edge through from the first millivolts, so even a crossing of 99 % of vddh reads part of it."""
    times, gate = columns["time"], columns[phase]
    relative = {fraction: [volts - supply * fraction for volts, supply in zip(gate, columns["v(vddh)"])]
                for fraction in (HIGH, LOW)}
    if min(value for value, time in zip(relative[HIGH], times) if time <= after) < 0:
        raise Failed(f"{path}: {phase} is not high from the start to {after:g} ns")
    high = first_crossing(times, relative[HIGH], 0.0, after)
    low = None if high is None else first_crossing(times, relative[LOW], 0.0, high)
    if low is None:
        raise Failed(f"{path}: {phase} does not fall from 90 % to 10 % of vddh after {after:g} ns")
    return high - (low - high) * (1 - HIGH) / (HIGH - LOW)


def edges(path, columns):
    """(start and middle of the input step, top opening, sample opening) in ns, in that order."""
    start, middle = input_step(path, columns)
    top = opening(path, columns, "v(phi1)", middle)
    sample = opening(path, columns, "v(phi1d)", top)
    return start, middle, top, sample


def last_outside(window, level):
    """ns of the error's last fall through level, interpolated linearly, or None where it never exceeds it."""
    outside = [index for index, (_, error) in enumerate(window) if error > level]
    if not outside:
        return None
    if outside[-1] + 1 == len(window):
        return window[-1][0]
    (time, error), (next_time, next_error) = window[outside[-1]], window[outside[-1] + 1]
    return time + (next_time - time) * (error - level) / (error - next_error)


def settling(path, times, values, start, middle, end, capacitor):
    """(settle_ns, tau_ns) of one capacitor between the input's step and the end of the window."""
    initial, final = at(times, values, start), at(times, values, end)
    step = abs(final - initial)
    if step < LEAST_STEP_V:
        raise Failed(f"{path}: the voltage across {capacitor} moves by {final - initial:g} V, "
                     "where it follows a 1 V input step")
    window = [(time, abs(value - final)) for time, value in zip(times, values) if middle <= time <= end]
    settle = last_outside(window, step * 2.0 ** -BITS)
    if settle is None:
        settle = middle
    if settle > end - HOLD_NS:
        raise Failed(f"{path}: {capacitor} leaves 2^-{BITS} of its step {settle - middle:g} ns after it, "
                     f"less than {HOLD_NS:g} ns before top opens, so it has not settled within the run")
    high, low = (last_outside(window, step * fraction) for fraction in TAU_WINDOW)
    if high is None or not low > high:
        raise Failed(f"{path}: the error of {capacitor} does not fall from {TAU_WINDOW[0]:.0%} "
                     f"to {TAU_WINDOW[1]:.1%} of its step")
    return settle - middle, (low - high) / math.log(TAU_WINDOW[0] / TAU_WINDOW[1])


def figures(path):
    columns = table(path)
    times = columns["time"]
    start, middle, top, sample = edges(path, columns)
    found = [settling(path, times, across(columns, capacitor), start, middle, top, capacitor)
             for capacitor in CAPACITORS]
    common = [(p + n) / 2 for p, n in zip(columns["v(sump)"], columns["v(sumn)"])]
    differential = difference(columns, "v(sump)", "v(sumn)")
    step_mv = (at(times, common, sample) - at(times, common, top)) * 1e3
    diff_mv = (at(times, differential, sample) - at(times, differential, top)) * 1e3
    return [("settle_ns", max(settle for settle, _ in found)), ("tau_ns", max(tau for _, tau in found)),
            ("top_step_mv", step_mv), ("top_charge_fc", step_mv * SUM_PF), ("top_diff_mv", diff_mv)]


def main(arguments=sys.argv[1:], environment=os.environ):
    return post("settling", WAVEFORMS, figures, arguments, environment)


if __name__ == "__main__":
    sys.exit(main())

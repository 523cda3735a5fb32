import math
import os
import re
import sys

from batch import Failed, lines, post

CONVERSIONS = "residue.txt"
STEPS = ("zero", "plus", "minus")
CORES_OPTION = "--cores="


def name(quantity, core, step):
    """vin_STEP for the input, and vout_CORE_STEP for a core's output, or vout_STEP for one unnamed core."""
    return "_".join(filter(None, (quantity, core, step)))


def values(path, cores):
    """Volts of the differential input and of each core's differential output at the end of each
    step's phase 2, by name, from the deck's lines of a name and a value. Any other line, a repeated
    one or a missing one is an error."""
    for core in cores:
        if core is not None and not re.fullmatch(r"[a-z]\w*", core):
            raise Failed(f"no core can be named '{core}'")
        if cores.count(core) > 1:
            raise Failed(f"the core {core} is named twice")
    expected = [name("vin", None, step) for step in STEPS] + [name("vout", core, step) for core in cores for step in STEPS]
    found = {}
    for number, line in enumerate(lines(path), 1):
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or fields[0] not in expected:
            raise Failed(f"{path}: line {number} is not a conversion's input or output: '{line.strip()[:60]}'")
        if fields[0] in found:
            raise Failed(f"{path}: line {number} repeats {fields[0]}")
        try:
            volts = float(fields[2])
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts):
            raise Failed(f"{path}: line {number} has no number for {fields[0]}: '{fields[2][:30]}'")
        found[fields[0]] = volts
    for core in cores:
        if core is not None and not any(name("vout", core, step) in found for step in STEPS):
            raise Failed(f"{path}: no conversion of the core {core}")
    missing = [text for text in expected if text not in found]
    if missing:
        raise Failed(f"{path}: no {missing[0]}")
    return found


def gains(path, cores):
    """The slope of each core's differential output between the plus and minus conversions, by core."""
    found = values(path, cores)
    plus, minus = found["vin_plus"], found["vin_minus"]
    if not plus > 0 > minus:
        raise Failed(f"{path}: the inputs are {plus:g} V and {minus:g} V, where vin_plus is positive and vin_minus negative")
    return {core: (found[name("vout", core, "plus")] - found[name("vout", core, "minus")]) / (plus - minus) for core in cores}


def figures(path, cores):
    """gain_error_pct and gain_dev_pct of each core, named after it where the bench has several."""
    result = []
    for core, slope in gains(path, cores).items():
        deviation = (slope / 2 - 1) * 100
        result += [(name("gain_error_pct", core, None), abs(deviation)), (name("gain_dev_pct", core, None), deviation)]
    return result


def main(arguments=sys.argv[1:], environment=os.environ):
    """The post script of a residue bench. --cores=stage1,stage2 names the cores of a bench of
    several, and without it the bench has one unnamed core."""
    cores = (None,)
    if arguments and arguments[0].startswith(CORES_OPTION):
        cores = tuple(arguments[0].removeprefix(CORES_OPTION).split(","))
        arguments = arguments[1:]
    return post("residue", CONVERSIONS, lambda path: figures(path, cores), arguments, environment)


if __name__ == "__main__":
    sys.exit(main())

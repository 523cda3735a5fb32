import bisect
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path


class Failed(Exception):
    pass


def ngspice(deck, folder, command, timeout, environment):
    """The output of one batch run of deck in folder, which also keeps it in ngspice.txt. A run
    that cannot start, times out or exits with an error is an error."""
    (folder / "ngspice.txt").unlink(missing_ok=True)
    try:
        done = subprocess.run([*command, "-b", deck], cwd=folder, capture_output=True, text=True,
                              errors="replace", env={**environment, "OMP_NUM_THREADS": "1"}, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise Failed(f"ngspice did not finish in {timeout:g} s") from None
    except OSError as error:
        raise Failed(f"ngspice cannot be started ({error.strerror or error})") from None
    (folder / "ngspice.txt").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"ngspice exited with {done.returncode}; see {folder}/ngspice.txt")
    return done.stdout


def committed(cell, deck, folder, root, environment):
    """The deck's text, with the committed netlist of cell copied into folder as cell.spice and the
    kit's tt models written there as models.spice. A missing file or PDK_ROOT is an error."""
    netlist, deck = root / "netlist" / f"{cell}.spice", root / deck
    for needed in (netlist, deck):
        if not needed.is_file():
            raise Failed(f"{needed}: no such file")
    pdk = environment.get("PDK_ROOT")
    if not pdk:
        raise Failed("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    shutil.copy(netlist, folder / "cell.spice")
    return deck.read_text()


def figure(text, name, kind):
    """The one value that ngspice printed as name = value, which must be a positive number of
    kind. No line, two lines or a garbled number is an error."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise Failed(f"ngspice printed {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise Failed(f"{name} = {found[0]} is no number") from None
    if not (math.isfinite(value) and value > 0):
        raise Failed(f"{name} = {found[0]} is no {kind}")
    return value


def lines(path):
    """The lines of a file that a run wrote; a missing, unreadable or empty file is an error."""
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    try:
        found = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise Failed(f"{path}: cannot be read ({error.strerror or error})") from None
    if not found:
        raise Failed(f"{path}: the file is empty")
    return found


def post(bench, file, measure, arguments, environment):
    """A bench's post script: measure the one file given, or file in the run's folder, and print
    each figure as name = value. Any failure prints FAIL and gives 1."""
    try:
        if len(arguments) > 1:
            raise Failed(f"{len(arguments)} files given, where one at most is expected")
        if not arguments and not environment.get("SIGNOFF_DIR"):
            raise Failed("SIGNOFF_DIR is not set and no file is given")
        figures = measure(Path(arguments[0]) if arguments else Path(environment["SIGNOFF_DIR"]) / file)
    except Failed as problem:
        print(f"FAIL {bench}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value!r}")
    return 0


def waveforms(path, columns, supplies):
    """The columns that wrdata wrote with set wr_vecnames and wr_singlescale, by name, with the time
    in ns. A header other than columns, a line that is not one number a column, time that runs back
    or a supply at or below 0 V is an error."""
    found = lines(path)
    names = tuple(found[0].split())
    missing = [name for name in columns if name not in names]
    if missing:
        raise Failed(f"{path}: no column {missing[0]} in the header '{found[0].strip()[:80]}'")
    if names != columns:
        raise Failed(f"{path}: the header is '{' '.join(names)}', not '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(found[1:], 2):
        try:
            values = [float(text) for text in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise Failed(f"{path}: line {number} is not {len(columns)} numbers: '{line.strip()[:60]}'")
        rows.append(values)
    if len(rows) < 2:
        raise Failed(f"{path}: {len(rows)} samples, where a waveform has two at least")
    for number, (before, after) in enumerate(zip(rows, rows[1:]), 3):
        if after[0] < before[0]:
            raise Failed(f"{path}: the time runs back at line {number}")
    table = dict(zip(columns, map(list, zip(*rows))))
    for name in supplies:
        low = min(table[name])
        if low <= 0:
            raise Failed(f"{path}: {name} falls to {low:g} V, where a supply is positive")
    table["time"] = [seconds * 1e9 for seconds in table["time"]]
    return table


RISE, FALL = 1, -1


def crossings(times, values, levels):
    """(time, direction) of each crossing of values through levels, interpolated linearly."""
    found = []
    for index in range(len(times) - 1):
        before = values[index] - levels[index]
        after = values[index + 1] - levels[index + 1]
        if (before >= 0) != (after >= 0):
            time = times[index] + (times[index + 1] - times[index]) * before / (before - after)
            found.append((time, RISE if after >= 0 else FALL))
    return found


def at(times, values, time):
    """values at time, interpolated linearly between the samples around it."""
    if len(times) < 2 or not times[0] <= time <= times[-1]:
        raise Failed(f"no sample at {time:g} ns")
    index = min(bisect.bisect_right(times, time), len(times) - 1)
    before, after = times[index - 1], times[index]
    share = (time - before) / (after - before) if after > before else 0.0
    return values[index - 1] + (values[index] - values[index - 1]) * share

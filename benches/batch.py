import math
import re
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

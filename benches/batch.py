import math
import re
import subprocess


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

import os
import re
import subprocess
import sys
from pathlib import Path

from batch import Failed, committed, ngspice
from capacitance import reported
from residue import CONVERSIONS, gains

ROOT = Path(__file__).resolve().parent.parent
CELL, CORE = "stage1_core", "stage1"
OTHER_CORES = ("stage2", "stage3", "stage4")
FEEDBACK = "tests/cases/residue_feedback.sp"
LIMIT_PCT = 10.0
NGSPICE = ("ngspice",)
TIMEOUT_S = 600


def alone(deck, core=CORE, others=OTHER_CORES):
    """The deck's text with every statement that names another core left out, continuation lines
    taken with their statement. The core itself must keep its instance."""
    statements = []
    for line in deck.splitlines(keepends=True):
        if line.startswith("+") and statements:
            statements[-1] += line
        else:
            statements.append(line)
    kept = [text for text in statements if not any(re.search(rf"{other}(?!\d)", text) for other in others)]
    if not any(text.startswith(f"x{core} ") for text in kept):
        raise Failed(f"the deck has no instance x{core}")
    if len(kept) == len(statements):
        raise Failed(f"the deck names none of {', '.join(others)}")
    return "".join(kept)


def feedback_ff(path):
    """The feedback capacitance of the case, from its one line .param feedback=VALUEf."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    found = re.findall(r"^\.param feedback=(\d+(?:\.\d*)?)f\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise Failed(f"{path}: {len(found)} lines of .param feedback=VALUEf, not one")
    return float(found[0])


def predicted(sampling_ff, feedback_ff, added_ff):
    """The change of the gain (Cs + Cf)/Cf that a capacitor in parallel with Cf makes."""
    total = sampling_ff + feedback_ff
    return total / (feedback_ff + added_ff) - total / feedback_ff


def compare(simulation, prediction, limit=LIMIT_PCT):
    """The difference in per cent of the predicted change; beyond limit either way is an error."""
    error = (simulation - prediction) / abs(prediction) * 100
    if abs(error) > limit:
        raise Failed(f"the gain changes by {simulation:+.6f} in ngspice and by {prediction:+.6f} from the formula, "
                     f"{error:+.2f} % of the change, beyond {limit:g} %")
    return error


def run(folder, extra, root=ROOT, command=NGSPICE, timeout=TIMEOUT_S, environment=os.environ):
    """The gain of stage1_core alone in the residue bench on its committed netlist at tt and 27 C,
    with the lines of extra added to the deck, run in folder."""
    deck = committed(CELL, "benches/core_residue.sp", folder, root, environment)
    (folder / CONVERSIONS).unlink(missing_ok=True)
    title, rest = alone(deck).split("\n", 1)
    (folder / "core_residue.sp").write_text(f"{title}\n.include models.spice\n.include cell.spice\n.temp 27\n{extra}{rest}")
    ngspice("core_residue.sp", folder, command, timeout, environment)
    return gains(folder / CONVERSIONS, (CORE,))[CORE]


def main(root=ROOT, **options):
    try:
        case = root / FEEDBACK
        added = feedback_ff(case)
        halves = [(reported(root / "build/report/capacitors.csv", CELL, f"cs{half}"),
                   reported(root / "build/report/capacitors.csv", CELL, f"cf{half}")) for half in "pn"]
        prediction = sum(predicted(sampling, feedback, added) for sampling, feedback in halves) / len(halves)
        plain = run(root / "build/residue_feedback/plain", "", root=root, **options)
        loaded = run(root / "build/residue_feedback/feedback", case.read_text(), root=root, **options)
        error = compare(loaded - plain, prediction)
    except (Failed, OSError, subprocess.SubprocessError) as problem:
        print(f"FAIL residue feedback {CELL}: {problem}")
        return 1
    print(f"residue feedback {CELL}: {added:g} fF from ampin to vout moves the gain from {plain:.6f} to {loaded:.6f}, "
          f"{loaded - plain:+.6f} in ngspice and {prediction:+.6f} from the formula, {error:+.2f} % of the change")
    return 0


if __name__ == "__main__":
    sys.exit(main())

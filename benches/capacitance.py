import csv
import os
import subprocess
import sys
from pathlib import Path

from batch import Failed, committed, figure, ngspice

ROOT = Path(__file__).resolve().parent.parent
LIMIT_PCT = 1.0
NGSPICE = ("ngspice",)
TIMEOUT_S = 600


def simulated(text):
    return figure(text, "csp_ff", "capacitance")


def reported(path, cell, capacitor):
    """The compiler's capacitance of one capacitor of a cell, from its report."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    with path.open() as file:
        rows = [row for row in csv.DictReader(file) if row.get("cell") == cell and row.get("capacitor") == capacitor]
    if len(rows) != 1:
        raise Failed(f"{path}: {len(rows)} rows for {cell} {capacitor}, not one")
    try:
        return float(rows[0]["femtofarads"])
    except (TypeError, ValueError):
        raise Failed(f"{path}: the capacitance of {cell} {capacitor} is no number") from None


def compare(simulation, compiler, limit=LIMIT_PCT):
    """The difference in per cent of the compiler's value; beyond limit either way is an error."""
    error = (simulation - compiler) / compiler * 100
    if abs(error) > limit:
        raise Failed(f"ngspice gives {simulation:.2f} fF and the compiler {compiler:.2f} fF, {error:+.2f} %, beyond {limit} %")
    return error


def run(cell, folder, root=ROOT, command=NGSPICE, timeout=TIMEOUT_S, environment=os.environ):
    """ngspice's output for the bench on the committed netlist of cell, run in folder."""
    deck = committed(cell, "benches/capacitance.sp", folder, root, environment)
    (folder / "capacitance.sp").write_text(deck.replace("CELL", cell))
    return ngspice("capacitance.sp", folder, command, timeout, environment)


def main(root=ROOT, **options):
    cell, capacitor = "caparray_32", "csp"
    try:
        value = simulated(run(cell, root / "build/capacitance", root=root, **options))
        compiler = reported(root / "build/report/capacitors.csv", cell, capacitor)
        error = compare(value, compiler)
    except (Failed, OSError, subprocess.SubprocessError) as problem:
        print(f"FAIL capacitance {cell} {capacitor}: {problem}")
        return 1
    print(f"capacitance {cell} {capacitor}: ngspice {value:.2f} fF, compiler {compiler:.2f} fF, {error:+.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

from batch import Failed, figure, ngspice

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("resolution_bits", "full_scale_v", "temperature_k", "least_ff", "units", "capacitor_ff", "sampled_v2")
LIMIT_PCT = 5.0
RESISTOR_OHM = 1000.0
ZERO_CELSIUS_K = 273.15
NGSPICE = ("ngspice",)
TIMEOUT_S = 120


def budget(path):
    """The one row of noise.csv, each column as a number."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            header, rows = reader.fieldnames, list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise Failed(f"{path}: cannot be read ({error})") from None
    if tuple(header or ()) != COLUMNS:
        raise Failed(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(rows) != 1:
        raise Failed(f"{path}: {len(rows)} rows, not one")
    if None in rows[0]:
        raise Failed(f"{path}: the row has more fields than the header")
    row = {}
    for name in COLUMNS:
        text = rows[0][name]
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise Failed(f"{path}: {name} = {text} is no number") from None
        if not (math.isfinite(value) and value > 0):
            raise Failed(f"{path}: {name} = {text} is not a positive number")
        row[name] = value
    return row


def simulated(text):
    return figure(text, "output_noise_v2", "noise power")


def compare(simulation, compiler, limit=LIMIT_PCT):
    """ngspice's figure over the compiler's; beyond limit per cent either way is an error."""
    ratio = simulation / compiler
    if abs(ratio - 1) * 100 > limit:
        raise Failed(f"ngspice gives {simulation:.4e} V2 and the compiler {compiler:.4e} V2, a ratio of {ratio:.4f}, "
                     f"beyond {limit:g} %")
    return ratio


def run(farads, kelvin, folder, root=ROOT, command=NGSPICE, timeout=TIMEOUT_S, environment=os.environ):
    """ngspice's output for the deck with farads as Cs + Cf at kelvin, run in folder."""
    deck = root / "benches/ktc_noise.sp"
    if not deck.is_file():
        raise Failed(f"{deck}: no such file")
    lines = deck.read_text().splitlines(keepends=True)
    defaults = [number for number, line in enumerate(lines) if line.startswith(".param ")]
    if len(defaults) != 1:
        raise Failed(f"{deck}: {len(defaults)} .param lines, not one")
    lines.insert(defaults[0] + 1, f".param r={RESISTOR_OHM:g} c={farads:.6e} temperature={kelvin - ZERO_CELSIUS_K:.10g}\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ktc_noise.sp").write_text("".join(lines))
    return ngspice("ktc_noise.sp", folder, command, timeout, environment)


def main(arguments=sys.argv[1:], root=ROOT, **options):
    try:
        if len(arguments) > 1:
            raise Failed(f"{len(arguments)} files given, where one at most is expected")
        row = budget(Path(arguments[0]) if arguments else root / "build/report/noise.csv")
        farads = 2 * row["capacitor_ff"] * 1e-15
        value = simulated(run(farads, row["temperature_k"], root / "build/noise", root=root, **options))
        ratio = compare(value, row["sampled_v2"])
    except (Failed, OSError, subprocess.SubprocessError) as problem:
        print(f"FAIL ktc_noise: {problem}", file=sys.stderr)
        return 1
    print(f"compiler_v2 = {row['sampled_v2']:.4e}")
    print(f"ngspice_v2 = {value:.4e}")
    print(f"ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

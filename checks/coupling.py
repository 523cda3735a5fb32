import hashlib
import json
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import readback  # noqa: E402
from layout import CUTS, DRAWING, METALS, PIN, CheckError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "stage1_core"
SIGNOFF = "build/signoff/mdac"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
# The estimate leaves out the coupling of the two nets away from their rows, under 7 % on the long
# facing rows of the stage cores, while a sidewall term that Magic halved or doubled misses by 50 % or 100 %.
LIMIT_PCT = 30.0

PAIRS = (
    ("ampinp", "voutp"), ("ampinn", "voutn"),
    ("sump", "voutp"), ("sumn", "voutn"),
    ("sump", "csp"), ("sump", "cfp"), ("sumn", "csn"), ("sumn", "cfn"),
    ("sump", "vinp"), ("sumn", "vinn"),
    ("ampinp", "vinp"), ("ampinn", "vinn"),
    ("sump", "csn"), ("sump", "cfn"), ("sumn", "csp"), ("sumn", "cfp"),
)
# pairs that the array holds too
PLATES = PAIRS[4:8]
ARRAY = PLATES + PAIRS[12:16]
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.I)
TWO_NODES = "rclvi"


class Failed(Exception):
    pass


def farads(text):
    """A SPICE value such as 2.5881e-15, 2.5f or 2.5fF in farads, or None."""
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    number = float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)
    return number if math.isfinite(number) else None


def net(name):
    """The net of a node, where Magic names the pieces of a net with resistance NET__k."""
    return name.lower().split("__")[0] or name.lower()


def statements(path):
    """[line number, text] of each statement of a netlist, with its continuation lines joined. A
    missing, unreadable or empty file is an error."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise Failed(f"{path}: cannot be read ({error.strerror or error})") from None
    if not text.strip():
        raise Failed(f"{path}: the file is empty")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise Failed(f"{path}:{number}: a continuation line with no statement before it")
            found[-1][1] += " " + line[1:]
        else:
            found.append([number, line])
    return found


@dataclass
class Netlist:
    path: Path
    cell: str
    line: int
    nets: set = field(default_factory=set)
    couplings: dict = field(default_factory=lambda: defaultdict(float))
    units: int = 0

    def coupling(self, a, b):
        """The capacitance in fF of every capacitor between nets a and b, in either order. A net that
        the subcircuit does not hold is an error, so that a misspelt name does not read as 0 fF."""
        for name in (a, b):
            if name not in self.nets:
                raise Failed(f"{self.path}:{self.line}: .subckt {self.cell} has no net {name}")
        return self.couplings.get(frozenset((a, b)), 0.0) * 1e15


def element(netlist, number, words):
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) != 4:
            raise Failed(f"{netlist.path}:{number}: capacitor {words[0]} has {len(words) - 1} fields, "
                         "not two nodes and a value")
        value = farads(words[3])
        if value is None:
            raise Failed(f"{netlist.path}:{number}: capacitor {words[0]} has no value but '{words[3]}'")
        a, b = net(words[1]), net(words[2])
        netlist.nets |= {a, b}
        if a != b:
            netlist.couplings[frozenset((a, b))] += value
        return
    if kind in TWO_NODES:
        netlist.nets |= {net(word) for word in words[1:3]}
        return
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise Failed(f"{netlist.path}:{number}: {words[0]} has no node and model")
    nodes = {net(word) for word in plain[:-1]}
    netlist.nets |= nodes
    if "cap_mim" in plain[-1].lower() and len(nodes) > 1:
        netlist.units += 1


def read(path, cell):
    """The nets, couplings and active MIM units of the subcircuit cell in a netlist."""
    found, inside, ended = None, False, False
    for number, text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside and found:
                raise Failed(f"{path}:{number}: a second .subckt {cell}")
            if inside:
                found = Netlist(Path(path), cell, number, {net(word) for word in words[2:] if "=" not in word})
        elif keyword == ".ends":
            ended = ended or inside
            inside = False
        elif inside and not keyword.startswith("."):
            element(found, number, words)
    if found is None:
        raise Failed(f"{path}: no .subckt {cell}")
    if not ended:
        raise Failed(f"{path}:{found.line}: .subckt {cell} has no .ends")
    return found


def array(core):
    """The netlist of a core's array, caparray_N beside it, where N is the count of its active units."""
    if not core.units:
        raise Failed(f"{core.path}: .subckt {core.cell} holds no MIM unit, so its array is unknown")
    name = f"caparray_{core.units}"
    found = read(core.path.parent / f"{name}.spice", name)
    if found.units != core.units:
        raise Failed(f"{found.path}: .subckt {name} holds {found.units} active units, where {core.cell} holds {core.units}")
    return found


def table(paths):
    """The coupling of each pair in each core, and what each core adds to the pairs of its array."""
    names = ["array"] + [f"{a} to {b}" for a, b in PAIRS] + [f"{a} to {b}, added" for a, b in PLATES]
    names += [f"{a} to {b}, array" for a, b in ARRAY]
    columns = [["coupling in fF"] + names]
    for path in map(Path, paths):
        core = read(path, path.stem)
        alone = array(core)
        figures = [core.coupling(a, b) for a, b in PAIRS]
        added = [core.coupling(a, b) - alone.coupling(a, b) for a, b in PLATES]
        own = [alone.coupling(a, b) for a, b in ARRAY]
        columns.append([core.cell, alone.cell] + [f"{value:.3f}" for value in figures + added + own])
    widths = [max(map(len, column)) for column in columns]
    rows = zip(*columns)
    return [f"{row[0]:<{widths[0]}}" + "".join(f"  {text:>{width}}" for text, width in zip(row[1:], widths[1:]))
            for row in rows]


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __and__(self, other):
        return Rect(max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1))

    @property
    def empty(self):
        return self.x1 <= self.x0 or self.y1 <= self.y0

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def holds(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1


def pins(path):
    """[(net, use, rect in nm)] of every met2 RECT of the PINs of a LEF file."""
    try:
        _, found, uses = readback.pins(path)
    except CheckError as error:
        raise Failed(str(error)) from None
    return [(pin.lower(), uses[pin], Rect(box.left, box.bottom, box.right, box.top))
            for pin, shapes in found.items() for metal, box in shapes if metal == METALS["met2"]]


def uncovered(x0, x1, covers):
    """The length of x0 to x1 that no interval of covers takes."""
    length, at = 0, x0
    for a, b in sorted(covers):
        if a > at:
            length += min(a, x1) - at
        at = max(at, b)
        if at >= x1:
            return length
    return length + x1 - at


def facing(found):
    """{(lower net, upper net): [(run, gap)]} of the horizontal met2 signal rows that face each other
    with no met2 pin between them, in nm, and the lowest edge of each pair."""
    rows = [(name, rect) for name, use, rect in found if use == "signal" and rect.x1 - rect.x0 > rect.y1 - rect.y0]
    runs, lowest = defaultdict(list), {}
    for low_net, low in rows:
        for high_net, high in rows:
            x0, x1 = max(low.x0, high.x0), min(low.x1, high.x1)
            if low_net == high_net or high.y0 <= low.y1 or x1 <= x0:
                continue
            covers = [(max(rect.x0, x0), min(rect.x1, x1)) for _, _, rect in found
                      if rect.x0 < x1 and rect.x1 > x0 and rect.y0 < high.y0 and rect.y1 > low.y1]
            run = uncovered(x0, x1, covers)
            if run > 0:
                key = (low_net, high_net)
                runs[key].append((run, high.y0 - low.y1))
                lowest[key] = min(lowest.get(key, low.y0), low.y0)
    return runs, lowest


def choose(runs, lowest):
    """The pair with the longest run, and the lowest of those that tie."""
    if not runs:
        return None
    return min(runs, key=lambda key: (-sum(run for run, _ in runs[key]), lowest[key], key))


def placed(path):
    """The met3 rects and via2 cuts of the compiler's list of placed shapes, in nm."""
    try:
        shapes, _ = readback.placed(path)
    except CheckError as error:
        raise Failed(str(error)) from None
    metal = {Rect(*shape[2:]) for shape in shapes if shape[0] == METALS["met3"] and shape[1] in (DRAWING, PIN)}
    cuts = {Rect(*shape[2:]) for shape in shapes if shape[:2] == CUTS["via2"]}
    if not metal and not cuts:
        raise Failed(f"{path}: lists no met3 or via2")
    return metal, cuts


def tracks(rows, metal, cuts):
    """The met3 that reaches a row of one net through a via2 on it, with all the met3 it touches."""
    reached = [rect for rect in metal if any(rect.holds(cut) and row.holds(cut) for cut in cuts for row in rows)]
    found = set(reached)
    while reached:
        at = reached.pop()
        for rect in metal - found:
            if rect.touches(at):
                found.add(rect)
                reached.append(rect)
    return found


def crossing(track, row, rules):
    """The coupling in aF of a met3 track over a met2 row: the overlap, and the fringe of each edge of
    one that lies over or under the other, at its full value."""
    common = track & row
    width, height = (common.x1 - common.x0) / 1000, (common.y1 - common.y0) / 1000
    down = sum(length for edge, low, high, length in
               [(track.x0, row.x0, row.x1, height), (track.x1, row.x0, row.x1, height),
                (track.y0, row.y0, row.y1, width), (track.y1, row.y0, row.y1, width)] if low < edge < high)
    up = sum(length for edge, low, high, length in
             [(row.x0, track.x0, track.x1, height), (row.x1, track.x0, track.x1, height),
              (row.y0, track.y0, track.y1, width), (row.y1, track.y0, track.y1, width)] if low < edge < high)
    return rules["overlap"][0] * width * height + rules["fringe_down"][0] * down + rules["fringe_up"][0] * up


def coefficients(path):
    """The default variant's coupling rules of met2 and met3 in the extract section of Magic's tech
    file: sidewall in aF/um with its offset in um, overlap in aF/um2, and the fringe of an edge of
    met3 down onto met2 and of met2 up onto met3 in aF/um."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    wanted = {
        ("defaultsidewall", "allm2", "metal2"): "sidewall",
        ("defaultoverlap", "allm3", "metal3", "allm2", "metal2"): "overlap",
        ("defaultsideoverlap", "allm3", "metal3", "allm2", "metal2"): "fringe_down",
        ("defaultsideoverlap", "allm2", "metal2", "allm3", "metal3"): "fringe_up",
    }
    found, section, styles, variants = {}, False, 0, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if words[0] == "variants":
            variants = set("".join(words[1:]).split(","))
            continue
        if variants is not None and not variants & {"()", "*"}:
            continue
        for key, name in wanted.items():
            if tuple(words[:len(key)]) == key and name not in found:
                try:
                    values = [float(word) for word in words[len(key):]]
                except ValueError:
                    values = []
                # an omitted sidewall offset is 0
                if name == "sidewall" and len(values) == 1:
                    values.append(0.0)
                if len(values) != (2 if name == "sidewall" else 1):
                    raise Failed(f"{path}:{number}: cannot read '{line.strip()[:60]}'")
                found[name] = values
    for key, name in wanted.items():
        if name not in found:
            raise Failed(f"{path}: the first style of the extract section has no {' '.join(key)}")
    return found


def current(root, report, name):
    """Holds the layout of the build equal to the one that the last sign-off extracted. The LEF and
    the list of placed shapes come from the same build as the layout."""
    if not report.is_file():
        raise Failed(f"{report}: no such file")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (ValueError, KeyError, TypeError):
        raise Failed(f"{report}: holds no inputs of the sign-off") from None
    if name not in inputs:
        raise Failed(f"{report}: the sign-off did not read {name}")
    if not (root / name).is_file():
        raise Failed(f"{root / name}: no such file")
    if hashlib.sha256((root / name).read_bytes()).hexdigest() != inputs[name]:
        raise Failed(f"{root / name} differs from the layout that the sign-off extracted, so the extraction is stale")


def compare(extracted, estimate, limit=LIMIT_PCT):
    """The extraction's difference in per cent of the estimate; beyond limit either way is an error."""
    error = (extracted - estimate) / estimate * 100
    if abs(error) > limit:
        raise Failed(f"the extraction gives {extracted:.3f} fF and the estimate {estimate:.3f} fF, {error:+.1f} %, "
                     f"beyond {limit:g} %")
    return error


def estimate(root, tech, cell=CELL):
    """The hand estimate of the coupling of the two facing met2 rows of cell with the longest run,
    against the extraction of the last sign-off."""
    lef, gds, listed = f"build/lef/{cell}.lef", f"build/gds/{cell}.gds", root / f"build/placed/{cell}.txt"
    found = pins(root / lef)
    runs, lowest = facing(found)
    pair = choose(runs, lowest)
    if pair is None:
        raise Failed(f"{root / lef}: no two horizontal met2 signal pins face each other")
    current(root, root / SIGNOFF / "report.json", gds)
    rules = coefficients(tech)
    side_cap, offset = rules["sidewall"]
    run = sum(length for length, _ in runs[pair]) / 1000
    gaps = {gap for _, gap in runs[pair]}
    side = sum(length / 1000 * side_cap / (gap / 1000 + offset) for length, gap in runs[pair])
    metal, cuts = placed(listed)
    rows = {name: [rect for pin, _, rect in found if pin == name] for name in pair}
    crossings, across = 0, 0.0
    for own, other in (pair, pair[::-1]):
        for track in tracks(rows[own], metal, cuts):
            for row in rows[other]:
                if not (track & row).empty:
                    crossings += 1
                    across += crossing(track, row, rules)
    total = (side + across) / 1000
    netlist = read(root / SIGNOFF / f"netlists/{cell}.spice", cell)
    extracted = netlist.coupling(*pair)
    error = compare(extracted, total)
    spacing = " and ".join(f"{gap / 1000:g}" for gap in sorted(gaps))
    plural = "" if crossings == 1 else "s"
    return (f"coupling estimate {cell} {pair[0]} to {pair[1]}: {run:g} um side by side at {spacing} um, "
            f"{side / 1000:.3f} fF, and {crossings} crossing{plural}, {across / 1000:.3f} fF, together {total:.3f} fF; "
            f"extracted {extracted:.3f} fF, {error:+.1f} %, limit {LIMIT_PCT:g} %")


def main(arguments=sys.argv[1:], environment=os.environ):
    try:
        if arguments == ["--estimate"]:
            pdk = environment.get("PDK_ROOT")
            if not pdk:
                raise Failed("PDK_ROOT is not set")
            lines = [estimate(ROOT, Path(pdk) / TECH)]
        elif arguments and not any(argument.startswith("-") for argument in arguments):
            lines = table(arguments)
        else:
            raise Failed("usage: coupling.py NETLIST ... or coupling.py --estimate")
    except Failed as problem:
        print(f"FAIL coupling: {problem}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

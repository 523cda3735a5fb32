import dataclasses
import math
import sys
from collections import Counter
from itertools import islice
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)
NWELL, TAP, NSDM, PSDM = (64, 20), (65, 44), (93, 44), (94, 20)
LICON, LI1, MCON = (66, 44), (67, 20), (67, 44)
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
DRAWING, PIN, LABEL = 20, 16, 5


class CheckError(Exception):
    pass


def fail(message):
    raise CheckError(message)


def read(path):
    """The layout and its one top cell; a missing, garbled or empty file is an error."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: holds {len(tops)} top cells, not one")
    return layout, tops[0]


@dataclasses.dataclass
class Unit:
    box: db.Box
    top: str
    bottom: str

    @property
    def centre(self):
        return self.box.center()


class Nets:
    """Connectivity of the met1 to met5 stack with the MIM top plate. A via3 over a capm joins
    the top plate to met4 and one beside it joins met3 to met4, so the two plates stay apart.
    With taps, the p+ and n-well tap rings join met1 through licon, li1 and mcon. With top_labels
    a net takes its name from the labels of the top cell only, so a shape that is named inside a
    placed cell but joins no labelled wire of the top cell has no name."""

    def __init__(self, layout, top, taps=False, top_labels=False):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        def drawn(number, datatype=DRAWING):
            return l2n.make_layer(layout.layer(number, datatype), f"l{number}_{datatype}")

        def labels(number, name):
            if not top_labels:
                return l2n.make_text_layer(layout.layer(number, LABEL), name)
            shapes = top.begin_shapes_rec(layout.layer(number, LABEL))
            shapes.max_depth = 0
            text = db.Texts(shapes)
            l2n.register(text, name)
            return text

        self.metal, self.labels = {}, {}
        for name, number in METALS.items():
            region = drawn(number) + drawn(number, PIN)
            l2n.register(region, name)
            self.metal[name] = region
            self.labels[name] = labels(number, f"{name}_label")
            l2n.connect(region)
            l2n.connect(region, self.labels[name])
        cut = {name: drawn(*spec) for name, spec in CUTS.items()}
        self.capm = drawn(*CAPM)
        over, beside = cut["via3"] & self.capm, cut["via3"] - self.capm
        l2n.register(over, "via3_over")
        l2n.register(beside, "via3_beside")
        l2n.connect(self.capm)
        for below, via, above in [("met1", cut["via1"], "met2"), ("met2", cut["via2"], "met3"), ("met4", cut["via4"], "met5")]:
            l2n.connect(self.metal[below], via)
            l2n.connect(via, self.metal[above])
        l2n.connect(self.metal["met3"], beside)
        l2n.connect(beside, self.metal["met4"])
        l2n.connect(self.capm, over)
        l2n.connect(over, self.metal["met4"])
        self.rings = {}
        if taps:
            tap = drawn(*TAP)
            self.rings = {"p+": tap & drawn(*PSDM), "n-well": tap & drawn(*NSDM) & drawn(*NWELL)}
            l2n.register(self.rings["p+"], "ptap")
            l2n.register(self.rings["n-well"], "ntap")
            stack = [drawn(*LICON), drawn(*LI1), drawn(*MCON), self.metal["met1"]]
            for region in [*self.rings.values(), *stack[:-1]]:
                l2n.connect(region)
            for ring in self.rings.values():
                l2n.connect(ring, stack[0])
            for lower, upper in zip(stack, stack[1:]):
                l2n.connect(lower, upper)
        l2n.extract_netlist()

    def name(self, region, point):
        net = self.l2n.probe_net(region, point)
        return net.name if net is not None and net.name else None


def units(path, top_labels=False):
    """Every MIM unit of the layout with the names of its top-plate and bottom-plate nets. With
    top_labels a net takes its name from the labels of the top cell only, so a plate that is named
    inside a placed cell but joins no net of the top cell has no name."""
    layout, top = read(path)
    nets = Nets(layout, top, top_labels=top_labels)
    found = []
    for polygon in nets.capm.each_merged():
        box = polygon.bbox()
        centre = box.center()
        found.append(Unit(box, nets.name(nets.capm, centre), nets.name(nets.metal["met3"], centre)))
    if not found:
        fail(f"{path}: holds no capm unit")
    return found


def axis(values):
    """Origin and pitch of one axis of a grid, None for the pitch where there is one coordinate.
    The pitch is the least step between the coordinates that hold the most units, so a unit moved
    off its column reads as off the grid, not as a finer grid full of holes."""
    count = Counter(values)
    most = max(count.values())
    lines = sorted(v for v, n in count.items() if n == most)
    if len(lines) < 2:
        lines = sorted(count)
    steps = [b - a for a, b in zip(lines, lines[1:])]
    return lines[0], (min(steps) if steps else None)


@dataclasses.dataclass
class Grid:
    units: list
    pitch_x: int
    pitch_y: int
    columns: int
    rows: int
    place: dict

    @property
    def pitch(self):
        pitches = [p for p in (self.pitch_x, self.pitch_y) if p]
        return min(pitches) if pitches else None

    def centre(self):
        xs = [u.centre.x for u in self.units]
        ys = [u.centre.y for u in self.units]
        return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2

    def on_edge(self, column, row):
        return column in (0, self.columns - 1) or row in (0, self.rows - 1)


def grid(found, path):
    """Place the units on their grid; a unit off the grid or a position with none is an error."""
    x0, pitch_x = axis(u.centre.x for u in found)
    y0, pitch_y = axis(u.centre.y for u in found)
    place = {}
    for unit in found:
        column, off_x = divmod(unit.centre.x - x0, pitch_x) if pitch_x else (0, 0)
        row, off_y = divmod(unit.centre.y - y0, pitch_y) if pitch_y else (0, 0)
        if off_x or off_y:
            fail(f"{path}: the unit at {um(unit.centre)} is off the grid of pitch {pitch_x} by {pitch_y} nm")
        place[column, row] = unit
    left, bottom = min(c for c, _ in place), min(r for _, r in place)
    place = {(c - left, r - bottom): unit for (c, r), unit in place.items()}
    columns, rows = max(c for c, _ in place) + 1, max(r for _, r in place) + 1
    # the first holes only, as a grid read at a wrong pitch may have billions
    holes = list(islice(((c, r) for r in range(rows) for c in range(columns) if (c, r) not in place), 5))
    if holes:
        where = ", ".join(f"column {c} row {r}" for c, r in holes[:4])
        fail(f"{path}: the {columns} by {rows} grid has no unit at {where}" + (" and more" if len(holes) > 4 else ""))
    return Grid(found, pitch_x, pitch_y, columns, rows, place)


def um(point):
    return f"({point.x / 1000:g}, {point.y / 1000:g})"


def main(check, paths, group=1, usage="FILE.gds ..."):
    """Run check on each group of paths; print its lines, and exit 1 on any fault or unreadable input."""
    if not paths or len(paths) % group:
        print(f"usage: {Path(sys.argv[0]).name} {usage}", file=sys.stderr)
        return 2
    failed = False
    for at in range(0, len(paths), group):
        try:
            for line in check(*paths[at:at + group]):
                print(line)
        except CheckError as error:
            print(f"FAIL {error}")
            failed = True
    return 1 if failed else 0


def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])

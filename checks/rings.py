import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from layout import CAPM, NSDM, NWELL, PSDM, TAP, Nets, fail, grid, main, read, um, units  # noqa: E402

GROUND = "vss"
HIGH = "vddh"
LOW = "vdd"
# nwell.8, between an n-well of thick-oxide devices and an n-well on another net
WELL_SPACE = 2000
DIFF, POLY, HVI = (65, 20), (66, 20), (75, 20)
PARTS = {"dummy": "dummy ring", "pring": "p+ ring", "nwell": "n-well ring", "vddwell": "n-well on vdd"}
# gaps up to twice this are located for the message only, the verdict takes the ring as drawn
SEAL = 1000


def check(path, parts):
    """The parts that the caller names for the cell, each the ring around what it guards: the dummy
    ring around the capm units, the p+ ring around the transistors and the n-well rings around the
    thick-oxide pfets. A named part whose devices are missing and devices whose part is not named
    are errors."""
    if not parts:
        fail(f"{path}: has no part list, FILE.gds:PART,... of {', '.join(PARTS)}")
    for part in parts:
        if part not in PARTS:
            fail(f"{path}: {part or 'an empty name'} is no part, not one of {', '.join(PARTS)}")
    if len(set(parts)) < len(parts):
        fail(f"{path}: names a part twice in {','.join(parts)}")
    layout, top = read(path)
    # the labels of placed cells name no net here, so a ring is on vss only where its shapes reach the cell's own vss label
    nets = Nets(layout, top, taps=True, top_labels=True)
    diff, poly = drawn(layout, top, DIFF), drawn(layout, top, POLY)
    thick = (diff & drawn(layout, top, PSDM) & drawn(layout, top, NWELL) & drawn(layout, top, HVI)) & poly
    wells = well_nets(layout, top, nets)
    low, high = split_wells(wells, thick)
    if "vddwell" in parts and "nwell" not in parts:
        floating_wells(path, wells, high)
    guarded = {"dummy": ("capm unit", drawn(layout, top, CAPM)), "pring": ("transistor", diff & poly),
               "nwell": ("thick-oxide pfet on vddh", high), "vddwell": ("thick-oxide pfet on vdd", low)}
    for part, (device, region) in guarded.items():
        if part in parts and region.is_empty():
            fail(f"{path}: the {PARTS[part]} ({part}) is missing, as the cell holds no {device}")
        if part not in parts and not region.is_empty():
            fail(f"{path}: holds a {device}, but its part list does not name the {PARTS[part]} ({part})")
    lines = []
    if "dummy" in parts:
        lines += dummy_ring(path)
    if "pring" in parts:
        lines += guard_rings(path, layout, top, nets, high)
    if "vddwell" in parts:
        lines += vdd_wells(path, wells, low)
    return lines


def well_nets(layout, top, nets):
    """Each merged n-well with the net of its n+ taps, or None where they are on no labelled net
    of the top cell or on more than one."""
    found = []
    for well in drawn(layout, top, NWELL).each_merged():
        taps = nets.rings["n-well"] & db.Region(well)
        names = {nets.name(nets.rings["n-well"], within(tap)) for tap in taps.each_merged()}
        found.append((db.Region(well), names.pop() if len(names) == 1 else None))
    return found


def split_wells(wells, thick):
    """The thick-oxide gates in n-wells tapped to vdd, and the others."""
    low = db.Region()
    for well, net in wells:
        if net == LOW:
            low += thick.inside(well)
    return low, thick - low


def floating_wells(path, wells, high):
    """In a cell held to vdd wells alone, a thick-oxide pfet whose n-well is on no labelled net of the
    top cell fails as such, not as a vddh well that the part list leaves out."""
    for well, net in wells:
        gates = high.inside(well)
        if net is None and not gates.is_empty():
            fail(f"{path}: the n-well around the thick-oxide pfet at {um(gates.bbox().center())} is on a net with "
                 f"no label, not on {LOW}")


def vdd_wells(path, wells, low):
    """Every n-well of a thick-oxide pfet on vdd keeps nwell.8's 2.0 um from every n-well on another
    net, such as the vddh wells of the switches and channels."""
    own = [well for well, net in wells if net == LOW and not low.inside(well).is_empty()]
    others = db.Region()
    for well, net in wells:
        if net != LOW:
            others += well
    for well in own:
        near = others.interacting(well.sized(WELL_SPACE - 1))
        if not near.is_empty():
            fail(f"{path}: the vdd n-well at {um(well.bbox().center())} stands nearer than {WELL_SPACE / 1000:g} um "
                 f"to an n-well on another net at {um(near.bbox().center())}")
    return [f"rings {Path(path).stem}: {len(own)} n-well{'' if len(own) == 1 else 's'} on {LOW} around "
            f"{count(low.merged(), 'thick-oxide pfet gate')}, {WELL_SPACE / 1000:g} um from every other n-well"]


def argument(text):
    """check on one argument of the command line, FILE.gds:PART,..."""
    path, colon, parts = text.rpartition(":")
    if not colon:
        return check(text, [])
    return check(path, parts.split(","))


def drawn(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def dummy_ring(path):
    """Every edge position of the capacitor grid holds a unit with both plates on the vss of the
    top cell."""
    # the labels of a placed array name its ring vss whether or not the ring joins the cell's vss (S6)
    found = grid(units(path, top_labels=True), path)
    if found.columns < 3 or found.rows < 3:
        fail(f"{path}: a {found.columns} by {found.rows} grid has no room for a ring around the array")
    ring = [unit for (c, r), unit in sorted(found.place.items()) if found.on_edge(c, r)]
    for unit in ring:
        if unit.top != GROUND or unit.bottom != GROUND:
            top, bottom = (net or "a net with no label in the top cell" for net in (unit.top, unit.bottom))
            plates = f"plates on {top} and {bottom}"
            if not unit.top and not unit.bottom:
                plates = "both plates on nets with no label in the top cell"
            fail(f"{path}: the ring unit at {um(unit.centre)} has {plates}, not on {GROUND}")
    return [f"rings {Path(path).stem}: dummy ring of {len(ring)} units on {GROUND} around {found.columns - 2} by {found.rows - 2}"]


def guard_rings(path, layout, top, nets, high):
    """Every transistor stands in a closed p+ ring on vss, and every thick-oxide pfet outside a vdd
    well also in a closed n+ ring of its own n-well on vddh. A ring is on a net when its shapes
    reach a label of that net in the top cell."""
    diff, poly, tap = (drawn(layout, top, spec) for spec in (DIFF, POLY, TAP))
    nwell, psdm, nsdm = (drawn(layout, top, spec) for spec in (NWELL, PSDM, NSDM))
    gates = (diff & poly).merged()
    devices = diff.merged().overlapping(poly)
    thick = (diff & psdm & nwell).merged().overlapping(high)
    found = {"p+": enclose(path, "p+", "transistor", tap & psdm, devices)}
    # a ring counts for the pfets of its own well only, not for a well that sits in its hole
    ntap = tap & nsdm & nwell
    found["n-well"] = []
    for well in nwell.each_merged():
        well = db.Region(well)
        found["n-well"] += enclose(path, "n-well", "thick-oxide pfet", ntap.inside(well), thick.inside(well))
    for kind, net in (("p+", GROUND), ("n-well", HIGH)):
        for ring in found[kind]:
            point = within(ring)
            name = nets.name(nets.rings[kind], point)
            if name != net:
                fail(f"{path}: the {kind} ring at {um(point)} is on {name or 'a net with no label'}, not on {net}")
    line = f"rings {Path(path).stem}: {rings(found['p+'], 'p+')} on {GROUND} around {count(gates, 'transistor')}"
    if found["n-well"]:
        line += f", {rings(found['n-well'], 'n-well')} on {HIGH} around {gates.overlapping(thick).count()}"
    return [line]


def enclose(path, kind, device, ring, devices):
    """The polygons of ring whose holes hold devices; a device in no hole is an error."""
    stray = devices.not_inside(ring.holes())
    if not stray.is_empty():
        first = min(stray.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        where = um(first.bbox().center())
        gap = opening(ring, first)
        if gap is not None:
            fail(f"{path}: the {kind} ring around the {device} at {where} is open at {um(gap)}")
        fail(f"{path}: the {device} at {where} lies in no closed {kind} ring")
    return [polygon for polygon in ring.each_merged() if db.Region(polygon).holes().overlapping(devices).count()]


def opening(ring, device):
    """The centre of a gap whose filling would close ring around device, or None."""
    closed = ring.sized(SEAL).sized(-SEAL)
    hole = closed.holes().covering(db.Region(device))
    outside = db.Region(closed.bbox().enlarged(1, 1)) - closed.hulls()
    gaps = (closed - ring).interacting(hole).interacting(outside)
    return min((gap.bbox().center() for gap in gaps.each()), key=lambda point: (point.x, point.y), default=None)


def within(polygon):
    """A point inside polygon, the centre of its first convex piece."""
    points = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def rings(found, kind):
    return f"{kind} ring" if len(found) == 1 else f"{len(found)} {kind} rings"


def count(region, noun):
    number = region.count()
    return f"{number} {noun}" + ("" if number == 1 else "s")


if __name__ == "__main__":
    sys.exit(main(argument, sys.argv[1:], usage="FILE.gds:PART,... ..."))

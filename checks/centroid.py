import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from layout import distance, fail, grid, main, um, units  # noqa: E402

GROUND = "vss"
LIMIT = 1.0


def check(path):
    """The centroid of each capacitor, by the net of its bottom plates, in unit pitches from the array
    centre. The specification allows one pitch. Where every capacitor has two or more units, the
    project holds each centroid on the centre, at 0.000 pitch as printed."""
    found = grid(units(path), path)
    unnamed = [u for u in found.units if not u.top or not u.bottom]
    if unnamed:
        fail(f"{path}: the unit at {um(unnamed[0].centre)} has a plate on a net with no name")
    if not found.pitch:
        fail(f"{path}: a single unit has no pitch")
    centre = found.centre()
    groups = defaultdict(list)
    for unit in found.units:
        if unit.bottom != GROUND:
            groups[unit.bottom].append(unit.centre)
    if not groups:
        fail(f"{path}: no unit has a bottom plate off {GROUND}")
    name = Path(path).stem
    lines, worst = [], None
    for net, points in sorted(groups.items()):
        mean = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
        pitches = distance(mean, centre) / found.pitch
        lines.append(f"centroid {name} {net}: {len(points)} units, {pitches:.3f} pitch from the centre")
        if worst is None or pitches > worst[1]:
            worst = (net, pitches)
    net, pitches = worst
    if pitches > LIMIT:
        fail(f"{path}: the centroid of {net} lies {pitches:.3f} pitches from the array centre, more than one")
    limits = f"limit {LIMIT:g} pitch (specification)"
    if all(len(points) > 1 for points in groups.values()):
        if round(pitches, 3) > 0:
            fail(f"{path}: the centroid of {net} lies {pitches:.3f} pitch from the array centre, not 0.000 as the "
                 "project holds with two or more units each")
        limits += ", 0.000 pitch with two or more units each (project)"
    return lines + [f"centroid {name}: worst {net} at {pitches:.3f} pitch of {found.pitch / 1000:g} um; {limits}"]


if __name__ == "__main__":
    sys.exit(main(check, sys.argv[1:]))

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from layout import distance, fail, grid, main, um, units  # noqa: E402

GROUND = "vss"


def check(path):
    """The centroid of each capacitor, by the net of its bottom plates, in unit pitches from the array centre."""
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
    lines, worst = [], None
    for net, points in sorted(groups.items()):
        mean = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
        pitches = distance(mean, centre) / found.pitch
        lines.append(f"centroid {Path(path).stem} {net}: {len(points)} units, {pitches:.3f} pitch from the centre")
        if worst is None or pitches > worst[1]:
            worst = (net, pitches)
    if worst[1] > 1.0:
        fail(f"{path}: the centroid of {worst[0]} lies {worst[1]:.3f} pitches from the array centre, more than one")
    return lines + [f"centroid {Path(path).stem}: worst {worst[0]} at {worst[1]:.3f} of one pitch ({found.pitch / 1000:g} um)"]


if __name__ == "__main__":
    sys.exit(main(check, sys.argv[1:]))

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from layout import fail, grid, main, um, units  # noqa: E402

GROUND = "vss"


def check(path):
    """Every edge position of the capacitor grid holds a unit with both plates on vss."""
    found = grid(units(path), path)
    if found.columns < 3 or found.rows < 3:
        fail(f"{path}: a {found.columns} by {found.rows} grid has no room for a ring around the array")
    ring = [unit for (c, r), unit in sorted(found.place.items()) if found.on_edge(c, r)]
    for unit in ring:
        if unit.top != GROUND or unit.bottom != GROUND:
            fail(f"{path}: the ring unit at {um(unit.centre)} has plates on {unit.top} and {unit.bottom}, not on {GROUND}")
    return [f"rings {Path(path).stem}: dummy ring of {len(ring)} units on {GROUND} around {found.columns - 2} by {found.rows - 2}"]


if __name__ == "__main__":
    sys.exit(main(check, sys.argv[1:]))

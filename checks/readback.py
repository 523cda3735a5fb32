import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from layout import LABEL, METALS, PIN, fail, main, read  # noqa: E402


def drawn(path):
    """Shapes and labels of the GDS as the klayout module reads it back, flattened, in nm."""
    layout, top = read(path)
    shapes, labels = Counter(), Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for item in top.begin_shapes_rec(index).each():
            shape = item.shape()
            t = item.trans()
            if shape.is_text():
                text = shape.text.transformed(t)
                labels[(info.layer, info.datatype, text.x, text.y, text.string)] += 1
            elif shape.is_box() or shape.is_polygon() and shape.polygon.is_box():
                b = shape.bbox().transformed(t)
                shapes[(info.layer, info.datatype, b.left, b.bottom, b.right, b.top)] += 1
            else:
                fail(f"{path}: a shape on {info.layer}/{info.datatype} at {shape.bbox()} is no rectangle")
    return top.name, shapes, labels


def placed(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such file")
    shapes, labels = Counter(), Counter()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "shape" and len(words) == 7:
                shapes[tuple(int(w) for w in words[1:])] += 1
            elif words[0] == "label" and len(words) == 6:
                labels[(*(int(w) for w in words[1:5]), words[5])] += 1
            else:
                raise ValueError
        except (ValueError, IndexError):
            fail(f"{path}:{number}: cannot read '{line[:60]}'")
    if not shapes:
        fail(f"{path}: lists no shape")
    return shapes, labels


def pins(path):
    """The one MACRO of a LEF file, {pin name: [(metal layer number, box in nm)]} and {pin name: use},
    with LEF's default use of signal."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such file")
    text = re.sub(r"#.*", "", path.read_text())
    macros = re.findall(r"^\s*MACRO\s+(\S+)", text, re.M)
    if len(macros) != 1:
        fail(f"{path}: holds {len(macros)} MACROs, not one")
    found, uses, pin, layer = {}, {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            pin, layer = words[1], None
            found[pin], uses[pin] = [], "signal"
        elif words[0] == "END" and pin and words[1:] == [pin]:
            pin = None
        elif words[0] == "USE" and pin and len(words) == 2:
            uses[pin] = words[1].lower()
        elif words[0] == "LAYER" and pin:
            if len(words) != 2 or words[1] not in METALS:
                fail(f"{path}:{number}: PIN {pin} is on '{' '.join(words[1:])}', which is no metal")
            layer = words[1]
        elif words[0] == "RECT" and pin:
            try:
                x0, y0, x1, y1 = (round(float(w) * 1000) for w in words[1:])
            except ValueError:
                fail(f"{path}:{number}: cannot read '{line.strip()[:60]}'")
            if layer is None:
                fail(f"{path}:{number}: a RECT of PIN {pin} has no LAYER")
            found[pin].append((METALS[layer], db.Box(x0, y0, x1, y1)))
    if not found:
        fail(f"{path}: holds no PIN")
    for pin, shapes in found.items():
        if not shapes:
            fail(f"{path}: PIN {pin} has no RECT")
    return macros[0], found, uses


def show(entries):
    entries = list(entries)
    return "; ".join(" ".join(map(str, entry)) for entry in entries[:4]) + (" and more" if len(entries) > 4 else "")


def check(gds, placement, lef):
    name, shapes, labels = drawn(gds)
    wanted_shapes, wanted_labels = placed(placement)
    lines = []
    for what, got, wanted in (("shapes", shapes, wanted_shapes), ("labels", labels, wanted_labels)):
        missing, extra = wanted - got, got - wanted
        if missing:
            fail(f"{gds}: {sum(missing.values())} placed {what} are not in the GDS: {show(missing.elements())}")
        if extra:
            fail(f"{gds}: {sum(extra.values())} {what} of the GDS were not placed: {show(extra.elements())}")
        lines.append(f"readback {name}: {sum(got.values())} {what} as placed")
    macro, found, _ = pins(lef)
    if macro != name:
        fail(f"{lef}: MACRO {macro} is not the GDS cell {name}")
    for pin, boxes in sorted(found.items()):
        near = [(layer, x, y) for (layer, datatype, x, y, text) in labels.elements() if text == pin and datatype in (LABEL, PIN)]
        if not any(layer == number and box.contains(db.Point(x, y)) for layer, x, y in near for number, box in boxes):
            fail(f"{lef}: PIN {pin} has no label of its name on its layer inside its shape in the GDS")
    return lines + [f"readback {name}: {len(found)} LEF pins, each labelled in the GDS"]


if __name__ == "__main__":
    sys.exit(main(check, sys.argv[1:], 3, "CELL.gds CELL.txt CELL.lef ..."))

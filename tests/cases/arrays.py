import klayout.db as db

SIDE = 1000
PLATE = 140


def unit(cell, layout, x, y, top, bottom):
    """A MIM unit centred on x, y: top plate to a labelled met4 patch, bottom plate labelled on met3."""
    capm = db.Box(x - SIDE // 2, y - SIDE // 2, x + SIDE // 2, y + SIDE // 2)
    cell.shapes(layout.layer(89, 44)).insert(capm)
    plate = capm.enlarged(PLATE, PLATE)
    cell.shapes(layout.layer(70, 20)).insert(plate)
    cell.shapes(layout.layer(70, 44)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    cell.shapes(layout.layer(71, 20)).insert(db.Box(x - 300, y - 300, x + 300, y + 300))
    if top:
        cell.shapes(layout.layer(71, 5)).insert(db.Text(top, db.Trans(x, y)))
    if bottom:
        cell.shapes(layout.layer(70, 5)).insert(db.Text(bottom, db.Trans(plate.left + 50, plate.bottom + 50)))


def array(path, rows, pitch_x=3000, pitch_y=3000, skip=(), moved=None, name="case"):
    """rows from the bottom, each a list of (top, bottom) or a bottom name whose top is sum.
    A name of vss ties both plates to vss. Positions in skip hold no unit, and moved maps a
    position to its shift in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for r, row in enumerate(rows):
        for c, entry in enumerate(row):
            if (c, r) in skip:
                continue
            top, bottom = entry if isinstance(entry, tuple) else (("vss" if entry == "vss" else "sum"), entry)
            dx, dy = (moved or {}).get((c, r), (0, 0))
            unit(cell, layout, c * pitch_x + dx, r * pitch_y + dy, top, bottom)
    layout.write(str(path))
    return path


def ringed(inner, columns, rows):
    """A grid of columns by rows with vss on its edge and inner(column, row) inside."""
    return [["vss" if c in (0, columns - 1) or r in (0, rows - 1) else inner(c, r) for c in range(columns)] for r in range(rows)]


def stage(columns, starts=("csp", "cfn", "csn", "cfp")):
    """The pattern of the compiled arrays, 4 rows of columns inside the ring: from the bottom Csp/Cfp,
    Csn/Cfn, Csn/Cfn and Csp/Cfp, alternating along each row from the start given for it."""
    other = {"csp": "cfp", "cfp": "csp", "csn": "cfn", "cfn": "csn"}
    return ringed(lambda c, r: (starts[r - 1], other[starts[r - 1]])[(c - 1) % 2], columns + 2, 6)


def core(path, rows, tie=("met3", "met4"), pitch=3000):
    """The array of rows, a pitch apart, placed in a top cell named core, whose own vss label
    names what tie joins. A met3 band through the centres of the edge units joins their bottom
    plates and a met4 band their top plates. Without a tie, the core's vss is a met1 pad apart from
    the array, while the array still labels its ring vss."""
    array(path, rows, pitch, pitch, name="array")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.create_cell("core")
    cell.insert(db.CellInstArray(layout.cell("array").cell_index(), db.Trans()))
    right, top = (len(rows[0]) - 1) * pitch, (len(rows) - 1) * pitch
    band = db.Region(db.Box(-100, -100, right + 100, top + 100)) - db.Region(db.Box(100, 100, right - 100, top - 100))
    for name, number in (("met3", 70), ("met4", 71)):
        if name in tie:
            cell.shapes(layout.layer(number, 20)).insert(band)
            cell.shapes(layout.layer(number, 5)).insert(db.Text("vss", db.Trans(0, top // 2)))
    if not tie:
        cell.shapes(layout.layer(68, 20)).insert(db.Box(-5000, -5000, -4000, -4000))
        cell.shapes(layout.layer(68, 5)).insert(db.Text("vss", db.Trans(-4500, -4500)))
    layout.write(str(path))
    return path

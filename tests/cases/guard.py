import klayout.db as db

NWELL, DIFF, TAP, POLY, HVI = (64, 20), (65, 20), (65, 44), (66, 20), (75, 20)
NSDM, PSDM = (93, 44), (94, 20)
LICON, LI1, MCON = (66, 44), (67, 20), (67, 44)
MET1, LABEL = (68, 20), (68, 5)
VIA1, MET2, MET2_LABEL = (68, 44), (69, 20), (69, 5)

GRID = 5
WIDTH = 400
IMPLANT = 125
CUT = 170
OUTER = db.Box(0, 0, 20000, 12000)
WELL_RING = db.Box(9500, 2000, 18000, 10000)
WELL = WELL_RING.enlarged(500, 500)
NFETS = [db.Box(2000, 2000, 5000, 4000), db.Box(2000, 7000, 5000, 9000)]
PFET = db.Box(12000, 4500, 15000, 7000)
STRAY = db.Box(22000, 2000, 25000, 4000)


def put(cell, layout, spec, shape):
    cell.shapes(layout.layer(*spec)).insert(shape)


def band(outer, width):
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


def gap(outer):
    """The one-grid slot cut across the top of a ring, left of its centre."""
    x = outer.center().x - 1000
    return db.Box(x, outer.top - WIDTH, x + GRID, outer.top)


def ring(cell, layout, outer, implant, net, opened=False, contacts=True):
    """A tap ring under its implant with li1 and met1 rings over it, contacted at the middle of
    the left, right and bottom sides, and net labelled on the met1 of the left side."""
    tap = band(outer, WIDTH)
    if opened:
        tap -= db.Region(gap(outer))
    put(cell, layout, TAP, tap)
    put(cell, layout, implant, band(outer.enlarged(IMPLANT, IMPLANT), WIDTH + 2 * IMPLANT))
    put(cell, layout, LI1, band(outer, WIDTH))
    put(cell, layout, MET1, band(outer, WIDTH))
    middle = outer.center()
    sites = [(outer.left + WIDTH // 2, middle.y), (outer.right - WIDTH // 2, middle.y), (middle.x, outer.bottom + WIDTH // 2)]
    for x, y in sites if contacts else []:
        for spec in (LICON, MCON):
            put(cell, layout, spec, db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))
    if net:
        put(cell, layout, LABEL, db.Text(net, db.Trans(outer.left + WIDTH // 2, middle.y + 1000)))


def transistor(cell, layout, box, implant, fingers=1, length=150):
    """A diffusion under its implant crossed by fingers poly gates spread evenly along it."""
    put(cell, layout, DIFF, box)
    put(cell, layout, implant, box.enlarged(IMPLANT, IMPLANT))
    for finger in range(fingers):
        x = box.left + box.width() * (finger + 1) // (fingers + 1)
        put(cell, layout, POLY, db.Box(x - length // 2, box.bottom - 200, x + length // 2, box.top + 200))


def cell(path, p_net="vss", n_net="vddh", drawn=("p+", "n-well"), opened=None, contacts=True, well=True, stray=False,
         placed=False, name="guard", met2=None, transistors=True, neighbour=None):
    """Two nfets in a p+ ring and a two-finger thick-oxide pfet in an n-well with an n+ ring.
    drawn names the rings present, opened the one cut by a one-grid slot, and a net of None
    leaves that ring unlabelled. Without well there is no pfet, and stray adds an nfet right
    of the p+ ring. Without transistors the rings and the well stand empty. Placed, all is drawn
    in a child cell that the top cell holds turned by 90 degrees. With met2 the p+ ring's label
    moves to a met2 pad of the top cell over its left side, reached through a via1 where met2 is
    "via1" and left unjoined where it is "apart". A neighbour is the gap in nm to a second n-well
    right of the first, tapped by a ring on vddh."""
    layout = db.Layout()
    layout.dbu = 0.001
    body = top = layout.create_cell(name)
    trans = db.Trans(db.Trans.R90, 30000, 0) if placed else db.Trans()
    if placed:
        body = layout.create_cell(f"{name}_body")
        top.insert(db.CellInstArray(body.cell_index(), trans))
    for box in (NFETS + ([STRAY] if stray else [])) if transistors else []:
        transistor(body, layout, box, NSDM)
    if "p+" in drawn:
        ring(body, layout, OUTER, PSDM, None if met2 else p_net, opened == "p+", contacts)
    if met2:
        site = trans * db.Point(OUTER.left + WIDTH // 2, OUTER.center().y + 2000)
        put(top, layout, MET2, db.Box(site, site).enlarged(200, 200))
        if met2 == "via1":
            put(top, layout, VIA1, db.Box(site, site).enlarged(75, 75))
        put(top, layout, MET2_LABEL, db.Text(p_net, db.Trans(site.x, site.y)))
    if well:
        put(body, layout, NWELL, WELL)
        put(body, layout, HVI, WELL.enlarged(600, 600))
        if transistors:
            transistor(body, layout, PFET, PSDM, fingers=2, length=500)
        if "n-well" in drawn:
            ring(body, layout, WELL_RING, NSDM, n_net, opened == "n-well", contacts)
    if neighbour is not None:
        other = db.Box(WELL.right + neighbour, WELL.bottom, WELL.right + neighbour + 3000, WELL.top)
        put(body, layout, NWELL, other)
        ring(body, layout, other.enlarged(-500, -500), NSDM, "vddh")
    layout.write(str(path))
    return path

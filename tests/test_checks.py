import contextlib
import difflib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE.parent / "checks"), str(HERE / "cases")]

import arrays  # noqa: E402
import centroid  # noqa: E402
import guard  # noqa: E402
import readback  # noqa: E402
import rings  # noqa: E402
from layout import CUTS, CheckError  # noqa: E402

import klayout.db as db  # noqa: E402


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return self.dir / name

    def garbled(self):
        path = self.path("garbled.gds")
        path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is no stream")
        return path


def offset_case(worst, other, long, transposed=False):
    """4 by 3 units at long by 3000 nm: worst on one unit half a column off the centre, other on
    the centre. Transposed, 3 by 4 units at 3000 by long nm with worst half a row off."""
    rows = [["vss", other, other, "vss"], ["vss", worst, "vss", "vss"], ["vss", other, other, "vss"]]
    if transposed:
        return [list(row) for row in zip(*rows)], {"pitch_x": 3000, "pitch_y": long}
    return rows, {"pitch_x": long, "pitch_y": 3000}


REAL = {"pitch_x": 6920, "pitch_y": 7190}
PROJECT = "limit 1 pitch (specification), 0.000 pitch with two or more units each (project)"


class Centroid(Case):
    def lines(self, rows, **kw):
        return centroid.check(arrays.array(self.path("a.gds"), rows, **kw))

    def test_common_centroid_passes_at_zero(self):
        rows = arrays.ringed(lambda c, r: ["csp", "cfp"][(c + r) % 2], 6, 4)
        self.assertEqual(self.lines(rows)[-1], f"centroid a: worst cfp at 0.000 pitch of 3 um; {PROJECT}")
        self.assertEqual(self.lines(arrays.stage(8), **REAL)[-1], f"centroid a: worst cfn at 0.000 pitch of 6.92 um; {PROJECT}")

    def test_p_rows_both_from_csp_fail_the_project_figure(self):
        with self.assertRaisesRegex(CheckError, "centroid of cfp lies 0.500 pitch .* not 0.000 as the project holds"):
            self.lines(arrays.stage(8, ("csp", "cfn", "csn", "csp")), **REAL)

    def test_least_offset_fails_the_project_figure(self):
        # one Csn/Cfn pair swapped moves each by one column in eight, the least the grid allows
        rows = arrays.stage(8)
        rows[2][1], rows[2][2] = rows[2][2], rows[2][1]
        with self.assertRaisesRegex(CheckError, "centroid of cfn lies 0.125 pitch .* not 0.000"):
            self.lines(rows, **REAL)

    def test_one_unit_each_is_held_to_one_pitch_only(self):
        rows = arrays.ringed(lambda c, r: [["csp", "cfp"], ["cfn", "csn"]][r - 1][c - 1], 4, 4)
        self.assertEqual(self.lines(rows, **REAL)[-1],
                         "centroid a: worst cfn at 0.721 pitch of 6.92 um; limit 1 pitch (specification)")

    def test_smaller_pitch_is_used_in_either_order(self):
        rows = arrays.ringed(lambda c, r: [["csp", "cfp"], ["cfn", "csn"]][r - 1][c - 1], 4, 4)
        for pitches in (REAL, {"pitch_x": 7190, "pitch_y": 6920}):
            self.assertIn("worst cfn at 0.721 pitch of 6.92 um", self.lines(rows, **pitches)[-1])

    def test_just_inside_one_pitch_passes(self):
        for transposed in (False, True):
            rows, pitches = offset_case("csp", "cfp", 5940, transposed)
            self.assertIn("worst csp at 0.990 pitch of 3 um", self.lines(rows, **pitches)[-1])

    def test_just_past_one_pitch_fails_whichever_comes_first(self):
        for worst, other in (("aaa", "zzz"), ("zzz", "aaa")):
            for transposed in (False, True):
                rows, pitches = offset_case(worst, other, 6060, transposed)
                with self.assertRaisesRegex(CheckError, f"centroid of {worst} lies 1.010 pitches"):
                    self.lines(rows, **pitches)

    def test_three_units_just_inside_one_pitch_fail_the_project_figure(self):
        rows, pitches = offset_case("csp", "cfp", 5940)
        rows[1][2] = rows[1][0] = "csp"
        with self.assertRaisesRegex(CheckError, "centroid of csp lies 0.990 pitch .* not 0.000"):
            self.lines(rows, **pitches)

    def test_missing_unit_fails(self):
        rows = arrays.ringed(lambda c, r: "csp", 4, 4)
        with self.assertRaisesRegex(CheckError, "has no unit at column 1 row 2"):
            self.lines(rows, skip={(1, 2)})

    def test_missing_column_fails_on_either_side(self):
        for gone in (1, 3):
            rows = arrays.ringed(lambda c, r: "csp", 5, 4)
            with self.assertRaisesRegex(CheckError, f"5 by 4 grid has no unit at column {gone} row 0"):
                self.lines(rows, skip={(gone, r) for r in range(4)})

    def test_unit_off_the_grid_fails(self):
        rows = arrays.ringed(lambda c, r: "csp", 4, 4)
        for position, shift, where in (((1, 1), (1500, 0), r"\(4.5, 3\)"), ((2, 1), (0, 1000), r"\(6, 4\)"),
                                       ((0, 0), (-1, -1), r"\(-0.001, -0.001\)")):
            with self.assertRaisesRegex(CheckError, f"the unit at {where} is off the grid of pitch 3000 by 3000 nm"):
                self.lines(rows, moved={position: shift})

    def test_unknown_net_fails_on_either_plate(self):
        for entry in (("sum", None), (None, "csp")):
            rows = arrays.ringed(lambda c, r: entry if (c, r) == (1, 1) else "csp", 4, 4)
            with self.assertRaisesRegex(CheckError, r"unit at \(3, 3\) has a plate on a net with no name"):
                self.lines(rows)

    def test_single_unit_fails(self):
        with self.assertRaisesRegex(CheckError, "a single unit has no pitch"):
            self.lines([["csp"]])

    def test_array_of_dummies_fails(self):
        with self.assertRaisesRegex(CheckError, "no unit has a bottom plate off vss"):
            self.lines(arrays.ringed(lambda c, r: "vss", 4, 4))

    def test_other_than_one_top_cell_fails(self):
        arrays.array(self.path("a.gds"), arrays.ringed(lambda c, r: "csp", 4, 4))
        layout = db.Layout()
        layout.read(str(self.path("a.gds")))
        layout.create_cell("other").shapes(layout.layer(89, 44)).insert(db.Box(0, 0, 1000, 1000))
        layout.write(str(self.path("a.gds")))
        db.Layout().write(str(self.path("e.gds")))
        for check in (centroid.check, lambda path: rings.check(path, ["dummy"]), lambda path: readback.check(path, path, path)):
            for name, count in (("a.gds", 2), ("e.gds", 0)):
                with self.assertRaisesRegex(CheckError, f"holds {count} top cells, not one"):
                    check(self.path(name))

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaisesRegex(CheckError, "no such file"):
            centroid.check(self.path("none.gds"))
        with self.assertRaisesRegex(CheckError, "cannot be read"):
            centroid.check(self.garbled())

    def test_layout_without_units_fails(self):
        layout = db.Layout()
        layout.create_cell("empty").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
        layout.write(str(self.path("e.gds")))
        with self.assertRaisesRegex(CheckError, "no capm unit"):
            centroid.check(self.path("e.gds"))

    def test_main_exits_one_on_a_fault(self):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(centroid.main(centroid.check, [str(self.path("none.gds"))]), 1)
        self.assertIn("FAIL", printed.getvalue())


class Rings(Case):
    def check(self, rows, **kw):
        return rings.check(arrays.array(self.path("r.gds"), rows, **kw), ["dummy"])

    def test_full_ring_passes(self):
        self.assertIn("dummy ring of 16 units", self.check(arrays.ringed(lambda c, r: "csp", 6, 4))[0])

    def test_missing_ring_unit_fails(self):
        with self.assertRaisesRegex(CheckError, "no unit at column 5 row 1"):
            self.check(arrays.ringed(lambda c, r: "csp", 6, 4), skip={(5, 1)})

    def test_ring_unit_off_vss_fails_on_either_plate(self):
        for entry in (("vss", "csp"), ("sump", "vss")):
            rows = arrays.ringed(lambda c, r: "csp", 5, 4)
            rows[0][2] = entry
            with self.assertRaisesRegex(CheckError, "not on vss"):
                self.check(rows)

    def test_three_by_three_passes(self):
        self.assertEqual(self.check(arrays.ringed(lambda c, r: "csp", 3, 3)),
                         ["rings r: dummy ring of 8 units on vss around 1 by 1"])

    def test_two_by_three_and_three_by_two_fail(self):
        for columns, rows in ((2, 3), (3, 2)):
            with self.assertRaisesRegex(CheckError, f"a {columns} by {rows} grid has no room"):
                self.check(arrays.ringed(lambda c, r: "csp", columns, rows))

    def test_array_without_ring_fails(self):
        rows = [["csp", "cfp", "csp"], ["cfp", "csp", "cfp"], ["csp", "cfp", "csp"]]
        with self.assertRaisesRegex(CheckError, "not on vss"):
            self.check(rows)
        with self.assertRaisesRegex(CheckError, "no room"):
            self.check([["csp", "cfp"], ["cfp", "csp"]])

    def test_missing_and_garbled_files_fail(self):
        for parts in (["dummy"], ["pring", "nwell"], ["dummy", "pring", "nwell"]):
            with self.assertRaisesRegex(CheckError, "no such file"):
                rings.check(self.path("none.gds"), parts)
            with self.assertRaisesRegex(CheckError, "cannot be read"):
                rings.check(self.garbled(), parts)

    def core(self, tie):
        path = arrays.core(self.path("core.gds"), arrays.ringed(lambda c, r: "csp", 5, 4), tie)
        return rings.check(path, ["dummy"])

    def test_ring_tied_to_the_cells_vss_passes(self):
        self.assertEqual(self.core(("met3", "met4")), ["rings core: dummy ring of 14 units on vss around 3 by 2"])

    def test_ring_apart_from_the_cells_vss_fails(self):
        """A core whose array labels its dummy ring vss while the ring joins no vss of the core, as
        stage2_core to stage4_core stood before the vss tie reached the ring (fourth review, S6)."""
        message = r"core.gds: the ring unit at \(0, 0\) has both plates on nets with no label in the top cell, not on vss"
        with self.assertRaisesRegex(CheckError, message):
            self.core(())

    def test_ring_tied_on_one_plate_fails_on_either(self):
        apart = "a net with no label in the top cell"
        for tie, plates in ((("met4",), f"vss and {apart}"), (("met3",), f"{apart} and vss")):
            with self.assertRaisesRegex(CheckError, f"has plates on {plates}, not on vss"):
                self.core(tie)


GUARDED = "rings g: p+ ring on vss around 4 transistors, n-well ring on vddh around 2"
# the middle of the left side of each ring of guard.cell, in the coordinates of the cell that draws it
SIDES = {"p+": db.Point(guard.OUTER.left + guard.WIDTH // 2, guard.OUTER.center().y),
         "n-well": db.Point(guard.WELL_RING.left + guard.WIDTH // 2, guard.WELL_RING.center().y)}
# each wire leaves its ring away from the other ring
ROUTES = {"p+": db.Vector(-4000, 0), "n-well": db.Vector(0, 8000)}
WIRE = 300


def wire(cell, layout, start, end, net=None, joined=True, past=0):
    """A met2 wire from start to end, joined by a via1 to the met1 under start where joined and
    labelled net on its end edge, or past nm beyond that edge."""
    cell.shapes(layout.layer(*guard.MET2)).insert(db.Box(start, end).enlarged(WIRE // 2, WIRE // 2))
    if joined:
        cell.shapes(layout.layer(*guard.VIA1)).insert(db.Box(start, start).enlarged(75, 75))
    if net:
        step = end - start
        reach = WIRE // 2 + past
        edge = end + db.Vector((step.x > 0) - (step.x < 0), (step.y > 0) - (step.y < 0)) * reach
        cell.shapes(layout.layer(*guard.MET2_LABEL)).insert(db.Text(net, db.Trans(edge.x, edge.y)))


def tie(path, body, ties, past=0):
    """Ties the rings of body, a guard cell that the top cell of path places, each by a met2 wire of
    the top cell to a label of its net. ties maps p+ or n-well to the net and to whether a via1 joins
    the wire to the ring."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    trans = next(inst.trans for inst in top.each_inst() if inst.cell.name == body)
    for ring, (net, joined) in ties.items():
        start = trans * SIDES[ring]
        wire(top, layout, start, start + trans * ROUTES[ring], net, joined, past)
    layout.write(str(path))
    return path


TIED = {"p+": ("vss", True), "n-well": ("vddh", True)}
UNLABELLED = r"the {} ring at \(.*\) is on a net with no label, not on {}"


class Guard(Case):
    def check(self, **kw):
        parts = ["pring", "nwell"] if kw.get("well", True) else ["pring"]
        return rings.check(guard.cell(self.path("g.gds"), **kw), parts)

    def vdd_well(self, parts, **kw):
        return rings.check(guard.cell(self.path("g.gds"), n_net="vdd", **kw), parts)

    def placed(self, ties, parts=("pring", "nwell"), past=0, **kw):
        """The guard cell placed and turned, with ties drawn in the top cell."""
        path = tie(guard.cell(self.path("g.gds"), placed=True, **kw), "guard_body", ties, past)
        return rings.check(path, list(parts))

    def test_sense_pfet_in_a_vdd_well_passes(self):
        self.assertEqual(self.vdd_well(["pring", "vddwell"]),
                         ["rings g: p+ ring on vss around 4 transistors",
                          "rings g: 1 n-well on vdd around 2 thick-oxide pfet gates, 2 um from every other n-well"])

    def test_vdd_well_named_as_a_vddh_ring_fails_and_the_reverse(self):
        with self.assertRaisesRegex(CheckError, "holds no thick-oxide pfet on vddh"):
            self.vdd_well(["pring", "nwell"])
        with self.assertRaisesRegex(CheckError, r"does not name the n-well ring \(nwell\)"):
            rings.check(guard.cell(self.path("g.gds")), ["pring", "vddwell"])

    def test_vdd_well_tied_by_a_wire_passes_and_named_only_inside_fails(self):
        vdd = {"p+": TIED["p+"], "n-well": ("vdd", True)}
        self.assertEqual(self.placed(vdd, ["pring", "vddwell"], n_net="vdd"),
                         ["rings g: p+ ring on vss around 4 transistors",
                          "rings g: 1 n-well on vdd around 2 thick-oxide pfet gates, 2 um from every other n-well"])
        floating = r"the n-well around the thick-oxide pfet at \(.*\) is on a net with no label, not on vdd"
        with self.assertRaisesRegex(CheckError, floating):
            self.placed({"p+": TIED["p+"]}, ["pring", "vddwell"], n_net="vdd")

    def test_vdd_well_keeps_two_micrometres_from_a_vddh_well(self):
        self.assertIn("2 um from every other n-well", self.vdd_well(["pring", "vddwell"], neighbour=2000)[1])
        with self.assertRaisesRegex(CheckError, "nearer than 2 um to an n-well on another net"):
            self.vdd_well(["pring", "vddwell"], neighbour=1990)

    def test_guarded_cell_passes(self):
        self.assertEqual(self.check(), [GUARDED])
        self.assertEqual(self.check(well=False), ["rings g: p+ ring on vss around 2 transistors"])

    def test_placed_and_turned_cell_tied_by_wires_passes(self):
        self.assertEqual(self.placed(TIED), [GUARDED])

    def test_rings_named_only_inside_the_placed_cell_fail(self):
        """Each ring is labelled with its net inside the placed cell, which names no net of the top
        cell."""
        with self.assertRaisesRegex(CheckError, UNLABELLED.format(r"p\+", "vss")):
            self.placed({})
        with self.assertRaisesRegex(CheckError, UNLABELLED.format("n-well", "vddh")):
            self.placed({"p+": TIED["p+"]})

    def test_wire_without_its_via_fails_for_either_ring(self):
        with self.assertRaisesRegex(CheckError, UNLABELLED.format(r"p\+", "vss")):
            self.placed({"p+": ("vss", False), "n-well": TIED["n-well"]})
        with self.assertRaisesRegex(CheckError, UNLABELLED.format("n-well", "vddh")):
            self.placed({"p+": TIED["p+"], "n-well": ("vddh", False)})

    def test_label_one_grid_past_its_wire_fails(self):
        self.assertEqual(self.placed(TIED, past=0), [GUARDED])
        with self.assertRaisesRegex(CheckError, UNLABELLED.format(r"p\+", "vss")):
            self.placed(TIED, past=guard.GRID)

    def test_wires_of_the_other_net_fail_whatever_the_placed_cell_says(self):
        with self.assertRaisesRegex(CheckError, r"the p\+ ring at \(.*\) is on vddh, not on vss"):
            self.placed({"p+": ("vddh", True), "n-well": ("vss", True)})
        with self.assertRaisesRegex(CheckError, r"the n-well ring at \(.*\) is on vss, not on vddh"):
            self.placed({"p+": ("vss", True), "n-well": ("vss", True)})

    def test_ring_tied_to_vss_and_to_another_net_fails(self):
        path = tie(guard.cell(self.path("g.gds"), placed=True), "guard_body", TIED)
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        trans = next(top.each_inst()).trans
        bottom = trans * db.Point(guard.OUTER.center().x, guard.OUTER.bottom + guard.WIDTH // 2)
        wire(top, layout, bottom, bottom + trans * db.Vector(0, -4000), "vddh")
        layout.write(str(path))
        with self.assertRaisesRegex(CheckError, r"the p\+ ring at \(.*\) is on vddh,vss, not on vss"):
            rings.check(path, ["pring", "nwell"])

    def test_ring_open_by_one_grid_fails(self):
        # the slot is 5 nm wide, so its centre falls on 2 nm past its left edge
        with self.assertRaisesRegex(CheckError, r"g.gds: the p\+ ring around the transistor at \(3.5, 3\) is open at \(9.002, 11.8\)"):
            self.check(opened="p+")
        with self.assertRaisesRegex(CheckError,
                                    r"the n-well ring around the thick-oxide pfet at \(13.5, 5.75\) is open at \(12.752, 9.8\)"):
            self.check(opened="n-well")

    def test_missing_ring_fails(self):
        with self.assertRaisesRegex(CheckError, r"the transistor at \(3.5, 3\) lies in no closed p\+ ring"):
            self.check(drawn=("n-well",))
        with self.assertRaisesRegex(CheckError, r"the thick-oxide pfet at \(13.5, 5.75\) lies in no closed n-well ring"):
            self.check(drawn=("p+",))

    def test_transistor_outside_the_ring_fails(self):
        with self.assertRaisesRegex(CheckError, r"the transistor at \(23.5, 3\) lies in no closed p\+ ring"):
            self.check(stray=True)

    def test_ring_on_a_wrong_net_fails(self):
        p_ring = r"the p\+ ring at \(0.2, 6\) is on {}, not on vss"
        n_ring = r"the n-well ring at \(9.7, 6\) is on {}, not on vddh"
        unlabelled = "a net with no label"
        for p_net, n_net, message in (("vddh", "vss", p_ring.format("vddh")), ("vddh", "vddh", p_ring.format("vddh")),
                                      ("vss", "vss", n_ring.format("vss")), (None, "vddh", p_ring.format(unlabelled)),
                                      ("vss", None, n_ring.format(unlabelled))):
            with self.assertRaisesRegex(CheckError, message):
                self.check(p_net=p_net, n_net=n_net)

    def test_ring_named_on_met2_of_the_placing_cell_passes(self):
        self.assertEqual(self.placed({"n-well": TIED["n-well"]}, met2="via1"), [GUARDED])

    def test_ring_beside_an_unjoined_met2_label_fails(self):
        with self.assertRaisesRegex(CheckError, r"p\+ ring at \(.*\) is on a net with no label, not on vss"):
            self.check(placed=True, met2="apart")

    def test_ring_without_contacts_fails(self):
        with self.assertRaisesRegex(CheckError, r"p\+ ring at \(0.2, 6\) is on a net with no label"):
            self.check(contacts=False)

    def test_main_prints_one_line_per_file_and_exits_one_on_a_fault(self):
        good, none = guard.cell(self.path("g.gds")), self.path("none.gds")
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(rings.main(rings.argument, [f"{good}:pring,nwell", f"{none}:pring,nwell"]), 1)
        self.assertEqual(printed.getvalue().splitlines(), [GUARDED, f"FAIL {none}: no such file"])


ALL = ["dummy", "pring", "nwell"]
CORE = ["rings core: dummy ring of 8 units on vss around 1 by 1", GUARDED.replace("rings g", "rings core")]


class Parts(Case):
    def core(self, tied=True, **kw):
        """An array with its ring tied to the core's vss and a switch right of it. Tied, a met2 wire
        of the core joins the switch's p+ ring through a via2 to the met3 vss band of the array's
        ring, and another labels its n-well ring vddh."""
        path = arrays.core(self.path("core.gds"), arrays.ringed(lambda c, r: "csp", 3, 3))
        layout = db.Layout()
        layout.read(str(path))
        layout.read(str(guard.cell(self.path("g.gds"), name="switch", **kw)))
        core, trans = layout.cell("core"), db.Trans(20000, 0)
        core.insert(db.CellInstArray(layout.cell("switch").cell_index(), trans))
        if tied:
            start, band = trans * SIDES["p+"], db.Point(6000, 3000)
            wire(core, layout, db.Point(start.x, band.y), band)
            core.shapes(layout.layer(*CUTS["via2"])).insert(db.Box(band, band).enlarged(75, 75))
            start = trans * SIDES["n-well"]
            wire(core, layout, start, start + ROUTES["n-well"], "vddh")
        layout.write(str(path))
        return path

    def test_core_with_every_part_passes_in_any_order(self):
        path = self.core()
        self.assertEqual(rings.check(path, ALL), CORE)
        self.assertEqual(rings.argument(f"{path}:nwell,dummy,pring"), CORE)

    def test_switch_named_vss_only_inside_itself_fails(self):
        """The switch labels its p+ ring vss, but no wire joins the ring to the core's vss."""
        message = r"core.gds: the p\+ ring at \(20.2, 6\) is on a net with no label, not on vss"
        with self.assertRaisesRegex(CheckError, message):
            rings.check(self.core(tied=False), ALL)

    def test_core_with_its_transistors_stripped_fails(self):
        array = arrays.array(self.path("a.gds"), arrays.ringed(lambda c, r: "csp", 5, 4))
        for path in (self.core(transistors=False), array):
            with self.assertRaisesRegex(CheckError, r"the p\+ ring \(pring\) is missing, as the cell holds no transistor"):
                rings.check(path, ALL)

    def test_named_part_missing_fails_for_each_part(self):
        guarded = guard.cell(self.path("g.gds"))
        array = arrays.array(self.path("a.gds"), arrays.ringed(lambda c, r: "csp", 3, 3))
        thin = guard.cell(self.path("t.gds"), well=False)
        for path, parts, message in ((guarded, ALL, r"dummy ring \(dummy\) is missing, as the cell holds no capm unit"),
                                     (array, ["dummy", "pring"], r"p\+ ring \(pring\) is missing, as the cell holds no transistor"),
                                     (thin, ["pring", "nwell"], r"n-well ring \(nwell\) is missing, as .* no thick-oxide pfet")):
            with self.assertRaisesRegex(CheckError, message):
                rings.check(path, parts)

    def test_part_present_but_not_named_fails_for_each_part(self):
        core, guarded = self.core(), guard.cell(self.path("g.gds"))
        for path, parts, message in ((core, ["pring", "nwell"], r"holds a capm unit, .* the dummy ring \(dummy\)"),
                                     (core, ["dummy", "nwell"], r"holds a transistor, .* the p\+ ring \(pring\)"),
                                     (guarded, ["pring"], r"holds a thick-oxide pfet on vddh, but its part list does not name "
                                                          r"the n-well ring \(nwell\)")):
            with self.assertRaisesRegex(CheckError, message):
                rings.check(path, parts)

    def test_bad_part_list_fails(self):
        good = guard.cell(self.path("g.gds"))
        for text, message in ((str(good), "g.gds: has no part list"), (f"{good}:", "an empty name is no part"),
                              (f"{good}:pring,pwell", "pwell is no part, not one of dummy, pring, nwell"),
                              (f"{good}:pring,nwell,", "an empty name is no part"),
                              (f"{good}:pring,nwell,pring", "names a part twice")):
            with self.assertRaisesRegex(CheckError, message):
                rings.argument(text)

    def test_missing_and_garbled_files_fail_by_argument(self):
        with self.assertRaisesRegex(CheckError, "none.gds: no such file"):
            rings.argument(f"{self.path('none.gds')}:{','.join(ALL)}")
        with self.assertRaisesRegex(CheckError, "cannot be read"):
            rings.argument(f"{self.garbled()}:dummy")
        with self.assertRaisesRegex(CheckError, "none.gds: has no part list"):
            rings.argument(str(self.path("none.gds")))


def patched(folder, patch):
    """The out folder of plaxel build from a copy of the crate with patch applied, compiled on a copy
    of build/target. A patch that does not apply exactly or a build that fails raises, so that it is
    an error of the test."""
    copy = folder / "crate"
    copy.mkdir(parents=True)
    for name in ("Cargo.toml", "Cargo.lock", "stages.toml"):
        shutil.copy2(ROOT / name, copy / name)
    shutil.copytree(ROOT / "src", copy / "src")
    shutil.copytree(ROOT / "build/target", copy / "target", symlinks=True)

    def run(*command, env=None):
        done = subprocess.run(command, cwd=copy, env=env, capture_output=True, text=True, timeout=900)
        if done.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}: {done.stderr[-2000:]}")

    run("git", "apply", str(ROOT / "tests/cases" / patch))
    # the jobserver of an enclosing make is not open in this process
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "CARGO_MAKEFLAGS")}
    env["CARGO_TARGET_DIR"] = str(copy / "target")
    run(os.environ.get("CARGO", "cargo"), "build", "--release", "--locked", "--offline", "--quiet", "--bin", "plaxel", env=env)
    run(str(copy / "target/release/plaxel"), "build", "--config", str(copy / "stages.toml"), "--out", str(copy / "out"))
    return copy / "out"


class CutTie(unittest.TestCase):
    def folder(self):
        return Path(self.enterContext(tempfile.TemporaryDirectory()))

    def refused(self, patch, kind, net):
        out = patched(self.folder(), patch)
        core = out / "gds/stage1_core.gds"
        done = subprocess.run([sys.executable, str(ROOT / "checks/rings.py"), f"{core}:dummy,pring,nwell"],
                              capture_output=True, text=True, timeout=300)
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        message = rf"FAIL {re.escape(str(core))}: the {re.escape(kind)} ring at \([-\d.]+, [-\d.]+\) is on a net with no label, not on {net}"
        self.assertRegex(done.stdout.strip(), f"^{message}$")

    def test_switch_ring_cut_from_the_cores_vss_fails(self):
        """stage1_core built with cut_ring_tie.patch, whose switches label their p+ ring vss inside
        tg_s1 while no via1 joins the ring to the core's vss track."""
        self.refused("cut_ring_tie.patch", "p+", "vss")

    def test_switch_wells_cut_from_the_cores_vddh_fail(self):
        """stage1_core built with cut_well_tie.patch, whose switches label their n-well ring vddh
        inside tg_s1 while no via1 joins a ring to the core's vddh track. Each ring's net lies inside
        its switch, which labels of placed cells would have named vddh."""
        self.refused("cut_well_tie.patch", "n-well", "vddh")

    def test_a_patch_that_does_not_apply_or_does_not_build_is_an_error(self):
        folder = self.folder()
        with self.assertRaisesRegex(RuntimeError, "git apply .* exited with"):
            patched(folder / "missing", folder / "none.patch")
        lib = (ROOT / "src/lib.rs").read_text().splitlines(keepends=True)
        broken = folder / "broken.patch"
        header = "Deliberate test bug: the crate stops compiling, so that the build of the copy fails.\n\n"
        broken.write_text(header + "".join(difflib.unified_diff(lib, ['compile_error!("a deliberate break");\n', *lib],
                                                                "a/src/lib.rs", "b/src/lib.rs")))
        with self.assertRaisesRegex(RuntimeError, "cargo build .* exited with"):
            patched(folder / "broken", broken)


LEF = """MACRO tiny
  SIZE 2 BY 2 ;
  PIN a
    PORT
      LAYER met1 ;
        RECT 0 0 1 0.5 ;
    END
  END a
END tiny
"""


class Readback(Case):
    def write(self, shapes=((68, 20, 0, 0, 1000, 500), (69, 20, 0, 0, 2000, 2000)), labels=((68, 5, 500, 250, "a"),),
              placed=None, lef=LEF):
        layout = db.Layout()
        cell = layout.create_cell("tiny")
        for layer, datatype, *box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
        for layer, datatype, x, y, text in labels:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))
        layout.write(str(self.path("t.gds")))
        if placed is None:
            placed = [f"shape {' '.join(map(str, s))}" for s in shapes] + [f"label {' '.join(map(str, l))}" for l in labels]
        self.path("t.txt").write_text("\n".join(placed) + "\n")
        self.path("t.lef").write_text(lef)
        return self.path("t.gds"), self.path("t.txt"), self.path("t.lef")

    def test_equal_views_pass(self):
        self.assertIn("1 LEF pins", readback.check(*self.write())[-1])

    def test_shape_missing_from_either_side_fails(self):
        with self.assertRaisesRegex(CheckError, "placed shapes are not in the GDS"):
            readback.check(*self.write(placed=["shape 68 20 0 0 1000 500", "shape 69 20 0 0 2000 2000",
                                               "shape 70 20 0 0 10 10", "label 68 5 500 250 a"]))
        with self.assertRaisesRegex(CheckError, "shapes of the GDS were not placed"):
            readback.check(*self.write(placed=["shape 68 20 0 0 1000 500", "label 68 5 500 250 a"]))

    def test_moved_label_fails(self):
        with self.assertRaisesRegex(CheckError, "labels"):
            readback.check(*self.write(placed=["shape 68 20 0 0 1000 500", "shape 69 20 0 0 2000 2000", "label 68 5 505 250 a"]))

    def test_pin_without_its_label_fails(self):
        for labels in (((69, 5, 500, 250, "a"),), ((68, 5, 1500, 250, "a"),), ((68, 5, 500, 250, "b"),)):
            with self.assertRaisesRegex(CheckError, "PIN a has no label"):
                readback.check(*self.write(labels=labels))

    def test_garbled_inputs_fail(self):
        with self.assertRaisesRegex(CheckError, "cannot read"):
            readback.check(*self.write(placed=["shape 68 20 0 0 1000"]))
        with self.assertRaisesRegex(CheckError, "cannot read"):
            readback.check(*self.write(lef=LEF.replace("RECT 0 0 1 0.5", "RECT 0 0 x 0.5")))
        with self.assertRaisesRegex(CheckError, "no metal"):
            readback.check(*self.write(lef=LEF.replace("met1", "poly")))
        with self.assertRaisesRegex(CheckError, "is not the GDS cell"):
            readback.check(*self.write(lef=LEF.replace("tiny", "other")))

    def test_shape_that_is_no_rectangle_fails(self):
        gds, placed, lef = self.write()
        for shape in (db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(0, 500)]),
                      db.Path([db.Point(0, 0), db.Point(1000, 0)], 200)):
            layout = db.Layout()
            layout.create_cell("tiny").shapes(layout.layer(68, 20)).insert(shape)
            layout.write(str(gds))
            with self.assertRaisesRegex(CheckError, "a shape on 68/20 .* is no rectangle"):
                readback.check(gds, placed, lef)

    def test_placement_without_shapes_fails(self):
        for text in ("", "label 68 5 500 250 a\n"):
            gds, placed, lef = self.write()
            placed.write_text(text)
            with self.assertRaisesRegex(CheckError, "lists no shape"):
                readback.check(gds, placed, lef)

    def test_lef_without_one_macro_fails(self):
        for lef, count in (("VERSION 5.8 ;\n", 0), (LEF + LEF.replace("tiny", "other"), 2)):
            with self.assertRaisesRegex(CheckError, f"holds {count} MACROs, not one"):
                readback.check(*self.write(lef=lef))

    def test_rect_without_layer_fails(self):
        with self.assertRaisesRegex(CheckError, "t.lef:5: a RECT of PIN a has no LAYER"):
            readback.check(*self.write(lef=LEF.replace("      LAYER met1 ;\n", "")))

    def test_lef_without_pin_or_rect_fails(self):
        with self.assertRaisesRegex(CheckError, "holds no PIN"):
            readback.check(*self.write(lef="MACRO tiny\n  SIZE 2 BY 2 ;\nEND tiny\n"))
        with self.assertRaisesRegex(CheckError, "PIN a has no RECT"):
            readback.check(*self.write(lef=LEF.replace("        RECT 0 0 1 0.5 ;\n", "")))

    def test_missing_files_fail(self):
        gds, placed, lef = self.write()
        for gone in (gds, placed, lef):
            self.write()
            gone.unlink()
            with self.assertRaisesRegex(CheckError, "no such file"):
                readback.check(gds, placed, lef)


if __name__ == "__main__":
    unittest.main()

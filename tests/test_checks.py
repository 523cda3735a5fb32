import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "checks"), str(HERE / "cases")]

import arrays  # noqa: E402
import centroid  # noqa: E402
import readback  # noqa: E402
import rings  # noqa: E402
from layout import CheckError  # noqa: E402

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


def offset_case(worst, other, pitch_x):
    """4 by 3 units: worst on three units of the middle row, half a column off the centre;
    other on the centre columns of the outer rows, on the centre."""
    return [["vss", other, other, "vss"], [worst, worst, worst, "vss"], ["vss", other, other, "vss"]], pitch_x


class Centroid(Case):
    def lines(self, rows, **kw):
        return centroid.check(arrays.array(self.path("a.gds"), rows, **kw))

    def test_common_centroid_passes_at_zero(self):
        rows = arrays.ringed(lambda c, r: ["csp", "cfp"][(c + r) % 2], 6, 4)
        self.assertIn("worst cfp at 0.000", self.lines(rows)[-1])

    def test_just_inside_one_pitch_passes(self):
        rows, pitch_x = offset_case("csp", "cfp", 5940)
        self.assertIn("worst csp at 0.990", self.lines(rows, pitch_x=pitch_x, pitch_y=3000)[-1])

    def test_just_past_one_pitch_fails_whichever_comes_first(self):
        for worst, other in (("aaa", "zzz"), ("zzz", "aaa")):
            rows, pitch_x = offset_case(worst, other, 6060)
            with self.assertRaisesRegex(CheckError, f"centroid of {worst} lies 1.010 pitches"):
                self.lines(rows, pitch_x=pitch_x, pitch_y=3000)

    def test_missing_unit_fails(self):
        rows = arrays.ringed(lambda c, r: "csp", 4, 4)
        with self.assertRaisesRegex(CheckError, "has no unit at column 1 row 2"):
            self.lines(rows, skip={(1, 2)})

    def test_unknown_net_fails(self):
        rows = arrays.ringed(lambda c, r: ("sum", None) if (c, r) == (1, 1) else "csp", 4, 4)
        with self.assertRaisesRegex(CheckError, "net with no name"):
            self.lines(rows)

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
        return rings.check(arrays.array(self.path("r.gds"), rows, **kw))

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

    def test_array_without_ring_fails(self):
        rows = [["csp", "cfp", "csp"], ["cfp", "csp", "cfp"], ["csp", "cfp", "csp"]]
        with self.assertRaisesRegex(CheckError, "not on vss"):
            self.check(rows)
        with self.assertRaisesRegex(CheckError, "no room"):
            self.check([["csp", "cfp"], ["cfp", "csp"]])

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaisesRegex(CheckError, "no such file"):
            rings.check(self.path("none.gds"))
        with self.assertRaisesRegex(CheckError, "cannot be read"):
            rings.check(self.garbled())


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

    def test_missing_files_fail(self):
        gds, placed, lef = self.write()
        for gone in (gds, placed, lef):
            self.write()
            gone.unlink()
            with self.assertRaisesRegex(CheckError, "no such file"):
                readback.check(gds, placed, lef)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT / "checks"), str(HERE)]

import implants  # noqa: E402
from layout import CheckError  # noqa: E402
from test_build import PLAXEL, build  # noqa: E402
from test_checks import Case as LayoutCase, patched  # noqa: E402

import klayout.db as db  # noqa: E402

DIFF, TAP, NSDM, PSDM, HVI, HVNTM = (65, 20), (65, 44), (93, 44), (94, 20), (75, 20), (125, 20)


def nfet(x=0, enclosure=125, hvi=None, hvntm=None):
    """An n diffusion of 1 by 1 um at x under nsdm that reaches enclosure beyond it, under hvi and
    hvntm that reach so far where given."""
    diffusion = db.Box(x, 0, x + 1000, 1000)
    shapes = [(DIFF, diffusion), (NSDM, diffusion.enlarged(enclosure, enclosure))]
    if hvi is not None:
        shapes.append((HVI, diffusion.enlarged(hvi, hvi)))
    if hvntm is not None:
        shapes.append((HVNTM, diffusion.enlarged(hvntm, hvntm)))
    return shapes


class Case(LayoutCase):
    def write(self, shapes, name="cell"):
        layout = db.Layout()
        top = layout.create_cell(name)
        for spec, box in shapes:
            top.shapes(layout.layer(*spec)).insert(box)
        path = self.path(f"{name}.gds")
        layout.write(str(path))
        return path

    def fails(self, shapes, pattern, check=implants.check):
        with self.assertRaisesRegex(CheckError, pattern):
            check(self.write(shapes))

    def passes(self, shapes, check=implants.check):
        return check(self.write(shapes))


class Implants(Case):
    def test_enclosure_of_a_diffusion_at_the_rule_passes_and_one_grid_short_fails_for_either_implant(self):
        self.passes(nfet(enclosure=125))
        self.fails(nfet(enclosure=120), r"nsd\.5a: 4 of")
        diffusion = db.Box(0, 0, 1000, 1000)
        self.passes([(DIFF, diffusion), (PSDM, diffusion.enlarged(125, 125))])
        self.fails([(DIFF, diffusion), (PSDM, diffusion.enlarged(125, 120))], r"psd\.5a: 2 of")

    def test_enclosure_of_a_tap_one_grid_short_fails_for_either_implant(self):
        tap = db.Box(0, 0, 1000, 290)
        self.passes([(TAP, tap), (PSDM, tap.enlarged(125, 125))])
        self.fails([(TAP, tap), (PSDM, tap.enlarged(120, 125))], r"psd\.5b: 2 of")
        self.fails([(TAP, tap), (NSDM, tap.enlarged(125, 120))], r"nsd\.5b: 2 of")

    def test_edge_butting_a_tap_needs_no_enclosure(self):
        diffusion, tap = db.Box(0, 0, 1000, 1000), db.Box(1000, 0, 1290, 1000)
        nsdm = db.Box(-125, -125, 1000, 1125)
        psdm = db.Box(1000, -125, 1415, 1125)
        self.passes([(DIFF, diffusion), (TAP, tap), (NSDM, nsdm), (PSDM, psdm)])

    def test_edge_beside_a_tap_that_does_not_butt_still_needs_it(self):
        diffusion, tap = db.Box(0, 0, 1000, 1000), db.Box(1000, 1000, 1290, 1290)
        nsdm = db.Box(-125, -125, 1000, 1125)
        psdm = db.Box(1000, 1000, 1415, 1415)
        self.fails([(DIFF, diffusion), (TAP, tap), (NSDM, nsdm), (PSDM, psdm)], r"nsd\.5a")

    def test_implant_beside_the_other_doping_at_the_rule_passes_and_nearer_fails_both_ways(self):
        for near in (130, 125):
            for first, second in ((NSDM, PSDM), (PSDM, NSDM)):
                left, right = db.Box(0, 0, 1000, 1000), db.Box(1250 + near, 0, 2250 + near, 1000)
                shapes = [(DIFF, left), (first, left.enlarged(125, 125)), (DIFF, right),
                          (second, right.enlarged(125, 125)), (first, db.Box(1125, -125, 1250, 1125))]
                if near == 130:
                    self.passes(shapes)
                else:
                    self.fails(shapes, rf"{'n' if first == NSDM else 'p'}sd\.7: 1 of")

    def test_diffusion_without_an_implant_fails(self):
        self.fails([(DIFF, db.Box(0, 0, 1000, 1000))], r"n/psd\.9: 1 of")


class Hvi(Case):
    def test_enclosure_at_the_rule_passes_and_one_grid_short_fails(self):
        self.passes(nfet(hvi=180))
        self.fails(nfet(hvi=175), r"diff/tap\.22: 4 of 'min\. enclosure by hvi")

    def test_thin_diffusion_at_the_rule_from_hvi_passes_and_nearer_fails_in_either_order(self):
        for thick_first in (True, False):
            for space, verdict in ((180, None), (175, r"diff/tap\.23: 1 of")):
                thick = nfet(x=0 if thick_first else 1180 + space, hvi=180)
                thin = nfet(x=1180 + space if thick_first else 0)
                if verdict:
                    self.fails(thick + thin, verdict)
                else:
                    self.passes(thick + thin)

    def test_diffusion_across_the_edge_of_hvi_fails(self):
        self.fails(nfet() + [(HVI, db.Box(500, -300, 1500, 1300))], r"diff/tap\.21: 1 of")

    def test_each_rule_that_fails_is_named_with_its_count_and_first_places(self):
        shapes = nfet(hvi=175) + nfet(x=1350, enclosure=120)
        with self.assertRaises(CheckError) as raised:
            implants.check(self.write(shapes))
        text = str(raised.exception)
        self.assertIn("nsd.5a: 4 of", text)
        self.assertIn("diff/tap.22: 4 of", text)
        self.assertIn("diff/tap.23: 1 of", text)
        self.assertIn("and 1 more", text)


class Inputs(Case):
    def test_missing_garbled_and_empty_files_fail(self):
        with self.assertRaisesRegex(CheckError, "no such file"):
            implants.check(self.path("none.gds"))
        with self.assertRaisesRegex(CheckError, "cannot be read"):
            implants.check(self.garbled())
        self.fails([(HVI, db.Box(0, 0, 1000, 1000))], "holds no diffusion or tap")

    def test_main_exits_one_on_a_fault_and_zero_when_clean(self):
        clean, bad = self.write(nfet(), "clean"), self.write(nfet(enclosure=120), "bad")
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(implants.main(implants.check, [str(clean)]), 0)
            self.assertEqual(implants.main(implants.check, [str(clean), str(bad)]), 1)
        self.assertIn("FAIL", printed.getvalue())


class Tip(Case):
    def test_tip_implant_at_the_rule_passes_and_one_grid_short_or_missing_fails(self):
        self.passes(nfet(hvi=400, hvntm=185), implants.tip)
        self.fails(nfet(hvi=400, hvntm=180), r"hvntm\.3: 4 of", implants.tip)
        self.fails(nfet(hvi=400), r"hvntm\.3: 1 of", implants.tip)

    def test_thin_diffusion_needs_no_tip_implant(self):
        self.passes(nfet(), implants.tip)


class Spread(unittest.TestCase):
    """At a 2 um unit side every core spreads its switch columns and joins their rings over the gaps."""

    def test_cores_with_spread_columns_meet_the_rules(self):
        out = Path(self.enterContext(tempfile.TemporaryDirectory())) / "out"
        done = build(PLAXEL, ROOT / "tests/cases/stages_two.toml", out=out)
        self.assertEqual(done.returncode, 0, done.stderr)
        for stage in range(1, 5):
            with self.subTest(stage=stage):
                implants.check(out / "gds" / f"stage{stage}_core.gds")


class BuiltTip(unittest.TestCase):
    """The cells as built, against hvntm.3, which no cell meets yet: each thick-oxide nfet lacks its
    tip implant. The build and any fault other than hvntm.3 are errors of setUp, not the listed miss."""

    def setUp(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        done = build(PLAXEL, ROOT / "stages.toml", out=folder / "out")
        if done.returncode != 0:
            raise RuntimeError(f"the build refused stages.toml: {done.stderr}")
        self.faults = []
        for cell in ("tg_s1", "ls_channel", "sense_inv"):
            try:
                implants.tip(folder / "out" / "gds" / f"{cell}.gds")
            except CheckError as error:
                if "hvntm.3" not in str(error):
                    raise
                self.faults.append(str(error))

    @unittest.expectedFailure
    def test_thick_nfets_carry_the_tip_implant(self):
        self.assertEqual(self.faults, [])


class ShortImplants(unittest.TestCase):
    """The cells built with implants_short.patch, which draws the p tap of a gate row to the cell's
    sides, the hvi of a thick-oxide p+ ring only as far as its implant and the hvi of a channel's
    nfets 0.125 um from its thin p+ ring."""

    def test_each_short_implant_is_refused_by_its_rule(self):
        out = patched(Path(self.enterContext(tempfile.TemporaryDirectory())), "implants_short.patch")
        for cell, rule in (("inv_x1", "psd.5b"), ("tg_s1", "diff/tap.22"), ("ls_channel", "diff/tap.23")):
            with self.subTest(cell), self.assertRaisesRegex(CheckError, rf"{cell}\.gds: (.*; )?{rule}: \d+ of"):
                implants.check(out / "gds" / f"{cell}.gds")

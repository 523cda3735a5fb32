import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import residue  # noqa: E402
import residue_feedback  # noqa: E402
from batch import Failed  # noqa: E402
from post_case import CommonFails, PostCase  # noqa: E402

CORES = ("stage1", "stage2", "stage3", "stage4")
OPTION = "--cores=" + ",".join(CORES)
FIGURES = ("gain_error_pct", "gain_dev_pct")
STEP_V = 0.4
INPUTS = {"zero": 0.0, "plus": STEP_V, "minus": -STEP_V}
LIMIT_PCT = 0.2
PAST_PCT = 0.2001


def line(name, volts):
    """A line as ngspice's print writes it into the file."""
    return f"{name} = {volts:.12e}\n"


def conversions(deviations=None, cores=CORES, order=residue.STEPS, offset=0.0):
    """residue.txt as the deck writes it, the inputs first, with each core's gain 2 (1 + deviation / 100)
    and its output offset by offset volts."""
    deviations = deviations or {}
    text = "".join(line(residue.name("vin", None, step), INPUTS[step]) for step in order)
    for core in cores:
        gain = 2 * (1 + deviations.get(core, 0.0) / 100)
        text += "".join(line(residue.name("vout", core, step), gain * INPUTS[step] + offset) for step in order)
    return text


def without(text, name):
    kept = [text for text in text.splitlines(keepends=True) if not text.startswith(f"{name} = ")]
    if len(kept) != len(text.splitlines()) - 1:
        raise AssertionError(f"no line of {name} to leave out")
    return "".join(kept)


class Case(PostCase):
    module = residue
    file = "residue.txt"
    names = tuple(f"{figure}_{core}" for core in CORES for figure in FIGURES)

    def measure(self, *arguments, environment=None):
        return super().measure(OPTION, *arguments, environment=environment)


class Gain(Case):
    def test_just_past_the_limit_of_either_sign_is_reported_past_it_for_its_core_alone(self):
        for core in CORES:
            for sign in (1, -1):
                with self.subTest(core=core, sign=sign):
                    values = self.figures(self.write(conversions({core: sign * PAST_PCT})))
                    self.assertGreater(values[f"gain_error_pct_{core}"], LIMIT_PCT)
                    self.assertAlmostEqual(values[f"gain_error_pct_{core}"], PAST_PCT, places=6)
                    self.assertAlmostEqual(values[f"gain_dev_pct_{core}"], sign * PAST_PCT, places=6)
                    for other in CORES:
                        if other != core:
                            self.assertAlmostEqual(values[f"gain_error_pct_{other}"], 0.0, places=6)

    def test_plus_and_minus_in_either_order_give_the_same_figures(self):
        deviations = {"stage1": -0.67, "stage2": 0.05, "stage4": 0.31}
        forward = self.figures(self.write(conversions(deviations), "forward.txt"))
        backward = self.figures(self.write(conversions(deviations, order=("zero", "minus", "plus")), "backward.txt"))
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward["gain_dev_pct_stage1"], -0.67, places=6)
        self.assertAlmostEqual(forward["gain_error_pct_stage1"], 0.67, places=6)

    def test_offset_of_the_output_leaves_the_gain(self):
        values = self.figures(self.write(conversions({"stage3": 0.1}, offset=0.02)))
        self.assertAlmostEqual(values["gain_dev_pct_stage3"], 0.1, places=6)

    def test_signoff_folder_is_read(self):
        self.write(conversions({"stage2": -0.3}))
        values = self.figures(environment={"SIGNOFF_DIR": str(self.dir)})
        self.assertAlmostEqual(values["gain_dev_pct_stage2"], -0.3, places=6)


class OneCore(CommonFails, PostCase):
    """The bench of one unnamed core, such as the first-stage tile's or that of clkgen driving stage1_core, prints
    the figures without a suffix."""

    module = residue
    file = "residue.txt"
    names = FIGURES

    def test_unnamed_core_is_read(self):
        values = self.figures(self.write(conversions({None: -PAST_PCT}, cores=(None,))))
        self.assertAlmostEqual(values["gain_error_pct"], PAST_PCT, places=6)
        self.assertAlmostEqual(values["gain_dev_pct"], -PAST_PCT, places=6)

    def test_just_past_the_limit_above_is_reported_past_it(self):
        values = self.figures(self.write(conversions({None: PAST_PCT}, cores=(None,))))
        self.assertGreater(values["gain_error_pct"], LIMIT_PCT)
        self.assertAlmostEqual(values["gain_dev_pct"], PAST_PCT, places=6)

    def test_missing_or_garbled_output_fails(self):
        text = conversions(cores=(None,))
        self.fails(self.write(without(text, "vout_minus")), "no vout_minus$")
        self.fails(self.write(text.replace(line("vout_plus", 2 * STEP_V), "vout_plus = lots\n")),
                   "line 5 has no number for vout_plus")

    def test_named_cores_without_the_option_fail(self):
        code, out, err = self.measure(self.write(conversions()))
        self.assertEqual((code, out), (1, ""))
        self.assertRegex(err, "line 4 is not a conversion's input or output: 'vout_stage1_zero")


class Fails(CommonFails, Case):
    def test_missing_conversion_fails(self):
        for name in ("vout_stage3_minus", "vout_stage1_plus", "vout_stage4_zero", "vin_plus", "vin_minus"):
            with self.subTest(name):
                self.fails(self.write(without(conversions(), name)), f"no {name}$")

    def test_missing_core_fails(self):
        text = "".join(text for text in conversions().splitlines(keepends=True) if "stage2" not in text)
        self.fails(self.write(text), "no conversion of the core stage2$")

    def test_garbled_line_fails(self):
        text = conversions()
        for garbled, reason in (("vout_stage2_plus = lots", "line 8 has no number for vout_stage2_plus"),
                                ("vout_stage2_plus = nan", "line 8 has no number"),
                                ("vout_stage2_plus = -inf", "line 8 has no number"),
                                ("vout_stage2_plus = 8.0e", "line 8 has no number"),
                                ("vout_stage2_plus 8.0e-01", "line 8 is not a conversion's"),
                                ("vout_stage2_plus = 8.0e-01 1", "line 8 is not a conversion's"),
                                ("vout_stage5_plus = 8.0e-01", "line 8 is not a conversion's"),
                                ("Error: vout_stage2_plus: no such vector", "line 8 is not a conversion's"),
                                ("", "line 8 is not a conversion's")):
            with self.subTest(garbled):
                self.fails(self.write(text.replace(line("vout_stage2_plus", 2 * STEP_V), garbled + "\n")), reason)

    def test_empty_value_fails(self):
        self.fails(self.write(conversions().replace(line("vin_minus", -STEP_V), "vin_minus = \n")),
                   "line 3 is not a conversion's")

    def test_repeated_line_fails(self):
        self.fails(self.write(conversions() + line("vout_stage1_plus", 0.8)), "line 16 repeats vout_stage1_plus")

    def test_inputs_of_one_sign_fail(self):
        for inputs in ((STEP_V, STEP_V), (0.0, -STEP_V), (-STEP_V, STEP_V)):
            with self.subTest(inputs):
                text = conversions().replace(line("vin_plus", STEP_V), line("vin_plus", inputs[0]))
                text = text.replace(line("vin_minus", -STEP_V), line("vin_minus", inputs[1]))
                self.fails(self.write(text), "where vin_plus is positive and vin_minus negative")

    def test_bad_core_names_fail(self):
        path = self.write(conversions())
        for option, reason in (("--cores=", "no core can be named ''"), ("--cores=stage1,,stage2", "no core can be named ''"),
                               ("--cores=stage1,stage1", "the core stage1 is named twice")):
            with self.subTest(option):
                code, out, err = PostCase.measure(self, option, path)
                self.assertEqual((code, out, err), (1, "", f"FAIL residue: {reason}\n"))


class GeneratorDeck(unittest.TestCase):
    """The deck of clkgen driving stage1_core prints one unnamed core's conversions, which the post script reads
    without the option."""

    def test_printed_names_are_those_of_one_unnamed_core(self):
        deck = (ROOT / "benches/clkgen_residue.sp").read_text()
        printed = [name for text in deck.splitlines() if text.startswith("print ")
                   for name in text.split(">")[0].split()[1:]]
        expected = [residue.name(quantity, None, step) for quantity in ("vin", "vout") for step in residue.STEPS]
        self.assertEqual(printed, expected)

    def test_hold_and_reset_follow_the_generator_phase(self):
        deck = (ROOT / "benches/clkgen_residue.sp").read_text()
        for switch in ("sholdp ampinp vcm", "sholdn ampinn vcm", "sreset amp 0"):
            with self.subTest(switch):
                self.assertIn(f"\n{switch} phi1 0 hold\n", deck)
        self.assertNotRegex(deck, r"(?m)^vphi")


def stand_in(plain_gain, loaded_gain):
    """A stand-in for ngspice that writes residue.txt for stage1 alone, with loaded_gain where the deck
    holds the case's capacitors and plain_gain where it does not."""
    texts = [conversions({"stage1": (gain / 2 - 1) * 100}, cores=("stage1",)) for gain in (plain_gain, loaded_gain)]
    code = ("import sys; from pathlib import Path; "
            "loaded = 'cfeedbackp ampinp_stage1 voutp_stage1' in Path(sys.argv[-1]).read_text(); "
            f"Path('residue.txt').write_text({texts[1]!r} if loaded else {texts[0]!r})")
    return (sys.executable, "-c", code)


class Feedback(unittest.TestCase):
    def test_prediction_of_the_first_stage(self):
        self.assertAlmostEqual(residue_feedback.predicted(500.0, 500.0, 2.5), 1000 / 502.5 - 2, places=12)
        self.assertAlmostEqual(residue_feedback.predicted(250.0, 250.0, 2.5), 500 / 252.5 - 2, places=12)

    def test_just_inside_passes_both_ways(self):
        self.assertAlmostEqual(residue_feedback.compare(-0.010944, -0.00995), -9.99, places=2)
        self.assertAlmostEqual(residue_feedback.compare(-0.008956, -0.00995), 9.99, places=2)

    def test_just_past_fails_both_ways(self):
        for value in (-0.010946, -0.008954, -0.0149, 0.00995, 0.0):
            with self.subTest(value), self.assertRaisesRegex(Failed, "beyond 10 %"):
                residue_feedback.compare(value, -0.00995)

    def test_deck_keeps_the_first_core_alone(self):
        deck = (ROOT / "benches/core_residue.sp").read_text()
        kept = residue_feedback.alone(deck)
        for other in ("stage2", "stage3", "stage4"):
            self.assertNotIn(other, kept)
        self.assertEqual(kept.count("stage1"), deck.count("stage1"))
        self.assertIn("vddh vss stage1_core\n", kept)
        self.assertIn("\n.control\n", kept)

    def test_deck_without_the_core_or_the_others_fails(self):
        deck = (ROOT / "benches/core_residue.sp").read_text()
        with self.assertRaisesRegex(Failed, "no instance xstage1"):
            residue_feedback.alone(deck.replace("xstage1 ", "xfirst "))
        with self.assertRaisesRegex(Failed, "names none of stage2, stage3, stage4"):
            residue_feedback.alone(residue_feedback.alone(deck))

    def test_case_is_read(self):
        self.assertEqual(residue_feedback.feedback_ff(ROOT / residue_feedback.FEEDBACK), 2.5)

    def test_garbled_or_missing_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.sp"
            for text in ("", ".param feedback=2.5p\n", ".param feedback=2.5f\n.param feedback=2.5f\n", ".param feedback=lots\n"):
                with self.subTest(text):
                    path.write_text(text)
                    with self.assertRaisesRegex(Failed, "lines of .param feedback=VALUEf, not one"):
                        residue_feedback.feedback_ff(path)
            with self.assertRaisesRegex(Failed, "no such file"):
                residue_feedback.feedback_ff(Path(folder) / "none.sp")


class FeedbackRun(unittest.TestCase):
    """main on a small project root, with a stand-in for ngspice."""

    def setUp(self):
        self.root = Path(self.enterContext(tempfile.TemporaryDirectory()))
        for path in ("benches/core_residue.sp", "netlist/stage1_core.spice", residue_feedback.FEEDBACK):
            (self.root / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / path, self.root / path)
        (self.root / "build/report").mkdir(parents=True)
        (self.root / "build/report/capacitors.csv").write_text(
            "cell,capacitor,units,femtofarads\n" + "".join(f"stage1_core,{name},8,500\n" for name in ("csp", "cfp", "csn", "cfn")))

    def main(self, command, environment=None):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            code = residue_feedback.main(root=self.root, command=command, environment=environment or {"PDK_ROOT": "/pdk"})
        return code, printed.getvalue()

    def test_change_by_hand_passes_and_the_case_is_in_the_loaded_deck(self):
        code, printed = self.main(stand_in(2.0001, 2.0001 + 1000 / 502.5 - 2))
        self.assertEqual(code, 0, printed)
        self.assertRegex(printed, r"^residue feedback stage1_core: 2.5 fF .* -0.009950 in ngspice and -0.009950 from the formula")
        plain, loaded = (self.root / f"build/residue_feedback/{case}/core_residue.sp" for case in ("plain", "feedback"))
        self.assertNotIn("cfeedbackp", plain.read_text())
        self.assertIn(".param feedback=2.5f\n", loaded.read_text())
        self.assertIn(".include models.spice\n.include cell.spice\n.temp 27\n", plain.read_text())

    def test_change_past_the_limit_fails(self):
        code, printed = self.main(stand_in(2.0, 1.985099))
        self.assertEqual(code, 1)
        self.assertRegex(printed, r"^FAIL residue feedback stage1_core: the gain changes by -0.014901 .* beyond 10 %")

    def test_output_without_the_core_fails(self):
        code, printed = self.main((sys.executable, "-c", "from pathlib import Path; Path('residue.txt').write_text('')"))
        self.assertEqual(code, 1)
        self.assertRegex(printed, "residue.txt: the file is empty")

    def test_missing_ngspice_and_pdk_fail(self):
        code, printed = self.main((str(self.root / "ngspice"),))
        self.assertEqual(code, 1)
        self.assertRegex(printed, "^FAIL .*ngspice cannot be started")
        code, printed = self.main(stand_in(2.0, 2.0), environment={"PATH": "/usr/bin"})
        self.assertEqual(code, 1)
        self.assertRegex(printed, "^FAIL .*PDK_ROOT is not set")

    def test_missing_report_fails(self):
        (self.root / "build/report/capacitors.csv").unlink()
        code, printed = self.main(stand_in(2.0, 2.0))
        self.assertEqual(code, 1)
        self.assertRegex(printed, "capacitors.csv: no such file")


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ktc_noise  # noqa: E402
from ktc_noise import Failed  # noqa: E402

HEADER = "resolution_bits,full_scale_v,temperature_k,least_ff,units,capacitor_ff,sampled_v2\n"
# Cs + Cf = 1 pF at 300 K, where kT/(Cs + Cf) is 4.1419e-9 V2
ONE_PICOFARAD = HEADER + "12,2,300,416.942,8,500.000,4.14195e-9\n"


class Case(unittest.TestCase):
    def setUp(self):
        self.dir = Path(self.enterContext(tempfile.TemporaryDirectory()))
        (self.dir / "benches").mkdir()
        shutil.copy(ROOT / "benches/ktc_noise.sp", self.dir / "benches")

    def write(self, text, name="noise.csv"):
        path = self.dir / name
        path.write_text(text)
        return path

    def stand_in(self, code):
        return (sys.executable, "-c", code)

    def measure(self, *arguments, **options):
        """main's exit code, stdout and stderr, with the run in this test's folder."""
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as err:
            code = ktc_noise.main(list(map(str, arguments)), root=self.dir, **options)
        return code, out.getvalue(), err.getvalue()

    def figures(self, *arguments, **options):
        code, out, err = self.measure(*arguments, **options)
        self.assertEqual((code, err), (0, ""))
        pairs = [line.split(" = ") for line in out.splitlines()]
        self.assertEqual([name for name, _ in pairs], ["compiler_v2", "ngspice_v2", "ratio"])
        return {name: float(value) for name, value in pairs}

    def fails(self, reason, *arguments, **options):
        code, out, err = self.measure(*arguments, **options)
        self.assertEqual((code, out), (1, ""))
        self.assertRegex(err, f"^FAIL ktc_noise: .*{reason}")


class Compare(unittest.TestCase):
    def test_just_inside_passes_both_ways(self):
        self.assertAlmostEqual(ktc_noise.compare(4.3466e-9, 4.14e-9), 1.0499, places=4)
        self.assertAlmostEqual(ktc_noise.compare(3.9334e-9, 4.14e-9), 0.9501, places=4)

    def test_just_past_fails_both_ways(self):
        for value in (4.3475e-9, 3.9325e-9):
            with self.subTest(value), self.assertRaisesRegex(Failed, "beyond 5 %"):
                ktc_noise.compare(value, 4.14e-9)

    def test_factor_of_two_fails_both_ways(self):
        for value in (8.28e-9, 2.07e-9):
            with self.subTest(value), self.assertRaises(Failed):
                ktc_noise.compare(value, 4.14e-9)


class Simulated(unittest.TestCase):
    def test_one_line_is_read(self):
        self.assertEqual(ktc_noise.simulated("Circuit: x\noutput_noise_v2 = 4.13766E-09\n"), 4.13766e-9)

    def test_missing_doubled_and_garbled_output_fails(self):
        for text in ("", "output_noise_v2 = 1e-9\noutput_noise_v2 = 2e-9\n", "output_noise_v2 = nan\n",
                     "output_noise_v2 = -4.1e-09\n", "output_noise_v2 = 0\n", "output_noise_v2 = 4.1e\n",
                     "output_noise_v2 = lots\n", "output_noise_v2 = \n"):
            with self.subTest(text), self.assertRaises(Failed):
                ktc_noise.simulated(text)


class Budget(Case):
    def test_row_is_read(self):
        row = ktc_noise.budget(self.write(ONE_PICOFARAD))
        self.assertEqual((row["capacitor_ff"], row["temperature_k"], row["sampled_v2"]), (500.0, 300.0, 4.14195e-9))

    def test_missing_file_fails(self):
        self.fails("noise.csv: no such file", self.dir / "noise.csv", command=self.stand_in("pass"))
        self.fails("build/report/noise.csv: no such file", command=self.stand_in("pass"))

    def test_garbled_file_fails(self):
        cases = (
            ("", "the header is not"),
            (HEADER, "0 rows, not one"),
            (ONE_PICOFARAD + ONE_PICOFARAD.split("\n")[1] + "\n", "2 rows, not one"),
            (ONE_PICOFARAD.replace("units,", "count,"), "the header is not"),
            (ONE_PICOFARAD.replace("500.000", "lots"), "capacitor_ff = lots is no number"),
            (ONE_PICOFARAD.replace(",4.14195e-9", ""), "sampled_v2 = None is no number"),
            (ONE_PICOFARAD.replace("4.14195e-9", "4.14195e-9,1"), "more fields than the header"),
            (ONE_PICOFARAD.replace("300", "-300"), "temperature_k = -300 is not a positive number"),
            (ONE_PICOFARAD.replace("4.14195e-9", "nan"), "sampled_v2 = nan is not a positive number"),
        )
        for text, reason in cases:
            with self.subTest(text):
                self.fails(reason, self.write(text), command=self.stand_in("pass"))
        (self.dir / "bytes.csv").write_bytes(b"\xff\xfe\x00r")
        self.fails("cannot be read", self.dir / "bytes.csv", command=self.stand_in("pass"))


class Run(Case):
    def test_stand_in_within_the_limit_passes_with_the_budget_in_its_deck(self):
        figures = self.figures(self.write(ONE_PICOFARAD), command=self.stand_in("print('output_noise_v2 = 4.3470e-09')"))
        for name, value in (("compiler_v2", 4.142e-9), ("ngspice_v2", 4.347e-9), ("ratio", 1.0495)):
            self.assertAlmostEqual(figures[name] / value, 1, places=4, msg=name)
        deck = (self.dir / "build/noise/ktc_noise.sp").read_text().splitlines()
        self.assertEqual(deck[2:4], [".param r=1k c=1p temperature=26.85", ".param r=1000 c=1.000000e-12 temperature=26.85"])

    def test_stand_in_past_the_limit_fails(self):
        self.fails("ratio of 1.0501, beyond 5 %", self.write(ONE_PICOFARAD),
                   command=self.stand_in("print('output_noise_v2 = 4.3495e-09')"))

    def test_missing_ngspice_fails(self):
        self.fails("ngspice cannot be started", self.write(ONE_PICOFARAD), command=(str(self.dir / "ngspice"),))

    def test_failing_ngspice_fails(self):
        self.fails("ngspice exited with 1", self.write(ONE_PICOFARAD), command=self.stand_in("import sys; sys.exit(1)"))

    def test_missing_and_garbled_output_fail(self):
        for printed, reason in (("", "0 lines of output_noise_v2"), ("output_noise_v2 = 4.1e", "is no number")):
            with self.subTest(printed):
                self.fails(reason, self.write(ONE_PICOFARAD), command=self.stand_in(f"print({printed!r})"))

    def test_ngspice_past_its_time_out_fails(self):
        self.fails("ngspice did not finish in 0.5 s", self.write(ONE_PICOFARAD),
                   command=self.stand_in("import time; time.sleep(30)"), timeout=0.5)

    def test_missing_deck_fails(self):
        (self.dir / "benches/ktc_noise.sp").unlink()
        self.fails("ktc_noise.sp: no such file", self.write(ONE_PICOFARAD), command=self.stand_in("pass"))

    def test_more_than_one_file_fails(self):
        self.fails("2 files given", "a.csv", "b.csv")


class Ngspice(Case):
    def test_one_picofarad_at_300_k(self):
        figures = self.figures(self.write(ONE_PICOFARAD))
        self.assertLess(abs(figures["ngspice_v2"] / 4.14e-9 - 1), 0.01, figures)
        self.assertRegex((self.dir / "build/noise/ngspice.txt").read_text(), r"TEMP = 26\.85")


if __name__ == "__main__":
    unittest.main()

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import ron  # noqa: E402
from post_case import CommonFails, PostCase  # noqa: E402

STAND_IN_OHM = 750.0


def line(volts, ohms):
    """A line as ngspice's wrdata writes it, with the current of a switch of ohms."""
    return f" {volts:.10e} {-ron.SENSE_V / ohms:.10e} \n"


def sweep(ohms):
    """A sweep from 0.3 V to 3.0 V in 10 mV steps, one resistance a point."""
    return "".join(line(0.3 + index * 0.01, value) for index, value in enumerate(ohms))


def flat(worst, index):
    ohms = [600.0] * 271
    ohms[index] = worst
    return ohms


class Case(PostCase):
    module = ron
    file = "ron.txt"
    names = ("max_ohm",)

    def figure(self, *arguments, **options):
        return self.figures(*arguments, **options)["max_ohm"]


class Worst(Case):
    def test_just_past_the_limit_is_reported_past_it(self):
        value = self.figure(self.write(sweep(flat(1000.5, 135))))
        self.assertGreater(value, 1000.0)
        self.assertAlmostEqual(value, 1000.5, places=4)

    def test_worst_point_first_and_last_agree(self):
        first = self.figure(self.write(sweep(flat(1000.5, 0)), "first.txt"))
        last = self.figure(self.write(sweep(flat(1000.5, -1)), "last.txt"))
        self.assertEqual(first, last)
        self.assertAlmostEqual(first, 1000.5, places=4)

    def test_signoff_folder_is_read(self):
        self.write(sweep(flat(800.0, 10)))
        self.assertAlmostEqual(self.figure(environment={"SIGNOFF_DIR": str(self.dir)}), 800.0, places=4)


class Fails(CommonFails, Case):
    def test_garbled_line_fails(self):
        for garbled in (" 1.5e+00 \n", " 1.5e+00 -1.0e-06 2.0 \n", " 1.5e+00 lots \n", " nan -1.0e-06 \n"):
            with self.subTest(garbled):
                self.fails(self.write(sweep([600.0] * 100) + garbled + sweep([600.0] * 171)), "line 101 ")

    def test_wrong_sign_zero_and_nan_currents_fail(self):
        for current in ("1.3333333333e-06", "0.0000000000e+00", "-0.0000000000e+00", "nan", "-inf", "-5e-324"):
            with self.subTest(current):
                self.fails(self.write(sweep([600.0] * 270) + f" 3.0000000000e+00 {current} \n"), "at 3 V the current")

    def test_short_sweeps_fail(self):
        self.fails(self.write(sweep([600.0] * 200)), "runs from 0.3 V to 2.29 V")
        self.fails(self.write(sweep([600.0] * 271)[len(line(0.3, 600.0)) * 20:]), "runs from 0.5 V to 3 V")
        self.fails(self.write(line(0.3, 600.0)), "one point")


class Ngspice(Case):
    def test_resistor_stand_in_measures_its_value(self):
        """The deck on a plain resistor in place of tg_s1, so that a factor of two or a swapped sign shows."""
        title, rest = (ROOT / "benches/ron.sp").read_text().split("\n", 1)
        stand_in = f".subckt tg_s1 a b g gb vddh vss\nrstand a b {STAND_IN_OHM:g}\n.ends\n"
        (self.dir / "ron.sp").write_text(f"{title}\n{stand_in}{rest}")
        self.ngspice("ron.sp", timeout=120)
        figures, notes = self.signed_off()
        self.assertEqual(notes, "")
        self.assertLess(abs(figures["max_ohm"] / STAND_IN_OHM - 1), 1e-3)
        self.assertEqual(len((self.dir / "ron.txt").read_text().splitlines()), 541)


if __name__ == "__main__":
    unittest.main()

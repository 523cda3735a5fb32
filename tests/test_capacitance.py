import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import capacitance  # noqa: E402
from capacitance import Failed  # noqa: E402


class Compare(unittest.TestCase):
    def test_just_inside_passes_both_ways(self):
        self.assertAlmostEqual(capacitance.compare(504.95, 500.0), 0.99)
        self.assertAlmostEqual(capacitance.compare(495.05, 500.0), -0.99)

    def test_just_past_fails_both_ways(self):
        for value in (505.05, 494.95):
            with self.assertRaisesRegex(Failed, "beyond 1.0 %"):
                capacitance.compare(value, 500.0)

    def test_factor_of_two_fails(self):
        with self.assertRaises(Failed):
            capacitance.compare(1000.0, 500.0)


class Simulated(unittest.TestCase):
    def test_one_line_is_read(self):
        self.assertEqual(capacitance.simulated("Circuit: x\ncsp_ff = 4.999700e+02\n"), 499.97)

    def test_missing_doubled_and_garbled_output_fails(self):
        for text in ("", "csp_ff = 1\ncsp_ff = 2\n", "csp_ff = nan(ind)\n", "csp_ff = -3\n", "csp_ff = 1e\n"):
            with self.assertRaises(Failed, msg=text):
                capacitance.simulated(text)


class Reported(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "capacitors.csv"
        path.write_text(text)
        return path

    def test_row_is_read(self):
        path = self.write("cell,capacitor,units,femtofarads,area_um2\ncaparray_32,csp,8,499.970,3214.2\n")
        self.assertEqual(capacitance.reported(path, "caparray_32", "csp"), 499.97)

    def test_missing_row_file_and_number_fail(self):
        with self.assertRaisesRegex(Failed, "0 rows"):
            capacitance.reported(self.write("cell,capacitor,units,femtofarads\n"), "caparray_32", "csp")
        with self.assertRaisesRegex(Failed, "no number"):
            capacitance.reported(self.write("cell,capacitor,units,femtofarads\ncaparray_32,csp,8,lots\n"), "caparray_32", "csp")
        with self.assertRaisesRegex(Failed, "no such file"):
            capacitance.reported(Path("/nonexistent/capacitors.csv"), "caparray_32", "csp")


if __name__ == "__main__":
    unittest.main()

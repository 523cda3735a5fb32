import contextlib
import inspect
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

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


class Run(unittest.TestCase):
    """run and main on a small project root, with a stand-in for ngspice where one is needed."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "netlist").mkdir()
        (self.root / "netlist/caparray_32.spice").write_text(".subckt caparray_32 sump sumn csp cfp csn cfn vss\n.ends\n")
        (self.root / "benches").mkdir()
        shutil.copy(BENCHES / "capacitance.sp", self.root / "benches")
        self.options = {"root": self.root, "environment": {"PDK_ROOT": "/pdk"}}

    def tearDown(self):
        self.folder.cleanup()

    def stand_in(self, code):
        return (sys.executable, "-c", code)

    def fails(self, pattern, **options):
        options = self.options | options
        with self.assertRaisesRegex(Failed, pattern):
            capacitance.run("caparray_32", self.root / "run", **options)
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(capacitance.main(**options), 1)
        self.assertRegex(printed.getvalue(), f"^FAIL capacitance caparray_32 csp: .*{pattern}")

    def test_defaults_are_ngspice_for_600_s(self):
        parameters = inspect.signature(capacitance.run).parameters
        self.assertEqual(parameters["command"].default, ("ngspice",))
        self.assertEqual(parameters["timeout"].default, 600)

    def test_stand_in_passes_on_its_deck(self):
        (self.root / "build/report").mkdir(parents=True)
        (self.root / "build/report/capacitors.csv").write_text("cell,capacitor,units,femtofarads\ncaparray_32,csp,8,499.970\n")
        command = self.stand_in("print('csp_ff = 4.999700e+02')")
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(capacitance.main(command=command, **self.options), 0)
        self.assertEqual(printed.getvalue(), "capacitance caparray_32 csp: ngspice 499.97 fF, compiler 499.97 fF, +0.000 %\n")
        ran = self.root / "build/capacitance"
        self.assertIn("xarray sump sumn csp cfp csn cfn vss caparray_32", (ran / "capacitance.sp").read_text())
        self.assertEqual((ran / "models.spice").read_text(), ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n")

    def test_missing_netlist_fails(self):
        (self.root / "netlist/caparray_32.spice").unlink()
        self.fails("caparray_32.spice: no such file")

    def test_missing_deck_fails(self):
        (self.root / "benches/capacitance.sp").unlink()
        self.fails("capacitance.sp: no such file")

    def test_pdk_root_not_set_fails(self):
        for environment in ({}, {"PDK_ROOT": ""}):
            self.fails("PDK_ROOT is not set", environment=environment)

    def test_missing_ngspice_fails(self):
        self.fails("ngspice cannot be started", command=(str(self.root / "ngspice"),))

    def test_failing_ngspice_fails(self):
        self.fails("ngspice exited with 1", command=self.stand_in("import sys; sys.exit(1)"))

    def test_ngspice_past_its_time_out_fails(self):
        self.fails("ngspice did not finish in 0.5 s", command=self.stand_in("import time; time.sleep(30)"), timeout=0.5)


if __name__ == "__main__":
    unittest.main()

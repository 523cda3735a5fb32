import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from post_case import kit_run  # noqa: E402

# the trip points that doc/cells.rst gives at ss with vdd at 1.62 V, by temperature
DOCUMENTED_V = {-40: 0.724, 27: 0.747, 125: 0.777}
WIDE_V = {125: 0.763}
# the trip range at ss that the second design review computed
WINDOW_V = (0.54, 0.78)
TOLERANCE_V = 0.001


def trips(output):
    """The trip points of the cell and of the wider inverter by temperature, from ngspice's output. Each
    of the three temperatures must give both, in order."""
    found = {}
    for name in ("trip", "wide_trip"):
        pairs = re.findall(rf"^{name} (\S+) (\S+)\s*$", output, re.M)
        temperatures = [int(float(celsius)) for celsius, _ in pairs]
        if temperatures != list(DOCUMENTED_V):
            raise AssertionError(f"{name} is given at {temperatures}, not at {list(DOCUMENTED_V)}:\n{output[-2000:]}")
        found[name] = {int(float(celsius)): float(volts) for celsius, volts in pairs}
    return found["trip"], found["wide_trip"]


class Trip(unittest.TestCase):
    def test_trip_points_at_ss_lie_in_the_window(self):
        with tempfile.TemporaryDirectory() as folder:
            done = kit_run(folder, "tests/cases/sense_trip.sp", ("sense_inv",), corner="ss")
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        cell, wide = trips(done.stdout)
        print(f"\nsense_inv trip at ss: {', '.join(f'{volts:.3f} V at {celsius} C' for celsius, volts in cell.items())}")
        for celsius, documented in DOCUMENTED_V.items():
            self.assertAlmostEqual(cell[celsius], documented, delta=TOLERANCE_V)
            self.assertTrue(WINDOW_V[0] <= cell[celsius] <= WINDOW_V[1], cell[celsius])
        for celsius, documented in WIDE_V.items():
            self.assertAlmostEqual(wide[celsius], documented, delta=TOLERANCE_V)

    def test_a_missing_or_garbled_temperature_fails(self):
        good = "".join(f"trip {celsius} 0.7\nwide_trip {celsius} 0.7\n" for celsius in DOCUMENTED_V)
        self.assertEqual(trips(good)[0], {-40: 0.7, 27: 0.7, 125: 0.7})
        for output in (good.replace("trip 27 0.7\n", ""), good.replace("wide_trip 125 0.7\n", ""),
                       good.replace("trip -40 0.7", "trip -40 "), good.replace("trip 125", "trip 126")):
            with self.subTest(output=output):
                with self.assertRaises(AssertionError):
                    trips(output)


if __name__ == "__main__":
    unittest.main()

import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from post_case import kit_run  # noqa: E402

# the resistance at tt and 27 C that "Compiled cells" gives for the length in the source
DOCUMENTED_OHM = 10910.0


def hand_ohm(length, width=0.35, temperature=27.0):
    """res_high_po from the terms of the kit's continuous model at the typical corner: the body's
    sheet resistance over its effective length and width, and one head."""
    width_effective = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    body = 325.0 * (length + 0.247) / width_effective * (1 + 0.514e-3 * (temperature - 30.0))
    head = 345.8312 / (width_effective + 0.1558)
    return body + head


def simulated_ohm(folder):
    """ngspice's resistance of the committed rpoly_s1 at tt and 27 C."""
    done = kit_run(folder, "benches/rpoly.sp", ("rpoly_s1",))
    found = re.findall(r"^ohm = (\S+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise AssertionError(f"ngspice exited {done.returncode} with {len(found)} lines of ohm:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[0])


def source_length_um():
    """The length of rpoly_s1 that the compiler's source gives, in um."""
    found = re.findall(r'name: "rpoly_s1".*?length: ([\d_]+)', (ROOT / "src/clock/mod.rs").read_text())
    if len(found) != 1:
        raise AssertionError(f"src/clock/mod.rs gives {len(found)} lengths of rpoly_s1, not one")
    return int(found[0].replace("_", "")) / 1000


class Resistance(unittest.TestCase):
    def test_hand_terms_give_the_documented_figure(self):
        self.assertEqual(source_length_um(), 10.0)
        self.assertLess(abs(hand_ohm(source_length_um()) / DOCUMENTED_OHM - 1), 0.001)

    def test_simulation_agrees_with_the_documented_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            ohm = simulated_ohm(Path(folder))
        print(f"\nrpoly_s1: {ohm:.0f} ohm simulated at tt and 27 C, {DOCUMENTED_OHM:.0f} ohm in the cell's description")
        self.assertLess(abs(ohm / DOCUMENTED_OHM - 1), 0.01)


if __name__ == "__main__":
    unittest.main()

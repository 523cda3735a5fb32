import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from test_rpoly import DOCUMENTED_OHM  # noqa: E402

# gate capacitance of nfet_01v8 over its area, from the kit's toxe of 4.148 nm
COX_FF_PER_UM2 = 8.33
TOLERANCE = 0.10


def load_um2():
    """The gate area of rc_load that the compiler's source gives, in um2."""
    found = re.findall(r'GateLoad \{ name: "rc_load".*?width: ([\d_]+), length: ([\d_]+)', (ROOT / "src/clock/gates.rs").read_text())
    if len(found) != 1:
        raise AssertionError(f"src/clock/gates.rs gives {len(found)} sizes of rc_load, not one")
    width, length = (int(text.replace("_", "")) / 1000 for text in found[0])
    return width * length


def hand_ns():
    """0.69 RC of the documented resistor into the full gate capacitance of the load."""
    return 0.69 * DOCUMENTED_OHM * COX_FF_PER_UM2 * load_um2() * 1e-15 * 1e9


def simulated_ns(folder):
    """ngspice's 50 % delays of the committed rpoly_s1 into the committed rc_load, rising and falling."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set")
    for name in ("tests/cases/rc_section.sp", "netlist/rpoly_s1.spice", "netlist/rc_load.spice"):
        shutil.copy(ROOT / name, folder)
    (folder / "models.spice").write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    done = subprocess.run(["ngspice", "-b", "rc_section.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = {name: re.findall(rf"^{name} = (\S+)\s*$", done.stdout, re.M) for name in ("rise_ns", "fall_ns")}
    if done.returncode != 0 or any(len(values) != 1 for values in found.values()):
        raise AssertionError(f"ngspice exited {done.returncode} with {found}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found["rise_ns"][0]), float(found["fall_ns"][0])


class Section(unittest.TestCase):
    def test_hand_value_of_the_source_sizes(self):
        self.assertAlmostEqual(load_um2(), 6.006, places=3)
        self.assertAlmostEqual(hand_ns(), 0.377, places=3)

    def test_falling_delay_agrees_with_the_hand_value(self):
        """The gate is inverted at the start of a fall, so its capacitance is the oxide's there. A
        rise starts from an empty channel and is faster."""
        with tempfile.TemporaryDirectory() as folder:
            rise, fall = simulated_ns(Path(folder))
        print(f"\nRC section: {rise:.3f} ns rising and {fall:.3f} ns falling at tt and 27 C, 0.69 RC {hand_ns():.3f} ns")
        self.assertLess(abs(fall / hand_ns() - 1), TOLERANCE)
        self.assertLess(rise, fall)


if __name__ == "__main__":
    unittest.main()

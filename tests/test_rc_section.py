import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from post_case import kit_run  # noqa: E402
from test_rpoly import DOCUMENTED_OHM  # noqa: E402

# gate capacitance of nfet_01v8 over its area, from the kit's toxe of 4.148 nm
COX_FF_PER_UM2 = 8.33
TOLERANCE = 0.10
# the step of the section's deck and the kit's gate capacitance of rc_load at tt and 27 C, which
# doc/cells.rst gives
SWING_V, STEP_V = 1.8, 0.05
DOCUMENTED_FF = {0.0: 13.2, 0.9: 44.9, 1.8: 47.5}
CHARGE_TOLERANCE = 0.03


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
    done = kit_run(folder, "tests/cases/rc_section.sp", ("rpoly_s1", "rc_load"))
    found = {name: re.findall(rf"^{name} = (\S+)\s*$", done.stdout, re.M) for name in ("rise_ns", "fall_ns")}
    if done.returncode != 0 or any(len(values) != 1 for values in found.values()):
        raise AssertionError(f"ngspice exited {done.returncode} with {found}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found["rise_ns"][0]), float(found["fall_ns"][0])


def gate_ff(folder):
    """The kit's small-signal gate capacitance of the committed rc_load in fF, by gate voltage, from 0 V
    to 1.8 V in steps of 50 mV."""
    done = kit_run(folder, "tests/cases/rc_load_cv.sp", ("rc_load",))
    points = [(float(volts), float(femtofarads)) for volts, femtofarads in re.findall(r"^cv (\S+) (\S+)\s*$", done.stdout, re.M)]
    volts = [round(volts, 6) for volts, _ in points]
    if done.returncode != 0 or volts != [round(step * STEP_V, 6) for step in range(37)]:
        raise AssertionError(f"ngspice exited {done.returncode} with points at {volts}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return points


def charging_ns(points, start, end, swing=SWING_V):
    """The time that a step of swing through the documented resistor takes to move the gate from start
    to end, each instant at the small-signal capacitance of the gate's voltage: R C(V) dV over the
    resistor's voltage, summed by the trapezoid rule."""
    total = 0.0
    for (low, low_ff), (high, high_ff) in zip(points, points[1:]):
        if min(start, end) - 1e-9 <= low and high <= max(start, end) + 1e-9:
            across = (lambda volts: swing - volts) if end > start else (lambda volts: volts)
            total += (low_ff / across(low) + high_ff / across(high)) / 2 * (high - low)
    return DOCUMENTED_OHM * total * 1e-15 * 1e9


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

    def test_kit_gate_capacitance_at_three_voltages(self):
        with tempfile.TemporaryDirectory() as folder:
            points = dict(gate_ff(Path(folder)))
        print(f"\nrc_load gate at tt and 27 C: {points[0.0]:.1f} fF at 0 V, {points[0.9]:.1f} fF at 0.9 V, "
              f"{points[1.8]:.1f} fF at 1.8 V")
        for volts, documented in DOCUMENTED_FF.items():
            self.assertAlmostEqual(points[volts], documented, delta=0.05)

    def test_rising_and_falling_delays_agree_with_the_charge_of_the_gate(self):
        """The rise charges the gate from 0 V through depletion, where it holds about a quarter of its oxide's
        capacitance, and the fall starts from inversion, so each edge has its own hand value."""
        with tempfile.TemporaryDirectory() as folder:
            points = gate_ff(Path(folder))
            rise, fall = simulated_ns(Path(folder))
        hand_rise, hand_fall = charging_ns(points, 0.0, SWING_V / 2), charging_ns(points, SWING_V, SWING_V / 2)
        print(f"\nRC section: {rise:.3f} ns rising against {hand_rise:.3f} ns and {fall:.3f} ns falling against "
              f"{hand_fall:.3f} ns from the gate's charge")
        self.assertLess(abs(rise / hand_rise - 1), CHARGE_TOLERANCE)
        self.assertLess(abs(fall / hand_fall - 1), CHARGE_TOLERANCE)

    def test_charging_time_of_a_constant_capacitance_is_rc_ln_2(self):
        flat = [(step * STEP_V, 50.0) for step in range(37)]
        rc_ln_2 = DOCUMENTED_OHM * 50e-15 * 1e9 * math.log(2)
        # the trapezoid rule over 50 mV overstates the integral of 1/V by 0.03 % on either half
        self.assertAlmostEqual(charging_ns(flat, 0.0, 0.9), rc_ln_2, delta=rc_ln_2 * 1e-3)
        self.assertAlmostEqual(charging_ns(flat, 1.8, 0.9), rc_ln_2, delta=rc_ln_2 * 1e-3)

    def test_charging_time_reads_the_capacitance_of_its_own_half(self):
        low = [(step * STEP_V, 10.0 if step * STEP_V < 0.9 else 50.0) for step in range(37)]
        high = [(step * STEP_V, 50.0 if step * STEP_V < 0.9 else 10.0) for step in range(37)]
        self.assertLess(charging_ns(low, 0.0, 0.9), charging_ns(low, 1.8, 0.9) / 2)
        self.assertGreater(charging_ns(high, 0.0, 0.9), charging_ns(high, 1.8, 0.9) * 2)


if __name__ == "__main__":
    unittest.main()

import math
import os
import re
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import ron  # noqa: E402
import settling  # noqa: E402
from batch import Failed, at  # noqa: E402
from post_case import CommonFails, PostCase  # noqa: E402

VDDH_V, VCM_V = 3.0, 1.65
STEP_NS, STOP_NS = 0.01, 60.0
INPUT_NS, INPUT_EDGE_NS = 5.0, 0.01
MIDDLE_NS = INPUT_NS + INPUT_EDGE_NS / 2
TOP_NS, SAMPLE_NS, GATE_EDGE_NS = 55.0, 56.0, 0.5
BAND = 2.0 ** -13
# the sample switches' opening lifts the floating summing nodes far more than top does
FEEDTHROUGH_V = 0.2
TOLERANCE_NS = 1e-3
CAPACITOR_PF = 0.5
# the inputs that the two halves settle to in the bench
INPUTS_V = (1.4, 1.9)
HAND_PCT = 5.0


def ramp(time, start, width):
    """0 before start and 1 from start plus width on, or 0 throughout where start is None."""
    if start is None:
        return 0.0
    return min(max((time - start) / width, 0.0), 1.0)


def exponential(tau):
    return lambda time: math.exp(-time / tau)


def line(values):
    """A line as ngspice's wrdata writes it."""
    return "".join(f"{value: .10e} " for value in values) + "\n"


def header(names=settling.COLUMNS):
    return " " + " ".join(f"{name:<15}" for name in names) + "\n"


def waveforms(error=exponential(1.0), error_f=None, sense=1, step_v=1.0, top_mv=(0.0, 0.0), gates=(TOP_NS, SAMPLE_NS),
              vddh=VDDH_V):
    """Waveforms in wrdata's format. error gives the share of the step that the voltage across Cs, and
    across Cf unless error_f does, still lacks some ns after the input's middle. sense 1 steps the
    differential input up and -1 down. top_mv holds the common-mode and differential steps of the
    summing nodes over top's edge, and gates the times at which phi1 and phi1d begin to fall."""
    text = header()
    for index in range(round(STOP_NS / STEP_NS) + 1):
        time = index * STEP_NS
        step = sense * step_v
        difference = step * (ramp(time, INPUT_NS, INPUT_EDGE_NS) - 0.5)
        after = time - MIDDLE_NS
        across = [step * (0.5 - (1.0 if after < 0 else function(after))) for function in (error, error_f or error)]
        opening = ramp(time, gates[0], GATE_EDGE_NS)
        common = VCM_V + top_mv[0] * 1e-3 * opening + FEEDTHROUGH_V * ramp(time, gates[1], GATE_EDGE_NS)
        differential = top_mv[1] * 1e-3 * opening
        sump, sumn = common + differential / 2, common - differential / 2
        phi1, phi1d = (vddh * (1 - ramp(time, gate, GATE_EDGE_NS)) for gate in gates)
        bottoms = (sump + across[0] / 2, sump + across[1] / 2, sumn - across[0] / 2, sumn - across[1] / 2)
        inputs = (VCM_V + difference / 2, VCM_V - difference / 2)
        text += line((time * 1e-9, *inputs, phi1, phi1d, vddh, *bottoms, sump, sumn))
    return text


def settle_bound_ns():
    """The sign-off's bound on settle_ns, the 23 ns of phase 1 at 20 MHz."""
    rows = [row for row in tomllib.loads((ROOT / "signoff/mdac.toml").read_text())["spec"] if row["name"] == "settle"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise AssertionError(f"signoff/mdac.toml holds {len(rows)} settle rows, not one with a max")
    return rows[0]["max"]


def ringing(tau, period):
    return lambda time: math.exp(-time / tau) * math.cos(2 * math.pi * time / period)


def last_excursion(function, stop=STOP_NS, step=1e-5):
    """ns of the last time that |function| exceeds the band, on a fine grid."""
    return max(index * step for index in range(round(stop / step)) if abs(function(index * step)) > BAND)


class Case(PostCase):
    module = settling
    file = "settling.txt"
    names = ("settle_ns", "tau_ns", "top_step_mv", "top_charge_fc", "top_diff_mv")


class Settle(Case):
    def test_exponential_settles_in_tau_times_ln_8192(self):
        for tau in (0.5, 1.0, 1.32):
            with self.subTest(tau=tau):
                found = self.figures(self.write(waveforms(exponential(tau))))
                self.assertAlmostEqual(found["settle_ns"], tau * math.log(2 ** 13), delta=TOLERANCE_NS)
                self.assertAlmostEqual(found["tau_ns"], tau, delta=TOLERANCE_NS)

    def test_step_up_and_step_down_give_the_same_figures(self):
        up = self.figures(self.write(waveforms(exponential(1.2), sense=1), "up.txt"))
        down = self.figures(self.write(waveforms(exponential(1.2), sense=-1), "down.txt"))
        self.assertAlmostEqual(up["settle_ns"], down["settle_ns"], places=9)
        self.assertAlmostEqual(up["tau_ns"], down["tau_ns"], places=9)
        self.assertAlmostEqual(up["settle_ns"], 1.2 * math.log(2 ** 13), delta=TOLERANCE_NS)

    def test_excursion_just_outside_the_band_counts_and_just_inside_does_not(self):
        def bump(height):
            # a plateau of the error from 15 ns after the step, long after the exponential has settled,
            # falling from 16 ns over 1 ns, so that the samples around the band lie on one line
            return lambda time: math.exp(-time / 0.5) + height * BAND * (ramp(time, 14.0, 1.0) - ramp(time, 16.0, 1.0))

        outside = self.figures(self.write(waveforms(bump(1.01)), "outside.txt"))["settle_ns"]
        inside = self.figures(self.write(waveforms(bump(0.99)), "inside.txt"))["settle_ns"]
        self.assertAlmostEqual(outside, 16.0 + 0.01 / 1.01, delta=TOLERANCE_NS)
        self.assertAlmostEqual(inside, 0.5 * math.log(2 ** 13), delta=TOLERANCE_NS)

    def test_ringing_counts_its_last_excursion(self):
        error = ringing(1.0, 1.0)
        found = self.figures(self.write(waveforms(error)))
        self.assertAlmostEqual(found["settle_ns"], last_excursion(error), delta=TOLERANCE_NS)
        # the error first enters the band at a zero of the cosine, a quarter period after the step
        self.assertGreater(found["settle_ns"], 8.0)
        self.assertAlmostEqual(found["tau_ns"], 1.0, delta=0.1)

    def test_slower_capacitor_sets_the_figures(self):
        on_cs = self.figures(self.write(waveforms(exponential(1.2), exponential(1.0)), "cs.txt"))
        on_cf = self.figures(self.write(waveforms(exponential(1.0), exponential(1.2)), "cf.txt"))
        self.assertEqual(on_cs, on_cf)
        self.assertAlmostEqual(on_cs["settle_ns"], 1.2 * math.log(2 ** 13), delta=TOLERANCE_NS)
        self.assertAlmostEqual(on_cs["tau_ns"], 1.2, delta=TOLERANCE_NS)

    def test_settling_just_within_and_just_past_the_bound(self):
        bound = settle_bound_ns()
        for settle in (bound - 0.01, bound + 0.01):
            with self.subTest(settle=settle):
                found = self.figures(self.write(waveforms(exponential(settle / math.log(2 ** 13)))))
                self.assertAlmostEqual(found["settle_ns"], settle, delta=TOLERANCE_NS)
                self.assertEqual(found["settle_ns"] > bound, settle > bound)

    def test_signoff_folder_is_read(self):
        self.write(waveforms(exponential(0.8)))
        found = self.figures(environment={"SIGNOFF_DIR": str(self.dir)})
        self.assertAlmostEqual(found["settle_ns"], 0.8 * math.log(2 ** 13), delta=TOLERANCE_NS)


class Charge(Case):
    def test_steps_are_read_before_each_gate_moves(self):
        for top_mv in ((5.0, 0.3), (-4.0, -0.2)):
            with self.subTest(top_mv=top_mv):
                found = self.figures(self.write(waveforms(top_mv=top_mv)))
                self.assertAlmostEqual(found["top_step_mv"], top_mv[0], places=6)
                self.assertAlmostEqual(found["top_charge_fc"], top_mv[0] * settling.SUM_PF, places=6)
                self.assertAlmostEqual(found["top_diff_mv"], top_mv[1], places=6)

    def test_step_does_not_move_the_settling_figures(self):
        still = self.figures(self.write(waveforms(), "still.txt"))
        moved = self.figures(self.write(waveforms(top_mv=(5.0, 0.3)), "moved.txt"))
        self.assertEqual((still["settle_ns"], still["tau_ns"]), (moved["settle_ns"], moved["tau_ns"]))


class Fails(CommonFails, Case):
    def test_never_settling_fails(self):
        self.fails(self.write(waveforms(exponential(20.0))),
                   r"Cs leaves 2\^-13 of its step .* has not settled within the run")

    def test_drift_in_the_last_ns_fails(self):
        def drifting(time):
            return math.exp(-time) - 2e-5 * time

        self.fails(self.write(waveforms(drifting)), "has not settled within the run")

    def test_capacitor_that_does_not_follow_the_input_fails(self):
        self.fails(self.write(waveforms(error_f=lambda time: 1.0)), "the voltage across Cf moves by 0 V")

    def test_input_without_a_step_fails(self):
        self.fails(self.write(waveforms(step_v=0.0)), "the differential input moves by 0 V")

    def test_gate_that_never_falls_fails(self):
        self.fails(self.write(waveforms(gates=(None, SAMPLE_NS))), r"v\(phi1\) does not fall")
        self.fails(self.write(waveforms(gates=(TOP_NS, None))), r"v\(phi1d\) does not fall")

    def test_sample_switches_opening_first_fails(self):
        self.fails(self.write(waveforms(gates=(SAMPLE_NS, TOP_NS))), r"v\(phi1d\) is not high from the start to 56 ns")

    def test_garbled_line_fails(self):
        lines = waveforms().splitlines(keepends=True)
        for garbled in (" 1.0e-09 lots 0 3 3 3 1 1 1 1 1 1 \n", " 1.0e-09" + " 1.0" * 12 + " \n",
                        " 1.0e-09" + " 1.0" * 10 + " nan \n", "\n"):
            with self.subTest(garbled):
                self.fails(self.write("".join(lines[:100] + [garbled] + lines[100:])), "line 101 is not 12 numbers")

    def test_missing_trace_fails(self):
        lines = waveforms().splitlines()
        without_sumn = [header(settling.COLUMNS[:-1])] + [" ".join(text.split()[:-1]) + "\n" for text in lines[1:]]
        self.fails(self.write("".join(without_sumn)), r"no column v\(sumn\)")

    def test_time_running_back_fails(self):
        lines = waveforms().splitlines(keepends=True)
        self.fails(self.write("".join(lines[:200] + [lines[150]] + lines[200:])), "the time runs back at line 201")

    def test_supply_at_zero_fails(self):
        self.fails(self.write(waveforms(vddh=0.0)), r"v\(vddh\) falls to 0 V")


class HandCalculation(PostCase):
    """tau_ns of the committed netlist against the on-resistance of tg_s1 times the capacitance of the
    series path, a sample switch into its capacitor and the top switch into both capacitors of its
    half, with the kit's ss models at -40 C and vddh at 3.0 V. The schematic has neither wiring nor
    junction areas, so the sum of the two time constants holds within a few per cent."""

    module = settling
    file = "settling.txt"

    def environment(self, name):
        if not os.environ.get(name):
            self.fail(f"{name} is not set")
        return os.environ[name]

    def run_deck(self, deck, netlist):
        pdk = self.environment("PDK_ROOT")
        title, rest = (ROOT / deck).read_text().split("\n", 1)
        # the corner's vddh after the deck's default, as the sign-off places it
        rest = re.sub(r"\n\.end\s*$", f"\n.param vddh={VDDH_V:g}\n.end\n", rest)
        (self.dir / "run.sp").write_text(f"{title}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice ss\n"
                                         f".include {ROOT / netlist}\n.temp -40\n{rest}")
        self.ngspice("run.sp")

    def top_switches(self):
        """The number of tg_s1 between vcm and sump in stage1_core, which stand in parallel."""
        text = (ROOT / "netlist/stage1_core.spice").read_text().lower()
        body = re.search(r"^\.subckt stage1_core .*?^\.ends", text, re.M | re.S)
        self.assertIsNotNone(body, "no subcircuit stage1_core in the committed netlist")
        count = len(re.findall(r"^x\S+ vcm sump \S+ \S+ vddh vss tg_s1\s*$", body.group(0), re.M))
        self.assertGreater(count, 0, "no top switch between vcm and sump in stage1_core")
        return count

    def test_tau_agrees_with_the_on_resistance_of_the_series_path(self):
        self.run_deck("benches/ron.sp", "netlist/tg_s1.spice")
        ohms = {round(volts, 3): -ron.SENSE_V / amperes for volts, amperes in ron.sweep(self.dir / "ron.txt")}
        self.run_deck("benches/settling.sp", "netlist/stage1_core.spice")
        tau = dict(settling.figures(self.dir / "settling.txt"))["tau_ns"]
        switches = self.top_switches()
        # the slower half sets the tail, each sample switch at the input that it settles to and top at vcm
        top = ohms[VCM_V] / switches * 2 * CAPACITOR_PF * 1e-3
        hand = max(ohms[volts] * CAPACITOR_PF * 1e-3 for volts in INPUTS_V) + top
        at_vcm = ohms[VCM_V] * CAPACITOR_PF * 1e-3 + top
        print(f"\nstage1_core: tau_ns {tau:.4f} at ss and -40 C, hand {hand:.4f} ns, or {at_vcm:.4f} ns with every "
              f"switch at vcm, from {', '.join(f'{ohms[volts]:.1f}' for volts in (*INPUTS_V, VCM_V))} ohm at "
              f"{', '.join(f'{volts:g}' for volts in (*INPUTS_V, VCM_V))} V and {switches} tg_s1 at top")
        self.assertLess(abs(tau / hand - 1) * 100, HAND_PCT)


class Interpolation(unittest.TestCase):
    def test_a_time_between_samples_is_interpolated_and_a_sample_is_read_as_it_is(self):
        times, values = [0.0, 1.0, 3.0], [0.0, 2.0, 1.0]
        self.assertAlmostEqual(at(times, values, 0.5), 1.0)
        self.assertAlmostEqual(at(times, values, 2.0), 1.5)
        self.assertEqual([at(times, values, t) for t in times], values)

    def test_a_time_just_outside_the_run_fails(self):
        times, values = [0.0, 1.0], [0.0, 1.0]
        for time in (-1e-9, 1.0 + 1e-9):
            with self.assertRaisesRegex(Failed, "no sample at"):
                at(times, values, time)
        with self.assertRaisesRegex(Failed, "no sample at"):
            at([0.0], [0.0], 0.0)


if __name__ == "__main__":
    unittest.main()

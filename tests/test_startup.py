import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import clocks  # noqa: E402
import startup  # noqa: E402
from post_case import CommonFails, PostCase, header, sampled  # noqa: E402

VDDH_V = 3.3
STEP_NS, STOP_NS = 0.05, 12.0
# the full width of a rail's ramp, whose 10 % and 90 % crossings lie 0.02 ns inside each end
EDGE_NS = 0.2
INSIDE_NS = 0.1 * EDGE_NS
# ns at which each net's rails begin to fall from the state that .ic forces, and at which the released ones rise
FALLS_NS = {"phi1": 0.5, "phi1d": 1.5, "phi2": 0.5, "phi2d": 1.6, "phi2d_p": 1.6, "phi2d_z": 0.5, "phi2d_n": 0.5}
RISES_NS = {"phi2": 3.0, "phi2d": 3.2, "phi2d_p": 3.2}
# phase 1 is off at 1.68 ns and phase 2 at 1.78 ns, and phi2 begins to turn on at 3.02 ns
OVERLAP_NS, RELEASE_NS, LOW_NS = 1.68 - startup.START_NS, 3.02, 3.02 - 1.78
TOLERANCE_NS = 1e-6
OVERLAP_LIMIT_NS, LOW_LIMIT_NS = 8.0, 0.5





def schedule(falls=FALLS_NS, rises=RISES_NS):
    """The edges of each rail as [start, direction, width], every net starting on."""
    rails = {column: [] for column in clocks.COLUMNS[3:]}
    for times, direction in ((falls, clocks.FALL), (rises, clocks.RISE)):
        for net, start in times.items():
            rails[f"v({net})"].append([start, direction, EDGE_NS])
            rails[f"v({net}_b)"].append([start, -direction, EDGE_NS])
    return rails


def shift(rails, net, direction, by, sides=("", "_b")):
    """Moves the net's one edge in direction by some ns, on the rails given."""
    for side in sides:
        way = direction if side == "" else -direction
        found = [entry for entry in rails[f"v({net}{side})"] if entry[1] == way]
        assert len(found) == 1, (net, side, found)
        found[0][0] += by


def waveforms(rails=None, stop=STOP_NS, vddh=VDDH_V, columns=clocks.COLUMNS):
    """Waveforms in wrdata's format from the start, with samples on a grid and on every corner of a
    ramp, so that a crossing interpolated between them is exact."""
    rails = schedule() if rails is None else rails
    initial = {column: 0.0 if column.endswith("_b)") else 1.0 for column in rails}
    corners = [time for entries in rails.values() for start, _, width in entries for time in (start, start + width)]
    grid = [index * STEP_NS for index in range(round(stop / STEP_NS) + 1)]
    times = sorted({round(time, 9) for time in grid + corners if 0 <= time <= stop})
    return sampled(rails, initial, times, vddh, columns, lambda time: {clocks.CLOCK: 0.0, clocks.RAIL: vddh})


class Case(PostCase):
    module = startup
    file = "startup.txt"
    notes = r"^startup: release_ns is \w+ turning on\n"
    names = ("overlap_ns", "release_ns", "low_ns")

    def measured(self, rails, name=None, **options):
        return self.figures(self.write(waveforms(rails, **options), name))


class Defaults(Case):
    def test_construction_gives_its_figures(self):
        found = self.measured(schedule())
        self.assertAlmostEqual(found["overlap_ns"], OVERLAP_NS, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["release_ns"], RELEASE_NS, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["low_ns"], LOW_NS, delta=TOLERANCE_NS)
        self.assertIn("release_ns is phi2 turning on", self.written)

    def test_signoff_folder_is_read(self):
        self.write(waveforms())
        found = self.figures(environment={"SIGNOFF_DIR": str(self.dir)})
        self.assertAlmostEqual(found["overlap_ns"], OVERLAP_NS, delta=TOLERANCE_NS)


class Overlap(Case):
    def test_overlap_just_under_and_just_over_its_limit(self):
        # phase 1 is off 0.18 ns after its last edge begins, and phase 2 and the release follow it
        for overlap in (OVERLAP_LIMIT_NS - 0.001, OVERLAP_LIMIT_NS + 0.001):
            with self.subTest(overlap=overlap):
                off = startup.START_NS + overlap
                falls = {**FALLS_NS, "phi1d": off - 0.18, "phi2d": off - 0.08, "phi2d_p": off - 0.08}
                rises = {net: time + off for net, time in RISES_NS.items()}
                found = self.measured(schedule(falls, rises))
                self.assertAlmostEqual(found["overlap_ns"], overlap, delta=TOLERANCE_NS)
                self.assertEqual(found["overlap_ns"] > OVERLAP_LIMIT_NS, overlap > OVERLAP_LIMIT_NS)

    def test_first_group_off_ends_the_overlap_in_either_order(self):
        for first, second in ((2.0, 2.3), (2.3, 2.0)):
            with self.subTest(first=first):
                falls = {**FALLS_NS, "phi1d": first - 0.18, "phi2d": second - 0.18, "phi2d_p": second - 0.18}
                found = self.measured(schedule(falls))
                self.assertAlmostEqual(found["overlap_ns"], 2.0 - startup.START_NS, delta=TOLERANCE_NS)
                self.assertAlmostEqual(found["low_ns"], RELEASE_NS - 2.3, delta=TOLERANCE_NS)

    def test_complement_behind_its_true_rail_holds_the_overlap(self):
        # phase 1 is off at 2.68 ns and phase 2 at 2.08 ns, where phi2d_p_b rises through 90 %
        rails = schedule()
        shift(rails, "phi1d", clocks.FALL, 1.0)
        shift(rails, "phi2d_p", clocks.FALL, 0.3, sides=("_b",))
        found = self.measured(rails)
        self.assertAlmostEqual(found["overlap_ns"], 2.08 - startup.START_NS, delta=TOLERANCE_NS)

    def test_later_overlap_adds_to_the_start(self):
        # phi1 rises to half of vddh while phase 2 is on, crossing 10 % at 6.04 ns and back at 7.16 ns
        rails = schedule()
        rails["v(phi1)"] += [[6.0, 0.5, EDGE_NS], [7.0, -0.5, EDGE_NS]]
        found = self.measured(rails)
        self.assertAlmostEqual(found["overlap_ns"], OVERLAP_NS + 7.16 - 6.04, delta=TOLERANCE_NS)


class Release(Case):
    def test_earliest_net_to_turn_on_is_found_in_either_order(self):
        for first, second in (("phi2", "phi1"), ("phi1", "phi2")):
            with self.subTest(first=first):
                rises = {first: 3.0, second: 3.1}
                rails = schedule(rises=rises)
                found = self.measured(rails)
                self.assertAlmostEqual(found["release_ns"], 3.02, delta=TOLERANCE_NS)
                self.assertIn(f"release_ns is {first} turning on", self.written)

    def test_complement_ahead_of_its_true_rail_sets_the_release(self):
        rails = schedule()
        shift(rails, "phi2", clocks.RISE, -0.4, sides=("_b",))
        found = self.measured(rails)
        self.assertAlmostEqual(found["release_ns"], 2.62, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["low_ns"], 2.62 - 1.78, delta=TOLERANCE_NS)


class Low(Case):
    def test_low_just_under_and_just_over_half_a_ns(self):
        for low in (LOW_LIMIT_NS - 0.001, LOW_LIMIT_NS + 0.001):
            with self.subTest(low=low):
                rails = schedule()
                for net in RISES_NS:
                    shift(rails, net, clocks.RISE, low - LOW_NS)
                found = self.measured(rails)
                self.assertAlmostEqual(found["low_ns"], low, delta=TOLERANCE_NS)
                self.assertEqual(found["low_ns"] < LOW_LIMIT_NS, low < LOW_LIMIT_NS)

    def test_last_net_off_sets_the_low_time_in_either_order(self):
        for late, other in (("phi1d", "phi2d_p"), ("phi2d_p", "phi1d")):
            with self.subTest(late=late):
                rails = schedule()
                shift(rails, late, clocks.FALL, 0.6)
                shift(rails, other, clocks.FALL, 0.4)
                base = 1.5 if late == "phi1d" else 1.6
                found = self.measured(rails)
                self.assertAlmostEqual(found["low_ns"], RELEASE_NS - (base + 0.6 + 0.18), delta=TOLERANCE_NS)

    def test_net_still_on_at_the_release_gives_zero(self):
        # phi2d never falls, so it is still on when phi2 turns on again
        falls = {net: time for net, time in FALLS_NS.items() if net not in ("phi2d",)}
        rises = {"phi2": 3.0, "phi2d_p": 3.2}
        found = self.measured(schedule(falls, rises))
        self.assertEqual(found["low_ns"], 0.0)
        self.assertIn("low_ns is zero, as phi2d is still on when phi2 turns on", self.written)


class Fails(CommonFails, Case):
    def test_net_off_at_the_start_fails(self):
        rails = schedule()
        shift(rails, "phi2d_z", clocks.FALL, -0.5)
        self.fails(self.write(waveforms(rails)),
                   r"v\(phi2d_z\) is off at 0.2 ns, where the bench starts every phase on")

    def test_no_release_fails(self):
        self.fails(self.write(waveforms(schedule(rises={}))), "no phase turns on again in the run")

    def test_glitch_in_place_of_a_release_fails(self):
        rails = schedule(rises={})
        rails["v(phi2)"] += [[3.0, 0.5, EDGE_NS], [4.0, -0.5, EDGE_NS]]
        self.fails(self.write(waveforms(rails)),
                   r"v\(phi2\) turns on at 3.0400 ns and it is off again at 4.1600 ns before it is fully on")

    def test_run_that_ends_inside_the_release_fails(self):
        self.fails(self.write(waveforms(stop=3.1)), r"v\(phi2\) turns on at 3.0200 ns and the run ends before")

    def test_run_that_ends_before_the_count_fails(self):
        self.fails(self.write(waveforms(stop=0.1)), "the run ends at 0.1 ns, before the count starts at 0.2 ns")

    def test_garbled_line_fails(self):
        lines = waveforms().splitlines(keepends=True)
        for garbled in (" 1.0e-09 lots" + " 0" * 15 + " \n", " 1.0e-09" + " 1.0" * 15 + " nan \n", "\n"):
            with self.subTest(garbled):
                self.fails(self.write("".join(lines[:50] + [garbled] + lines[50:])), "line 51 is not 17 numbers")

    def test_missing_column_fails(self):
        lines = waveforms().splitlines()
        without = [header(clocks.COLUMNS[:-1])] + [" ".join(text.split()[:-1]) + "\n" for text in lines[1:]]
        self.fails(self.write("".join(without)), r"no column v\(phi2d_n_b\)")

    def test_header_alone_fails(self):
        self.fails(self.write(header(clocks.COLUMNS)), "0 samples, where a waveform has two at least")

    def test_supply_at_zero_fails(self):
        self.fails(self.write(waveforms(vddh=0.0)), r"v\(vddh\) falls to 0 V")


if __name__ == "__main__":
    unittest.main()

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import clocks  # noqa: E402
import transition  # noqa: E402
from post_case import CommonFails, PostCase, header, line, ramp, sampled  # noqa: E402

VDD_V, VDDH_V = 1.8, 3.3
STEP_NS, STOP_NS = 0.05, 14.0
# the full width of a rail's ramp, whose 10 % and 90 % crossings lie 0.02 ns inside each end
EDGE_NS = 0.2
# ns at which each net's rails begin to fall from the state at the start, and at which phase 2 is released
FALLS_NS = {"phi1": 0.5, "phi1d": 1.5, "phi2": 0.5, "phi2d": 1.6, "phi2d_p": 1.6, "phi2d_z": 0.5, "phi2d_n": 0.5}
RISES_NS = {"phi2": 3.0, "phi2d": 3.2, "phi2d_p": 3.2}
# clk rises from 6 ns and crosses vdd/2 at 6.05 ns, phase 2 is off at 7.68 ns and phase 1 turns on at 9.02 ns
CLOCK_NS = 6.0
CLOCK_EDGE_NS = 0.1
LATER_FALLS_NS = {"phi2": 6.5, "phi2d": 7.5, "phi2d_p": 7.5}
LATER_RISES_NS = {"phi1": 9.0, "phi1d": 9.2}
RELEASE_NS, OFF_NS, ON_NS = 3.02, 7.68, 9.02
# phase 1 is off at 1.68 ns, which ends the overlap of the start
START_OVERLAP_NS = 1.68
TOLERANCE_NS = 1e-6


def schedule(falls=FALLS_NS, rises=RISES_NS, later_falls=LATER_FALLS_NS, later_rises=LATER_RISES_NS):
    """The edges of each rail as [start, direction, width], every net starting on."""
    rails = {column: [] for column in clocks.COLUMNS[3:]}
    for times, direction in ((falls, clocks.FALL), (rises, clocks.RISE), (later_falls, clocks.FALL),
                             (later_rises, clocks.RISE)):
        for net, start in times.items():
            rails[f"v({net})"].append([start, direction, EDGE_NS])
            rails[f"v({net}_b)"].append([start, -direction, EDGE_NS])
    return rails


def pulse(rails, column, start, share, hold=0.5):
    """Moves the rail by a share of vddh from start and back after hold."""
    rails[column] += [[start, share, EDGE_NS], [start + hold, -share, EDGE_NS]]


def switch(rails, net, start, direction):
    """Adds an edge of the net from start, its complement moving the other way."""
    rails[f"v({net})"].append([start, direction, EDGE_NS])
    rails[f"v({net}_b)"].append([start, -direction, EDGE_NS])


def waveforms(rails=None, stop=STOP_NS, initial=None, clock=(CLOCK_NS,)):
    """Waveforms in wrdata's format from the start, with samples on a grid and on every corner of a
    ramp, so that a crossing interpolated between them is exact. clk starts low and moves at each time
    in clock."""
    rails = schedule() if rails is None else rails
    shares = {column: 0.0 if column.endswith("_b)") else 1.0 for column in rails}
    shares.update(initial or {})
    corners = [time for entries in rails.values() for start, _, width in entries for time in (start, start + width)]
    corners += [time for edge in clock for time in (edge, edge + CLOCK_EDGE_NS)]
    grid = [index * STEP_NS for index in range(round(stop / STEP_NS) + 1)]
    times = sorted({round(time, 9) for time in grid + corners if 0 <= time <= stop})

    def clk(time):
        return VDD_V * sum((-1) ** index * ramp(time, edge, CLOCK_EDGE_NS) for index, edge in enumerate(clock))

    return sampled(rails, shares, times, VDDH_V, clocks.COLUMNS,
                   lambda time: {clocks.CLOCK: clk(time), clocks.RAIL: VDDH_V})


class Case(PostCase):
    module = transition
    file = "transition.txt"
    notes = r"^transition: the count starts .*\ntransition: overlap_after_ns .*\ntransition: runts .*\n$"
    names = ("overlap_after_ns", "runts")
    option = "--from=release"

    def measure(self, *arguments, environment=None):
        return super().measure(self.option, *arguments, environment=environment)

    def measured(self, rails=None, **options):
        return self.figures(self.write(waveforms(rails, **options)))


class Defaults(Case):
    def test_construction_gives_no_overlap_and_no_runt(self):
        found = self.measured()
        self.assertEqual(found, {"overlap_after_ns": 0.0, "runts": 0.0})
        self.assertIn("the count starts at 3.0200 ns, where phi2 turns on", self.written)
        self.assertIn("overlap_after_ns is zero", self.written)
        self.assertIn("runts is zero", self.written)

    def test_signoff_folder_is_read(self):
        self.write(waveforms())
        found = self.figures(environment={"SIGNOFF_DIR": str(self.dir)})
        self.assertEqual(found["runts"], 0.0)


class Overlap(Case):
    def test_overlap_of_a_small_time_and_of_none(self):
        # phi1 turns on 0.02 ns into its ramp, against phase 2 off at 7.68 ns
        for overlap in (0.001, -0.001):
            with self.subTest(overlap=overlap):
                rises = {**LATER_RISES_NS, "phi1": OFF_NS - overlap - 0.02}
                found = self.measured(schedule(later_rises=rises))
                self.assertAlmostEqual(found["overlap_after_ns"], max(overlap, 0.0), delta=TOLERANCE_NS)
                self.assertEqual(found["overlap_after_ns"] > 0, overlap > 0)

    def test_overlap_before_the_release_is_left_out(self):
        found = self.measured(schedule(falls={**FALLS_NS, "phi1d": 2.5}))
        self.assertEqual(found["overlap_after_ns"], 0.0)

    def test_overlap_in_flight_at_the_release_is_counted_from_it(self):
        # phi1d is off at 3.68 ns, after phi2 turns on
        found = self.measured(schedule(falls={**FALLS_NS, "phi1d": 3.5}))
        self.assertAlmostEqual(found["overlap_after_ns"], 3.68 - RELEASE_NS, delta=TOLERANCE_NS)

    def test_longest_stretch_is_named_in_either_order(self):
        # a rise of half vddh is on from 0.04 ns into its ramp until 0.16 ns into its fall
        for short, long in (("phi1", "phi1d"), ("phi1d", "phi1")):
            with self.subTest(long=long):
                rails = schedule()
                pulse(rails, f"v({short})", 4.0, 0.5, hold=0.3)
                pulse(rails, f"v({long})", 5.0, 0.5, hold=0.6)
                found = self.measured(rails)
                self.assertAlmostEqual(found["overlap_after_ns"], 0.42 + 0.72, delta=TOLERANCE_NS)
                self.assertIn(f"overlap_after_ns is longest from 5.0400 to 5.7600 ns, where {long} and phi2 "
                              "conduct together", self.written)


class Runts(Case):
    def test_rail_that_just_leaves_its_level_is_a_runt(self):
        # phi2d_z and phi1_b are low and phi1 and phi2d_z_b high when the rails move at 11 ns
        for column, share, runts in (("v(phi2d_z)", 0.051, 1), ("v(phi2d_z)", 0.049, 0),
                                     ("v(phi1_b)", 0.051, 1), ("v(phi1_b)", 0.049, 0),
                                     ("v(phi1)", -0.051, 1), ("v(phi1)", -0.049, 0),
                                     ("v(phi2d_z_b)", -0.051, 1), ("v(phi2d_z_b)", -0.049, 0)):
            with self.subTest(column=column, share=share):
                rails = schedule()
                pulse(rails, column, 11.0, share)
                found = self.measured(rails)
                self.assertEqual(found["runts"], runts)
                if runts:
                    mark, reach = (5, 5.1) if share > 0 else (95, 94.9)
                    self.assertIn(f"runts are worst at {column}, which leaves {mark} % of vddh at 11.1961 ns, "
                                  f"reaches {reach} % and returns at 11.5039 ns\n", self.written)

    def test_rail_that_just_fails_to_reach_the_other_level_is_a_runt(self):
        for column, share, words in (("v(phi2d_z)", 0.899, "5 % of vddh at 11.0111 ns, reaches 89.9 %"),
                                     ("v(phi1)", -0.899, "95 % of vddh at 11.0111 ns, reaches 10.1 %")):
            with self.subTest(column=column):
                rails = schedule()
                pulse(rails, column, 11.0, share)
                found = self.measured(rails)
                self.assertEqual(found["runts"], 1)
                self.assertIn(f"runts are worst at {column}, which leaves {words} and returns at 11.6889 ns\n",
                              self.written)

    def test_rail_that_reaches_the_other_level_pairs_with_its_complement(self):
        # a rail that just reaches the other level is a runt of its own only where its complement holds
        for share, moves, runts in ((0.901, False, 1), (0.901, True, 0), (0.899, True, 2)):
            with self.subTest(share=share, moves=moves):
                rails = schedule()
                pulse(rails, "v(phi2d_z)", 11.0, share)
                if moves:
                    pulse(rails, "v(phi2d_z_b)", 11.0, -1.0)
                found = self.measured(rails)
                self.assertEqual(found["runts"], runts)
                if not moves:
                    self.assertIn("while v(phi2d_z_b) does not switch", self.written)

    def test_swing_with_its_complement_is_no_runt(self):
        # phi1 is on and phi2d_n off, and each swings fully for 1.5 ns from 11 ns with edges of 0.9 ns
        for net, direction in (("phi1", clocks.FALL), ("phi2d_n", clocks.RISE)):
            for skew in (None, -0.3, 0.0, 0.3):
                with self.subTest(net=net, skew=skew):
                    rails = schedule()
                    rails[f"v({net})"] += [[11.0, direction, 0.9], [12.5, -direction, 0.9]]
                    if skew is not None:
                        rails[f"v({net}_b)"] += [[11.0 + skew, -direction, 0.9], [12.5 + skew, direction, 0.9]]
                    found = self.measured(rails)
                    self.assertEqual(found["runts"], 1 if skew is None else 0)
                    if skew is None:
                        mark, reach = (95, 0.0) if direction == clocks.FALL else (5, 100.0)
                        self.assertIn(f"runts are worst at v({net}), which leaves {mark} % of vddh at 11.0450 ns, "
                                      f"reaches {reach} % and returns at 13.3100 ns, while v({net}_b) does not "
                                      "switch", self.written)

    def test_swing_back_that_ends_a_runt_opens_no_other(self):
        rails = schedule()
        pulse(rails, "v(phi2d_n)", 10.0, 1.0)
        pulse(rails, "v(phi2d_n)", 11.5, 1.0)
        self.assertEqual(self.measured(rails)["runts"], 2)

    def test_complement_pairs_from_one_ns_before_the_swing(self):
        # phi1 leaves 95 % at 11.01 ns and is back at 12.68 ns, and phi1_b reaches 90 % at its start + 0.18 ns
        for early, runts in ((0.999, 0), (1.001, 1)):
            with self.subTest(early=early):
                rails = schedule()
                rails["v(phi1)"] += [[11.0, clocks.FALL, EDGE_NS], [12.5, clocks.RISE, EDGE_NS]]
                rails["v(phi1_b)"] += [[11.01 - early - 0.18, clocks.RISE, EDGE_NS], [13.7, clocks.FALL, EDGE_NS]]
                self.assertEqual(self.measured(rails)["runts"], runts)

    def test_rail_that_falls_back_through_the_level_it_reached_is_a_runt(self):
        # phi1 reaches 90 % at 9.1941 ns, falls back to 85 % and is within 5 % of vddh again at 9.5333 ns
        rails = schedule()
        pulse(rails, "v(phi1)", 9.1, -0.15, hold=0.3)
        found = self.measured(rails)
        self.assertEqual(found["runts"], 1)
        self.assertIn("runts are worst at v(phi1), which leaves 90 % of vddh at 9.2333 ns, reaches 85.0 % and "
                      "returns at 9.5333 ns\n", self.written)

    def test_deepest_runt_is_named_in_either_order(self):
        for shallow, deep in (("v(phi2d_z)", "v(phi2d_n)"), ("v(phi2d_n)", "v(phi2d_z)")):
            with self.subTest(deep=deep):
                rails = schedule()
                pulse(rails, shallow, 10.0, 0.5)
                pulse(rails, deep, 11.0, 0.7)
                found = self.measured(rails)
                self.assertEqual(found["runts"], 2)
                self.assertRegex(self.written, rf"runts are worst at {deep.replace('(', '[(]').replace(')', '[)]')}, "
                                 r"which leaves 5 % of vddh at 11.0143 ns, reaches 70.0 % and returns at 11.6857 ns")

    def test_deepest_of_runts_of_either_kind_is_named_in_either_order(self):
        # a swing of 0.95 of vddh reaches the other level and falls back through it
        for shallow, deep, share in (("v(phi2d_z)", "v(phi2d_n)", 0.7), ("v(phi2d_n)", "v(phi2d_z)", 0.7),
                                     ("v(phi2d_z)", "v(phi2d_n)", 0.95), ("v(phi2d_n)", "v(phi2d_z)", 0.95)):
            with self.subTest(deep=deep, share=share):
                rails = schedule()
                pulse(rails, shallow, 10.0, share)
                pulse(rails, deep, 11.0, 1.0)
                found = self.measured(rails)
                self.assertEqual(found["runts"], 2)
                self.assertIn(f"runts are worst at {deep}, which leaves 5 % of vddh at 11.0100 ns, reaches 100.0 % "
                              f"and returns at 11.6800 ns, while {deep[:-1]}_b) does not switch", self.written)

    def test_runt_that_returns_before_the_release_is_left_out(self):
        # phi1d is still on from the start, so its dip neither turns it off nor sets the release
        rails = schedule()
        pulse(rails, "v(phi1d)", 0.8, -0.3, hold=0.2)
        self.assertEqual(self.measured(rails)["runts"], 0)

    def test_runt_that_sets_the_release_is_counted(self):
        rails = schedule()
        pulse(rails, "v(phi2d_z_b)", 2.9, -0.3, hold=0.4)
        found = self.measured(rails)
        self.assertEqual(found["runts"], 1)
        self.assertIn("the count starts at 2.9667 ns, where phi2d_z turns on", self.written)


class Start(Case):
    option = "--from=start"
    notes = (r"^transition: the count starts .*\ntransition: overlap_after_ns .*\ntransition: runts .*\n"
             r"(transition: missed .*\n)+$")
    names = ("overlap_after_ns", "runts", "missed")

    def test_whole_run_is_counted(self):
        rails = schedule()
        pulse(rails, "v(phi1d)", 0.8, -0.3, hold=0.2)
        found = self.measured(rails)
        self.assertAlmostEqual(found["overlap_after_ns"], START_OVERLAP_NS, delta=TOLERANCE_NS)
        self.assertEqual(found["runts"], 1)
        self.assertIn("the count starts where the run is written, at 0 ns", self.written)

    def test_run_written_from_a_later_time_is_counted_from_its_first_sample(self):
        lines = waveforms().splitlines(keepends=True)
        # the first sample after the header is at 2.5 ns, where every phase is off
        found = self.figures(self.write(lines[0] + "".join(lines[51:])))
        self.assertEqual(found, {"overlap_after_ns": 0.0, "runts": 0.0, "missed": 0.0})
        self.assertIn("the count starts where the run is written, at 2.5 ns", self.written)

    def test_run_of_one_instant_fails(self):
        sample = [0.0] * len(clocks.COLUMNS)
        sample[clocks.COLUMNS.index(clocks.RAIL)] = VDDH_V
        path = self.write(header(clocks.COLUMNS) + line(sample) * 2)
        code, out, err = self.measure(path)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("the run starts and ends at 0 ns", err)


class Missed(Case):
    option, notes, names = Start.option, Start.notes, Start.names
    # clk is high for 1 ns and crosses vdd/2 at 6.05 and 7.05 ns
    PULSE = (CLOCK_NS, 7.0)

    def stretched(self, rise=9.0):
        """Phase 1 turning on from rise for the high pulse, and phase 2 again for the low time after it."""
        rails = schedule(later_rises={"phi1": rise, "phi1d": rise + 0.2})
        for net, start, direction in (("phi1", rise + 2.5, clocks.FALL), ("phi1d", rise + 3.5, clocks.FALL),
                                      ("phi2", rise + 5.5, clocks.RISE), ("phi2d", rise + 5.7, clocks.RISE),
                                      ("phi2d_p", rise + 5.7, clocks.RISE)):
            switch(rails, net, start, direction)
        return rails

    def test_stretched_high_pulse_is_followed(self):
        found = self.measured(self.stretched(), stop=20.0, clock=self.PULSE)
        self.assertEqual(found, {"overlap_after_ns": START_OVERLAP_NS, "runts": 0.0, "missed": 0.0})
        self.assertIn("missed is zero", self.written)

    def test_turn_on_just_after_the_half_period_and_its_allowance(self):
        # phi1 is fully on 0.18 ns into its ramp, against 7.05 + 5 ns
        for late, missed in ((-0.01, 0), (0.01, 1)):
            with self.subTest(late=late):
                rise = 7.05 + transition.FOLLOW_NS + late - 0.18
                found = self.measured(self.stretched(rise), stop=22.0, clock=self.PULSE)
                self.assertEqual(found["missed"], missed)
                if missed:
                    self.assertIn("missed counts clk high from 6.0500 to 7.0500 ns, where phi1 makes no full "
                                  "turn-on of its own by 12.0500 ns\n", self.written)

    def test_turn_on_just_before_the_half_period_is_not_its_own(self):
        # phi1 turns on around clk's rise, and it stays on through a low pulse, which misses two half periods
        for early, missed in ((0.01, 1), (-0.01, 0)):
            with self.subTest(early=early):
                rails = schedule(later_rises={"phi1": 6.05 - early - 0.18, "phi1d": 6.5})
                found = self.measured(rails, stop=16.0, clock=(CLOCK_NS, 11.0, 12.0))
                self.assertEqual(found["missed"], 2 + missed)
                self.assertIn("missed counts clk low from 11.0500 to 12.0500 ns", self.written)
                self.assertEqual("clk high from 6.0500" in self.written, bool(missed))

    def test_high_pulse_that_phase_1_ignores_is_missed(self):
        # phase 2 turns fully off and on again, or stays on through the pulse
        dipped = schedule(later_rises={})
        for net, start in (("phi2", 9.0), ("phi2d", 9.2), ("phi2d_p", 9.2)):
            switch(dipped, net, start, clocks.RISE)
        for rails, missed in ((dipped, 1), (schedule(later_falls={}, later_rises={}), 2)):
            with self.subTest(missed=missed):
                found = self.measured(rails, clock=self.PULSE)
                self.assertEqual(found["missed"], missed)
                self.assertIn("missed counts clk high from 6.0500 to 7.0500 ns, where phi1 makes no full turn-on of "
                              "its own by 12.0500 ns\n", self.written)
                self.assertEqual("missed counts clk low from 7.0500 to 14.0000 ns, where phi2 makes no full turn-on "
                                 "of its own by 14.0000 ns\n" in self.written, missed == 2)

    def test_low_pulse_that_phase_2_ignores_is_missed(self):
        # phase 1 turns fully off and on again, or stays on through the pulse
        dipped = schedule()
        switch(dipped, "phi1", 11.5, clocks.FALL)
        switch(dipped, "phi1", 13.0, clocks.RISE)
        for rails, missed in ((dipped, 1), (schedule(), 2)):
            with self.subTest(missed=missed):
                found = self.measured(rails, stop=18.0, clock=(CLOCK_NS, 11.0, 12.0))
                self.assertEqual(found["missed"], missed)
                self.assertIn("missed counts clk low from 11.0500 to 12.0500 ns, where phi2 makes no full turn-on of "
                              "its own by 17.0500 ns\n", self.written)
                self.assertEqual("clk high from 12.0500" in self.written, missed == 2)

    def test_dip_that_recovers_makes_no_turn_on(self):
        # phi1 falls to 50 % of vddh during the low pulse and recovers
        rails = schedule()
        pulse(rails, "v(phi1)", 11.5, -0.5)
        pulse(rails, "v(phi1_b)", 11.5, 0.5)
        found = self.measured(rails, stop=18.0, clock=(CLOCK_NS, 11.0, 12.0))
        self.assertEqual(found["missed"], 2)

    def test_garbled_line_fails(self):
        lines = waveforms().splitlines(keepends=True)
        path = self.write("".join(lines[:50] + [" 1.0e-09 lots" + " 0" * 15 + " \n"] + lines[50:]))
        code, out, err = self.measure(path)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("line 51 is not 17 numbers", err)

    def test_clk_that_never_crosses_fails(self):
        columns = clocks.table(self.write(waveforms(clock=())))
        with self.assertRaisesRegex(transition.Failed, r"v\(clk\) never crosses 0 V in the run"):
            transition.missed(self.dir / self.file, columns)


class Fails(CommonFails, Case):
    def test_missing_or_unknown_option_fails(self):
        path = self.write(waveforms())
        for arguments in ((path,), ("--from=end", path), ("--from=start", "--from=release", path)):
            with self.subTest(arguments=arguments):
                code, out, err = PostCase.measure(self, *arguments)
                self.assertEqual((code, out), (1, ""))
                self.assertRegex(err, r"^FAIL transition: .* given, where --from=release or --from=start "
                                      r"is expected\n$")

    def test_no_release_fails(self):
        rails = schedule(rises={}, later_falls={}, later_rises={})
        self.fails(self.write(waveforms(rails)), "no phase turns on again in the run")

    def test_rail_between_its_levels_at_the_start_fails(self):
        rails = schedule()
        rails["v(phi2d_z)"] = [[0.5, -0.5, EDGE_NS]]
        self.fails(self.write(waveforms(rails, initial={"v(phi2d_z)": 0.5})),
                   r"v\(phi2d_z\) is at 50 % of vddh at 0 ns, where the run starts, between its levels")

    def test_rail_away_from_its_rail_at_the_start_fails(self):
        for column, share, words in (("v(phi2d_z)", 0.051, "5.1 %"), ("v(phi2d_z_b)", 0.949, "94.9 %")):
            with self.subTest(column=column):
                path = self.write(waveforms(initial={column: share}))
                self.fails(path, rf"{re.escape(column)} is at {words} of vddh at 0 ns, where the run starts, "
                                 "more than 5 % from its rail")
        for column, share in (("v(phi2d_z)", 0.049), ("v(phi2d_z_b)", 0.951)):
            with self.subTest(column=column):
                self.assertEqual(self.measured(initial={column: share})["runts"], 0)

    def test_run_that_ends_away_from_a_rail_fails(self):
        rails = schedule()
        pulse(rails, "v(phi2d_z)", 13.0, 0.07, hold=5.0)
        self.fails(self.write(waveforms(rails)), r"v\(phi2d_z\) leaves 5 % of vddh at 13.1429 ns and the run ends "
                                                 "before it returns or reaches the other level")

    def test_run_that_ends_between_levels_fails(self):
        self.fails(self.write(waveforms(stop=9.1)), r"v\(phi1\) is at 50 % of vddh where the run ends at 9.1 ns")

    def test_phase_not_on_at_the_end_fails(self):
        rails = schedule(later_rises={"phi1d": 9.2})
        self.fails(self.write(waveforms(rails)), "phi1 is not fully on where the run ends at 14 ns with clk high")

    def test_other_group_not_off_at_the_end_fails(self):
        rails = schedule(later_falls={"phi2": 6.5, "phi2d_p": 7.5})
        self.fails(self.write(waveforms(rails)), "phi2d is not fully off where the run ends at 14 ns with clk high")

    def test_clk_that_never_moves_fails(self):
        self.fails(self.write(waveforms(clock=())), r"v\(clk\) stays at 0 V in the run")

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


if __name__ == "__main__":
    unittest.main()

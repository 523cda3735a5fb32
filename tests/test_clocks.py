import shutil
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import clocks  # noqa: E402
from post_case import CommonFails, PostCase, header, ramp, sampled  # noqa: E402

VDD_V, VDDH_V = 1.8, 3.3
STEP_NS, STOP_NS = 0.1, 160.0
# the run starts in phase 1 after start-up and holds three periods of 50 ns with d at +1, 0 and -1
FALLS_NS, RISES_NS = (25.0, 75.0, 125.0), (50.0, 100.0, 150.0)
SELECTED = ("phi2d_p", "phi2d_z", "phi2d_n")
CLOCK_EDGE_NS = 0.1
# the full width of a gate's ramp, of which 10 to 90 % is 0.4 ns
EDGE_NS = 0.5
# ns from clk's edge to the start of each gate's ramp, so that every gap and advance is 0.6 ns
AFTER_FALL_NS = {"phi1": 1.0, "phi1d": 2.0, "phi2": 3.0, "phi2d": 4.0, "phi2d_p": 4.0, "phi2d_z": 4.0, "phi2d_n": 4.0}
AFTER_RISE_NS = {"phi2": 1.0, "phi2d": 2.0, "phi2d_p": 2.0, "phi2d_z": 2.0, "phi2d_n": 2.0, "phi1": 3.0, "phi1d": 4.0}
DEFAULT_NS = 0.6
TOLERANCE_NS = 1e-6
GAP_LIMIT_NS, ADVANCE_LIMIT_NS, EDGE_LIMIT_NS, SKEW_LIMIT_NS = 0.5, 0.1, 1.0, 0.1
SKEWS = ("skew_phi1_ns", "skew_phi1d_ns", "skew_phi2_ns", "skew_phi2d_ns", "skew_phi2d_p_ns", "skew_phi2d_z_ns",
         "skew_phi2d_n_ns")
MEAS_PCT = 1.0





def schedule(selected=SELECTED):
    """The edges of each gate rail as [start, direction, width], with the gated net that each period
    selects, or None for none."""
    rails = {column: [] for column in clocks.COLUMNS[3:]}
    for fall, rise, chosen in zip(FALLS_NS, RISES_NS, selected):
        for clock, delays in ((fall, AFTER_FALL_NS), (rise, AFTER_RISE_NS)):
            for net, delay in delays.items():
                if net in clocks.GATED and net != chosen:
                    continue
                falls = (net in clocks.PHASE_1) == (clock in FALLS_NS)
                direction = clocks.FALL if falls else clocks.RISE
                rails[f"v({net})"].append([clock + delay, direction, EDGE_NS])
                rails[f"v({net}_b)"].append([clock + delay, -direction, EDGE_NS])
    return rails


def edge(rails, column, clock):
    """The one edge of a rail that follows the clk edge at clock."""
    found = [entry for entry in rails[column] if clock < entry[0] < clock + 10.0]
    assert len(found) == 1, (column, clock, found)
    return found[0]


def shift(rails, net, clock, by, sides=("", "_b")):
    """Moves the net's edge after the clk edge at clock by some ns, on the rails given."""
    for side in sides:
        edge(rails, f"v({net}{side})", clock)[0] += by


def drop(rails, net, clock, sides=("", "_b")):
    for side in sides:
        rails[f"v({net}{side})"].remove(edge(rails, f"v({net}{side})", clock))


def waveforms(rails=None, stop=STOP_NS, vddh=VDDH_V, clock=True, columns=clocks.COLUMNS):
    """Waveforms in wrdata's format, from the run's start in phase 1 with clk high. The samples fall on
    a grid and on every corner of a ramp, as ngspice's breakpoints do, so that a crossing interpolated
    between them is exact."""
    rails = schedule() if rails is None else rails
    initial = {column: float((column.startswith("v(phi1") and not column.endswith("_b)"))
                             or (column.startswith("v(phi2") and column.endswith("_b)"))) for column in rails}
    corners = [time for entries in rails.values() for start, _, width in entries for time in (start, start + width)]
    corners += [time for start in FALLS_NS + RISES_NS for time in (start, start + CLOCK_EDGE_NS)]
    grid = [index * STEP_NS for index in range(round(stop / STEP_NS) + 1)]
    times = sorted({round(time, 9) for time in grid + corners if time <= stop})

    def fixed(time):
        high = 1.0 - sum(ramp(time, fall, CLOCK_EDGE_NS) for fall in FALLS_NS)
        high += sum(ramp(time, rise, CLOCK_EDGE_NS) for rise in RISES_NS)
        return {clocks.CLOCK: VDD_V * (high if clock else 1.0), clocks.RAIL: vddh}

    return sampled(rails, initial, times, vddh, columns, fixed)


class Case(PostCase):
    module = clocks
    file = "clocks.txt"
    notes = (r"^clocks: gap_ns runs .*\nclocks: advance_ns runs .*\nclocks: edge_ns is .*\n"
             + "".join(rf"clocks: {name} is .*\n" for name in SKEWS) + "$")
    names = ("gap_ns", "gap_at_ns", "advance_ns", "advance_at_ns", "edge_ns", "edge_at_ns", *SKEWS)

    def measured(self, rails, name=None, **options):
        return self.figures(self.write(waveforms(rails, **options), name))


class Defaults(Case):
    def test_even_timing_gives_the_construction(self):
        found = self.measured(schedule())
        self.assertAlmostEqual(found["gap_ns"], DEFAULT_NS, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["advance_ns"], DEFAULT_NS, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["edge_ns"], 0.8 * EDGE_NS, delta=TOLERANCE_NS)
        for name in SKEWS:
            self.assertAlmostEqual(found[name], 0.0, delta=TOLERANCE_NS)

    def test_signoff_folder_is_read(self):
        self.write(waveforms())
        found = self.figures(environment={"SIGNOFF_DIR": str(self.dir)})
        self.assertAlmostEqual(found["gap_ns"], DEFAULT_NS, delta=TOLERANCE_NS)


class Gap(Case):
    def test_gap_just_under_and_just_over_half_a_ns(self):
        # phi1d is off at 77.45 ns, where its ramp from 77 ns crosses 10 %
        for gap in (0.499, 0.501):
            with self.subTest(gap=gap):
                rails = schedule()
                shift(rails, "phi2", FALLS_NS[1], gap - DEFAULT_NS)
                found = self.measured(rails)
                self.assertAlmostEqual(found["gap_ns"], gap, delta=TOLERANCE_NS)
                self.assertEqual(found["gap_ns"] < GAP_LIMIT_NS, gap < GAP_LIMIT_NS)
                self.assertAlmostEqual(found["gap_at_ns"], 77.45, delta=TOLERANCE_NS)
                self.assertRegex(self.written, r"from phi1d off, where .* at 77.4500 ns, to phi2 on")

    def test_least_gap_is_found_in_either_order(self):
        # at 25 ns phi1d closes before phi2 opens, and at 100 ns phi2d before phi1
        def timed(first, second):
            rails = schedule()
            shift(rails, "phi2", FALLS_NS[0], first - DEFAULT_NS)
            shift(rails, "phi1", RISES_NS[1], second - DEFAULT_NS)
            return self.measured(rails, f"{first}_{second}.txt")

        early, late = timed(0.45, 0.55), timed(0.55, 0.45)
        self.assertAlmostEqual(early["gap_ns"], 0.45, delta=TOLERANCE_NS)
        self.assertAlmostEqual(late["gap_ns"], 0.45, delta=TOLERANCE_NS)
        self.assertAlmostEqual(early["gap_at_ns"], 27.45, delta=TOLERANCE_NS)
        self.assertAlmostEqual(late["gap_at_ns"], 102.45, delta=TOLERANCE_NS)

    def test_least_pair_within_a_transition_is_found_in_either_order(self):
        # at 125 ns phi2 and phi2d open in one order or the other after phi1d closes at 127.45 ns
        for by, opening in (((-0.3, -1.2), "phi2"), ((-0.2, -1.3), "phi2d")):
            with self.subTest(opening=opening):
                rails = schedule()
                shift(rails, "phi2", FALLS_NS[2], by[0])
                shift(rails, "phi2d", FALLS_NS[2], by[1])
                found = self.measured(rails)
                self.assertAlmostEqual(found["gap_ns"], 0.3, delta=TOLERANCE_NS)
                self.assertAlmostEqual(found["gap_at_ns"], 127.45, delta=TOLERANCE_NS)
                self.assertIn(f"to {opening} on,", self.written)

    def test_last_closing_gate_sets_the_gap_in_either_order(self):
        # at 150 ns phi2d and the gated phi2d_n close together unless one is moved
        for net in ("phi2d", "phi2d_n"):
            with self.subTest(net=net):
                rails = schedule()
                shift(rails, net, RISES_NS[2], 0.3)
                found = self.measured(rails)
                self.assertAlmostEqual(found["gap_ns"], 0.3, delta=TOLERANCE_NS)
                self.assertAlmostEqual(found["gap_at_ns"], 152.75, delta=TOLERANCE_NS)
                self.assertIn(f"from {net} off,", self.written)

    def test_complement_of_the_opening_gate_ahead_of_its_true_rail_sets_the_gap(self):
        rails = schedule()
        shift(rails, "phi2", FALLS_NS[1], -0.3, sides=("_b",))
        found = self.measured(rails)
        self.assertAlmostEqual(found["gap_ns"], 0.3, delta=TOLERANCE_NS)
        self.assertIn("to phi2 on, where v(phi2_b) falls through 90 % at 77.7500 ns", self.written)

    def test_complement_of_the_closing_gate_behind_its_true_rail_sets_the_gap(self):
        rails = schedule()
        shift(rails, "phi2d_z", RISES_NS[1], 0.2, sides=("_b",))
        found = self.measured(rails)
        self.assertAlmostEqual(found["gap_ns"], 0.4, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["gap_at_ns"], 102.65, delta=TOLERANCE_NS)
        self.assertIn("from phi2d_z off, where v(phi2d_z_b) rises through 90 % at 102.6500 ns", self.written)

    def test_overlap_gives_a_negative_gap(self):
        rails = schedule()
        shift(rails, "phi1", RISES_NS[0], -1.0)
        self.assertAlmostEqual(self.measured(rails)["gap_ns"], -0.4, delta=TOLERANCE_NS)

    def test_gated_net_that_stays_low_makes_no_gap(self):
        # a bump of 8 % on phi2d_p just after phi1d closes at 125 ns, where only phi2d_n is selected
        rails = schedule()
        rails["v(phi2d_p)"] += [[127.5, 0.08, 0.1], [127.7, -0.08, 0.1]]
        self.assertAlmostEqual(self.measured(rails)["gap_ns"], DEFAULT_NS, delta=TOLERANCE_NS)


class Advance(Case):
    def test_advance_just_under_and_just_over_a_tenth_of_a_ns(self):
        # phi1 is off at 76.45 ns and phi1d begins to fall at 77.05 ns, where it crosses 90 %
        for advance in (0.099, 0.101):
            with self.subTest(advance=advance):
                rails = schedule()
                shift(rails, "phi1d", FALLS_NS[1], advance - DEFAULT_NS)
                found = self.measured(rails)
                self.assertAlmostEqual(found["advance_ns"], advance, delta=TOLERANCE_NS)
                self.assertEqual(found["advance_ns"] < ADVANCE_LIMIT_NS, advance < ADVANCE_LIMIT_NS)
                self.assertAlmostEqual(found["advance_at_ns"], 76.45, delta=TOLERANCE_NS)

    def test_least_advance_is_found_in_either_order(self):
        # phase 1 at 25 ns against the gated phi2d_z at 100 ns
        def timed(first, second):
            rails = schedule()
            shift(rails, "phi1d", FALLS_NS[0], first - DEFAULT_NS)
            shift(rails, "phi2d_z", RISES_NS[1], second - DEFAULT_NS)
            return self.measured(rails, f"{first}_{second}.txt")

        early, late = timed(0.2, 0.3), timed(0.3, 0.2)
        self.assertAlmostEqual(early["advance_ns"], 0.2, delta=TOLERANCE_NS)
        self.assertAlmostEqual(late["advance_ns"], 0.2, delta=TOLERANCE_NS)
        self.assertAlmostEqual(early["advance_at_ns"], 26.45, delta=TOLERANCE_NS)
        self.assertAlmostEqual(late["advance_at_ns"], 101.45, delta=TOLERANCE_NS)
        self.assertIn("to phi2d_z turning off", self.written)

    def test_ungated_phi2d_counts_against_phi2(self):
        rails = schedule()
        shift(rails, "phi2d", RISES_NS[2], -0.35)
        found = self.measured(rails)
        self.assertAlmostEqual(found["advance_ns"], 0.25, delta=TOLERANCE_NS)
        self.assertIn("to phi2d turning off", self.written)

    def test_complement_of_the_delayed_gate_ahead_of_its_true_rail_sets_the_advance(self):
        # the first design review's case R2, where phi1d_b rises 1.2 ns ahead of phi1d
        rails = schedule()
        shift(rails, "phi1d", FALLS_NS[1], -1.2, sides=("_b",))
        found = self.measured(rails)
        self.assertAlmostEqual(found["advance_ns"], -0.6, delta=TOLERANCE_NS)
        self.assertIn("to phi1d turning off, where v(phi1d_b) rises through 10 % at 75.8500 ns", self.written)

    def test_complement_of_the_early_gate_behind_its_true_rail_sets_the_advance(self):
        rails = schedule()
        shift(rails, "phi2", RISES_NS[0], 0.4, sides=("_b",))
        found = self.measured(rails)
        self.assertAlmostEqual(found["advance_ns"], 0.2, delta=TOLERANCE_NS)
        self.assertAlmostEqual(found["advance_at_ns"], 51.85, delta=TOLERANCE_NS)


class Edge(Case):
    def test_edge_just_over_a_ns_on_a_complement(self):
        rails = schedule()
        edge(rails, "v(phi2d_b)", RISES_NS[1])[2] = 1.001 / 0.8
        found = self.measured(rails)
        self.assertAlmostEqual(found["edge_ns"], 1.001, delta=TOLERANCE_NS)
        self.assertGreater(found["edge_ns"], EDGE_LIMIT_NS)
        self.assertAlmostEqual(found["edge_at_ns"], 102.0 + 0.1 * 1.001 / 0.8, delta=TOLERANCE_NS)
        self.assertIn("edge_ns is v(phi2d_b) as it rises", self.written)

    def test_slowest_edge_is_found_in_either_order(self):
        def timed(first, second):
            rails = schedule()
            edge(rails, "v(phi1)", FALLS_NS[0])[2] = first / 0.8
            edge(rails, "v(phi2d_n_b)", FALLS_NS[2])[2] = second / 0.8
            return self.measured(rails, f"{first}_{second}.txt")

        early, late = timed(0.9, 0.7), timed(0.7, 0.9)
        self.assertAlmostEqual(early["edge_ns"], 0.9, delta=TOLERANCE_NS)
        self.assertAlmostEqual(late["edge_ns"], 0.9, delta=TOLERANCE_NS)
        self.assertAlmostEqual(early["edge_at_ns"], 26.0 + 0.1 * 0.9 / 0.8, delta=TOLERANCE_NS)
        self.assertAlmostEqual(late["edge_at_ns"], 129.0 + 0.1 * 0.9 / 0.8, delta=TOLERANCE_NS)


class Skew(Case):
    def test_skew_just_within_and_just_past_a_tenth_of_a_ns_on_either_side(self):
        # phi1 crosses vddh/2 at 76.25 ns as it falls and at 103.25 ns as it rises
        for clock, middle in ((FALLS_NS[1], 76.25), (RISES_NS[1], 103.25)):
            for skew in (0.099, 0.101, -0.099, -0.101):
                with self.subTest(clock=clock, skew=skew):
                    rails = schedule()
                    shift(rails, "phi1", clock, skew, sides=("_b",))
                    found = self.measured(rails)
                    self.assertAlmostEqual(found["skew_phi1_ns"], skew, delta=TOLERANCE_NS)
                    self.assertEqual(abs(found["skew_phi1_ns"]) <= SKEW_LIMIT_NS, abs(skew) <= SKEW_LIMIT_NS)
                    self.assertIn(f"through 50 % at {middle + skew:.4f} ns against v(phi1) ", self.written)

    def test_largest_skew_in_magnitude_is_found_in_either_order(self):
        # phi1_b moved where phi1 falls at 26 ns and where it rises at 153 ns
        def timed(first, second):
            rails = schedule()
            shift(rails, "phi1", FALLS_NS[0], first, sides=("_b",))
            shift(rails, "phi1", RISES_NS[2], second, sides=("_b",))
            return self.measured(rails, f"{first}_{second}.txt")

        for first, second, largest, middle in ((0.15, 0.25, 0.25, 153.25), (0.25, 0.15, 0.25, 26.25),
                                               (0.2, -0.3, -0.3, 153.25), (-0.3, 0.2, -0.3, 26.25),
                                               (-0.15, -0.25, -0.25, 153.25)):
            with self.subTest(first=first, second=second):
                found = timed(first, second)
                self.assertAlmostEqual(found["skew_phi1_ns"], largest, delta=TOLERANCE_NS)
                self.assertIn(f"through 50 % at {middle + largest:.4f} ns against v(phi1) ", self.written)

    def test_each_net_has_its_own_skew(self):
        rails = schedule()
        shift(rails, "phi2d_z", RISES_NS[1], 0.3, sides=("_b",))
        found = self.measured(rails)
        for name in SKEWS:
            self.assertAlmostEqual(found[name], 0.3 if name == "skew_phi2d_z_ns" else 0.0, delta=TOLERANCE_NS)

    def test_skew_agrees_with_the_hand_crossings_of_two_ramps(self):
        # phi1 falls over 0.5 ns from 76 ns and passes vddh/2 at 76.25 ns, and phi1_b rises over 1 ns from
        # 76.3 ns and passes it at 76.8 ns. Their 10 % crossings give -0.05 ns and their 90 % crossings 1.15 ns.
        rails = schedule()
        edge(rails, "v(phi1)", FALLS_NS[1])[:] = [76.0, clocks.FALL, 0.5]
        edge(rails, "v(phi1_b)", FALLS_NS[1])[:] = [76.3, clocks.RISE, 1.0]
        found = self.measured(rails, vddh=3.0)
        self.assertAlmostEqual(found["skew_phi1_ns"], 0.55, delta=TOLERANCE_NS)
        self.assertIn("skew_phi1_ns is v(phi1_b) rises through 50 % at 76.8000 ns against v(phi1) falls through 50 % "
                      "at 76.2500 ns", self.written)


class Fails(CommonFails, Case):
    def test_gated_net_that_never_switches_fails(self):
        self.fails(self.write(waveforms(schedule(("phi2d_p", "phi2d_p", "phi2d_n")))), r"v\(phi2d_z\) never switches")

    def test_net_that_never_switches_fails(self):
        rails = schedule()
        rails["v(phi1d)"], rails["v(phi1d_b)"] = [], []
        self.fails(self.write(waveforms(rails)), r"v\(phi1d\) never switches")

    def test_net_missing_from_one_half_period_fails(self):
        rails = schedule()
        drop(rails, "phi2", FALLS_NS[1])
        drop(rails, "phi2", RISES_NS[1])
        self.fails(self.write(waveforms(rails)), r"v\(phi2\) does not switch in the half period from 75.05 ns")

    def test_no_gated_net_in_a_period_fails(self):
        # phi2d_z switches with phi2d_n in the last period, so that it switches at all
        rails = schedule(("phi2d_p", None, "phi2d_n"))
        for side in ("", "_b"):
            rails[f"v(phi2d_z{side})"] = [list(entry) for entry in rails[f"v(phi2d_n{side})"]]
        self.fails(self.write(waveforms(rails)), "0 gated copies of phi2d switch in the half period from 75.05 ns")

    def test_two_gated_nets_in_a_period_fails(self):
        rails = schedule()
        for side in ("", "_b"):
            rails[f"v(phi2d_z{side})"] += [list(entry) for entry in rails[f"v(phi2d_p{side})"]]
        self.fails(self.write(waveforms(rails)), "2 gated copies of phi2d switch in the half period from 25.05 ns")

    def test_rail_without_its_complement_fails(self):
        rails = schedule()
        drop(rails, "phi1", FALLS_NS[0], sides=("_b",))
        drop(rails, "phi1", RISES_NS[0], sides=("_b",))
        self.fails(self.write(waveforms(rails)),
                   r"v\(phi1\) switches in the half period from 25.05 ns and v\(phi1_b\) does not")

    def test_glitch_fails(self):
        rails = schedule()
        rails["v(phi1)"] += [[35.0, 0.5, EDGE_NS], [36.0, -0.5, EDGE_NS]]
        self.fails(self.write(waveforms(rails)), r"v\(phi1\) crosses 10 % of vddh 3 times, 50 % 3 times and 90 % "
                                                 "once in the half period from 25.05 ns")

    def test_complement_that_crosses_its_middle_three_times_fails(self):
        # phi1_b rises to 55 %, falls back to 45 % and rises on, so that its 10 and 90 % crossings are single
        rails = schedule()
        edge(rails, "v(phi1_b)", FALLS_NS[1])[:] = [76.0, 0.55, 0.3]
        rails["v(phi1_b)"] += [[76.4, -0.1, 0.1], [76.6, 0.55, 0.3]]
        self.fails(self.write(waveforms(rails)), r"v\(phi1_b\) crosses 10 % of vddh once, 50 % 3 times and 90 % once "
                                                 "in the half period from 75.05 ns")

    def test_garbled_sample_beside_a_middle_crossing_fails(self):
        # phi1_b passes vddh/2 at 76.25 ns, between the samples at 76.2 and 76.3 ns
        lines = waveforms().splitlines(keepends=True)
        number = next(index for index, text in enumerate(lines[1:], 1) if abs(float(text.split()[0]) - 76.3e-9) < 1e-15)
        fields = lines[number].split()
        fields[clocks.COLUMNS.index("v(phi1_b)")] = "1.65e+0x"
        lines[number] = " ".join(fields) + "\n"
        self.fails(self.write("".join(lines)), f"line {number + 1} is not 17 numbers")

    def test_swapped_phases_fail(self):
        columns = list(clocks.COLUMNS)
        columns[3], columns[7] = columns[7], columns[3]
        text = waveforms(columns=tuple(columns))
        self.fails(self.write(header(clocks.COLUMNS) + text.split("\n", 1)[1]),
                   r"v\(phi1\) rises in the half period from 25.05 ns, where it falls")

    def test_run_that_ends_inside_an_edge_fails(self):
        self.fails(self.write(waveforms(stop=151.2)),
                   r"v\(phi2\) crosses 10 % of vddh never, 50 % never and 90 % once in the half period from 150.05 ns")

    def test_run_that_ends_before_the_edges_of_its_last_half_period_fails(self):
        self.fails(self.write(waveforms(stop=150.5)), r"v\(phi1\) does not switch in the half period from 150.05 ns")

    def test_clock_without_edges_fails(self):
        self.fails(self.write(waveforms(clock=False)), r"v\(clk\) rises never and falls never in the run")

    def test_run_with_one_transition_fails(self):
        self.fails(self.write(waveforms(stop=45.0)), r"v\(clk\) rises never and falls once in the run")

    def test_garbled_line_fails(self):
        lines = waveforms().splitlines(keepends=True)
        for garbled in (" 1.0e-09 lots" + " 0" * 15 + " \n", " 1.0e-09" + " 1.0" * 17 + " \n",
                        " 1.0e-09" + " 1.0" * 15 + " nan \n", "\n"):
            with self.subTest(garbled):
                self.fails(self.write("".join(lines[:100] + [garbled] + lines[100:])), "line 101 is not 17 numbers")

    def test_missing_column_fails(self):
        lines = waveforms().splitlines()
        without = [header(clocks.COLUMNS[:-1])] + [" ".join(text.split()[:-1]) + "\n" for text in lines[1:]]
        self.fails(self.write("".join(without)), r"no column v\(phi2d_n_b\)")

    def test_missing_waveform_fails(self):
        self.fails(self.write(waveforms(stop=60.0)), r"v\(phi2d_z\) never switches in the run")
        self.fails(self.write(header(clocks.COLUMNS)), "0 samples, where a waveform has two at least")

    def test_time_running_back_fails(self):
        lines = waveforms().splitlines(keepends=True)
        self.fails(self.write("".join(lines[:200] + [lines[150]] + lines[200:])), "the time runs back at line 201")

    def test_supply_at_zero_fails(self):
        self.fails(self.write(waveforms(vddh=0.0)), r"v\(vddh\) falls to 0 V")


class Ngspice(Case):
    """The figures of an ngspice run of ideal phase sources against meas lines of the same crossings.
    The deck closes phi1d at 77.75 ns, where phi1d_b rises through 90 %, and opens phi2 at 78.05 ns,
    where phi2_b falls through 90 %, so the least gap is 0.3 ns and every other one at least 0.6 ns.
    It closes phi2 at 101.45 ns and begins to close phi2d_z at 101.95 ns, where phi2d_z_b rises through
    10 %, so the least advance is 0.5 ns and every other one 0.6 ns. phi2d_p rises over 1 ns, an edge
    of 0.8 ns against 0.4 ns on every other rail."""

    def setUp(self):
        super().setUp()
        shutil.copy(ROOT / "tests/cases/clocks_ideal.sp", self.dir)
        self.output = self.ngspice("clocks_ideal.sp")
        self.found, self.notes = self.signed_off()

    def agrees(self, name, notes, timed=True):
        """The meas of the figure's crossings in ns, which the figure and, where timed, its time match."""
        measured = self.meas(self.output, f"{name}_meas")
        print(f"\nclocks_ideal: {name}_ns {self.found[f'{name}_ns']:.4f} at {self.found[f'{name}_at_ns']:.4f} ns, "
              f"meas {measured:.4f}")
        for note in notes:
            self.assertIn(note, self.notes)
        self.assertLess(abs(self.found[f"{name}_ns"] / measured - 1) * 100, MEAS_PCT)
        if timed:
            at_ns = self.meas(self.output, f"{name}_at_meas")
            self.assertLess(abs(self.found[f"{name}_at_ns"] - at_ns), measured * MEAS_PCT / 100)
        return measured

    def test_gap_agrees_with_a_meas_of_the_same_crossings(self):
        notes = ("from phi1d off, where v(phi1d_b) rises through 90 %", "to phi2 on, where v(phi2_b) falls through 90 %")
        self.assertAlmostEqual(self.agrees("gap", notes), 0.3, delta=0.01)

    def test_advance_agrees_with_a_meas_of_the_same_crossings(self):
        notes = ("advance_ns runs from phi2 off", "to phi2d_z turning off, where v(phi2d_z_b) rises through 10 %")
        self.assertAlmostEqual(self.agrees("advance", notes), 0.5, delta=0.01)

    def test_edge_agrees_with_a_meas_of_the_same_crossings(self):
        self.assertAlmostEqual(self.agrees("edge", ("edge_ns is v(phi2d_p) as it rises",), timed=False), 0.8, delta=0.01)


if __name__ == "__main__":
    unittest.main()

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import shifter  # noqa: E402
from post_case import CommonFails, PostCase  # noqa: E402

VDD_V, VDDH_V = 1.8, 3.3
STEP_NS = 0.05
STOP_NS = 60.0
EDGE_NS = 0.4
INPUT_RISE_NS, INPUT_FALL_NS = 5.1, 30.1
LIMIT_NS = 3.0
MEAS_PCT = 2.0


def ramp(time, centre, width=EDGE_NS):
    """0 before an edge of width centred on centre and 1 after it, or 0 throughout where centre is None."""
    if centre is None:
        return 0.0
    return min(max((time - centre) / width + 0.5, 0.0), 1.0)


def pulse(time, rise, fall, widths=(EDGE_NS, EDGE_NS)):
    return ramp(time, rise, widths[0]) - ramp(time, fall, widths[1])


def line(values):
    """A line as ngspice's wrdata writes it."""
    return "".join(f"{value: .8e} " for value in values) + "\n"


def header(names=shifter.COLUMNS):
    return " " + " ".join(f"{name:<15}" for name in names) + "\n"


def waveforms(out=(1.0, 1.0), outb=(1.0, 1.0), inputs=((INPUT_RISE_NS, INPUT_FALL_NS),), stop=STOP_NS,
              vddh=VDDH_V, out_edges=(EDGE_NS, EDGE_NS), outb_edges=(EDGE_NS, EDGE_NS)):
    """Waveforms in wrdata's format. out holds the delays of out after the input's rise and fall,
    outb those of outb, and None leaves an output where it stands. The edges are the ramps' full
    widths after the input's rise and fall, of which 10 to 90 % is 0.8."""
    def after(edge, delay):
        return None if delay is None else edge + delay

    text = header()
    for index in range(round(stop / STEP_NS) + 1):
        time = index * STEP_NS
        level_in = sum(pulse(time, rise, fall) for rise, fall in inputs)
        level_out = pulse(time, after(INPUT_RISE_NS, out[0]), after(INPUT_FALL_NS, out[1]), out_edges)
        level_outb = 1 - pulse(time, after(INPUT_RISE_NS, outb[0]), after(INPUT_FALL_NS, outb[1]), outb_edges)
        text += line((time * 1e-9, VDD_V * level_in, vddh * level_out, vddh * level_outb, VDD_V, vddh))
    return text


def meas_name(edge):
    return edge.replace(" ", "_")


class Case(PostCase):
    module = shifter
    file = "shifter.txt"
    names = ("delay_ns", "edge_ns")

    def figure(self, *arguments, **options):
        return self.figures(*arguments, **options)["delay_ns"]

    def edge(self, *arguments, **options):
        return self.figures(*arguments, **options)["edge_ns"]


class Slowest(Case):
    def test_just_past_the_limit_is_reported_past_it(self):
        value = self.figure(self.write(waveforms(out=(3.001, 1.0))))
        self.assertGreater(value, LIMIT_NS)
        self.assertAlmostEqual(value, 3.001, places=6)

    def test_slower_out_or_outb_gives_the_same_figure(self):
        on_out = self.figure(self.write(waveforms(out=(2.5, 1.0), outb=(1.0, 1.0)), "out.txt"))
        on_outb = self.figure(self.write(waveforms(out=(1.0, 1.0), outb=(2.5, 1.0)), "outb.txt"))
        self.assertEqual(on_out, on_outb)
        self.assertAlmostEqual(on_out, 2.5, places=6)

    def test_slower_rising_or_falling_input_gives_the_same_figure(self):
        rising = self.figure(self.write(waveforms(out=(2.5, 1.0), outb=(1.2, 1.2)), "rising.txt"))
        falling = self.figure(self.write(waveforms(out=(1.0, 2.5), outb=(1.2, 1.2)), "falling.txt"))
        self.assertAlmostEqual(rising, falling, places=9)
        self.assertAlmostEqual(rising, 2.5, places=6)

    def test_each_edge_is_read_in_its_direction(self):
        delays = shifter.delays(self.write(waveforms(out=(1.1, 1.2), outb=(1.3, 1.4))))
        expected = {"out rising": 1.1, "out falling": 1.2, "outb falling": 1.3, "outb rising": 1.4}
        for name, value in expected.items():
            self.assertAlmostEqual(delays[name], value, places=6, msg=name)

    def test_output_that_never_crosses_gives_the_window(self):
        self.assertEqual(self.figure(self.write(waveforms(out=(None, None)))), 25.0)
        self.assertEqual(self.figure(self.write(waveforms(outb=(1.0, 26.0)), "late.txt")), 25.0)

    def test_signoff_folder_is_read(self):
        self.write(waveforms(out=(1.5, 1.0)))
        self.assertAlmostEqual(self.figure(environment={"SIGNOFF_DIR": str(self.dir)}), 1.5, places=6)


class Edge(Case):
    def test_edge_just_past_a_nanosecond_is_reported_past_it(self):
        value = self.edge(self.write(waveforms(out_edges=(1.001 / 0.8, EDGE_NS))))
        self.assertGreater(value, 1.0)
        self.assertAlmostEqual(value, 1.001, places=6)

    def test_slower_edge_on_out_or_outb_gives_the_same_figure(self):
        on_out = self.edge(self.write(waveforms(out_edges=(1.0, EDGE_NS)), "out.txt"))
        on_outb = self.edge(self.write(waveforms(outb_edges=(1.0, EDGE_NS)), "outb.txt"))
        self.assertAlmostEqual(on_out, on_outb, places=9)
        self.assertAlmostEqual(on_out, 0.8, places=6)

    def test_slower_rising_or_falling_edge_gives_the_same_figure(self):
        rising = self.edge(self.write(waveforms(out_edges=(1.0, EDGE_NS)), "rising.txt"))
        falling = self.edge(self.write(waveforms(out_edges=(EDGE_NS, 1.0)), "falling.txt"))
        self.assertAlmostEqual(rising, falling, places=9)
        self.assertAlmostEqual(rising, 0.8, places=6)

    def test_each_edge_is_read_in_its_direction(self):
        found = shifter.edges(self.write(waveforms(out_edges=(0.5, 0.75), outb_edges=(1.0, 1.25))))
        expected = {"out rising": 0.4, "out falling": 0.6, "outb falling": 0.8, "outb rising": 1.0}
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, places=6, msg=name)

    def test_edge_that_never_finishes_gives_the_window(self):
        self.assertEqual(self.edge(self.write(waveforms(out=(None, None)))), 25.0)


class Fails(CommonFails, Case):
    def test_garbled_line_fails(self):
        lines = waveforms().splitlines(keepends=True)
        for garbled in (" 1.0e-09 lots 0 3.3 1.8 3.3 \n", " 1.0e-09 0 0 3.3 1.8 3.3 7 \n",
                        " 1.0e-09 0 nan 3.3 1.8 3.3 \n", "\n"):
            with self.subTest(garbled):
                self.fails(self.write("".join(lines[:100] + [garbled] + lines[100:])), "line 101 is not 6 numbers")

    def test_missing_column_fails(self):
        lines = waveforms().splitlines()
        without_vddh = [header(shifter.COLUMNS[:-1])] + [" ".join(text.split()[:-1]) + "\n" for text in lines[1:]]
        self.fails(self.write("".join(without_vddh)), r"no column v\(vddh\)")
        short = lines[:200] + [" ".join(lines[200].split()[:-1])] + lines[201:]
        self.fails(self.write("\n".join(short) + "\n"), "line 201 is not 6 numbers")

    def test_input_without_a_crossing_fails(self):
        self.fails(self.write(waveforms(inputs=())), "the input crosses vdd/2 0 times upward")

    def test_input_with_two_upward_crossings_fails(self):
        twice = ((INPUT_RISE_NS, INPUT_FALL_NS), (40.0, 45.0))
        self.fails(self.write(waveforms(inputs=twice)), "the input crosses vdd/2 2 times upward")

    def test_waveforms_that_end_inside_a_window_fail(self):
        self.fails(self.write(waveforms(out=(None, None), stop=40.0)), "the waveforms end at 40 ns")

    def test_supply_at_zero_fails(self):
        self.fails(self.write(waveforms(vddh=0.0)), r"v\(vddh\) falls to 0 V")


class Ngspice(Case):
    def run_deck(self):
        """ngspice's output for the bench at tt and 27 C, with a meas of each delay and each 10 to 90 %
        edge added to the same run."""
        words = {shifter.RISE: "rise", shifter.FALL: "fall"}
        low, high = 0.1 * VDDH_V, 0.9 * VDDH_V
        measures = ""
        for name, (output, way_in, way_out) in shifter.EDGES.items():
            start, end = (low, high) if way_out == shifter.RISE else (high, low)
            measures += (
                f"meas tran {meas_name(name)} trig v(in) val={VDD_V / 2:g} {words[way_in]}=1 "
                f"targ {output} val={VDDH_V / 2:g} {words[way_out]}=1\n"
                f"echo \"{meas_name(name)} = $&{meas_name(name)}\"\n"
                f"meas tran {meas_name(name)}_edge trig {output} val={start:g} {words[way_out]}=1 "
                f"targ {output} val={end:g} {words[way_out]}=1\n"
                f"echo \"{meas_name(name)}_edge = $&{meas_name(name)}_edge\"\n")
        self.assertRegex((ROOT / "benches/shifter.sp").read_text(), rf"(?m)^\.param vdd={VDD_V:g} vddh={VDDH_V:g}$")
        return self.run_bench("benches/shifter.sp", measures)

    def test_delay_and_edge_agree_with_a_meas_of_the_slowest_edge(self):
        output = self.run_deck()
        figures, notes = self.signed_off()
        self.assertEqual(notes, "")
        delays, edges = shifter.delays(self.dir / "shifter.txt"), shifter.edges(self.dir / "shifter.txt")
        slowest_delay, slowest_edge = max(delays, key=delays.get), max(edges, key=edges.get)
        delay_ns, edge_ns = self.meas(output, meas_name(slowest_delay)), self.meas(output, f"{meas_name(slowest_edge)}_edge")
        print(f"\nls_channel: delay_ns {figures['delay_ns']:.4f} ({slowest_delay}) and edge_ns {figures['edge_ns']:.4f} "
              f"({slowest_edge}) at tt and 27 C, meas {delay_ns:.4f} and {edge_ns:.4f} ns")
        self.assertEqual((delays[slowest_delay], edges[slowest_edge]), (figures["delay_ns"], figures["edge_ns"]))
        self.assertLess(abs(figures["delay_ns"] / delay_ns - 1) * 100, MEAS_PCT)
        self.assertLess(abs(figures["edge_ns"] / edge_ns - 1) * 100, MEAS_PCT)
        self.assertGreater(figures["delay_ns"], 0.0)
        self.assertLess(figures["delay_ns"], LIMIT_NS)

if __name__ == "__main__":
    unittest.main()

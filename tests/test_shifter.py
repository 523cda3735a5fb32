import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import shifter  # noqa: E402

VDD_V, VDDH_V = 1.8, 3.3
STEP_NS = 0.05
STOP_NS = 60.0
EDGE_NS = 0.4
INPUT_RISE_NS, INPUT_FALL_NS = 5.1, 30.1
LIMIT_NS = 3.0
MEAS_PCT = 2.0


def ramp(time, centre):
    """0 before an edge of EDGE_NS centred on centre and 1 after it, or 0 throughout where centre is None."""
    if centre is None:
        return 0.0
    return min(max((time - centre) / EDGE_NS + 0.5, 0.0), 1.0)


def pulse(time, rise, fall):
    return ramp(time, rise) - ramp(time, fall)


def line(values):
    """A line as ngspice's wrdata writes it."""
    return "".join(f"{value: .8e} " for value in values) + "\n"


def header(names=shifter.COLUMNS):
    return " " + " ".join(f"{name:<15}" for name in names) + "\n"


def waveforms(out=(1.0, 1.0), outb=(1.0, 1.0), inputs=((INPUT_RISE_NS, INPUT_FALL_NS),), stop=STOP_NS,
              vddh=VDDH_V):
    """Waveforms in wrdata's format. out holds the delays of out after the input's rise and fall,
    outb those of outb, and None leaves an output where it stands."""
    def after(edge, delay):
        return None if delay is None else edge + delay

    text = header()
    for index in range(round(stop / STEP_NS) + 1):
        time = index * STEP_NS
        level_in = sum(pulse(time, rise, fall) for rise, fall in inputs)
        level_out = pulse(time, after(INPUT_RISE_NS, out[0]), after(INPUT_FALL_NS, out[1]))
        level_outb = 1 - pulse(time, after(INPUT_RISE_NS, outb[0]), after(INPUT_FALL_NS, outb[1]))
        text += line((time * 1e-9, VDD_V * level_in, vddh * level_out, vddh * level_outb, VDD_V, vddh))
    return text


def meas_name(edge):
    return edge.replace(" ", "_")


class Case(unittest.TestCase):
    def setUp(self):
        self.dir = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write(self, text, name="shifter.txt"):
        path = self.dir / name
        path.write_text(text)
        return path

    def measure(self, *arguments, environment=None):
        """main's exit code, stdout and stderr."""
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as err:
            code = shifter.main(list(map(str, arguments)), {} if environment is None else environment)
        return code, out.getvalue(), err.getvalue()

    def figure(self, *arguments, **options):
        code, out, err = self.measure(*arguments, **options)
        self.assertEqual((code, err), (0, ""))
        name, equals, value = out.split(" ", 2)
        self.assertEqual((name, equals, out.count("\n")), ("delay_ns", "=", 1))
        return float(value)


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


class Fails(Case):
    def fails(self, path, reason, **options):
        code, out, err = self.measure(path, **options)
        self.assertEqual((code, out), (1, ""))
        self.assertRegex(err, f"^FAIL shifter: {re.escape(str(path))}: .*{reason}")

    def test_missing_file_fails(self):
        self.fails(self.dir / "shifter.txt", "no such file")

    def test_empty_file_fails(self):
        self.fails(self.write(""), "empty")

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

    def test_no_file_and_no_folder_fail(self):
        code, out, err = self.measure()
        self.assertEqual((code, out, err), (1, "", "FAIL shifter: SIGNOFF_DIR is not set and no file is given\n"))


class Ngspice(Case):
    def run_deck(self):
        """ngspice's output for the bench on the committed netlist at tt and 27 C, with a meas of
        each edge added to the same run."""
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            self.fail("PDK_ROOT is not set")
        netlist = ROOT / "netlist/ls_channel.spice"
        if not netlist.is_file():
            self.fail(f"{netlist}: no such file")
        shutil.copy(netlist, self.dir)
        (self.dir / "models.spice").write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
        words = {shifter.RISE: "rise", shifter.FALL: "fall"}
        measures = "".join(
            f"meas tran {meas_name(name)} trig v(in) val={VDD_V / 2:g} {words[way_in]}=1 "
            f"targ {output} val={VDDH_V / 2:g} {words[way_out]}=1\n"
            f"echo \"{meas_name(name)} = $&{meas_name(name)}\"\n"
            for name, (output, way_in, way_out) in shifter.EDGES.items())
        title, rest = (ROOT / "benches/shifter.sp").read_text().split("\n", 1)
        self.assertEqual(rest.count("\n.endc\n"), 1)
        self.assertRegex(rest, rf"(?m)^\.param vdd={VDD_V:g} vddh={VDDH_V:g}$")
        rest = rest.replace("\n.endc\n", f"\n{measures}.endc\n")
        (self.dir / "run.sp").write_text(f"{title}\n.include models.spice\n.include ls_channel.spice\n.temp 27\n{rest}")
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.dir, capture_output=True, text=True, timeout=300,
                                  env={**os.environ, "OMP_NUM_THREADS": "1"})
        except OSError as error:
            self.fail(f"ngspice cannot be started ({error.strerror or error})")
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        self.assertNotRegex(done.stdout + done.stderr, r"(?im)^\s*error")
        return done.stdout

    def test_delay_agrees_with_a_meas_of_the_slowest_edge(self):
        output = self.run_deck()
        # the post script as signoff runs it, from the root with the run's folder in SIGNOFF_DIR
        post = subprocess.run([sys.executable, "benches/shifter.py"], cwd=ROOT, capture_output=True, text=True, timeout=60,
                              env={**os.environ, "SIGNOFF_DIR": str(self.dir)})
        self.assertEqual((post.returncode, post.stderr), (0, ""))
        name, value = post.stdout.split(" = ")
        self.assertEqual(name, "delay_ns")
        delay_ns = float(value)
        delays = shifter.delays(self.dir / "shifter.txt")
        edge = max(delays, key=delays.get)
        found = re.findall(rf"^{meas_name(edge)} = (\S+)\s*$", output, re.M)
        self.assertEqual(len(found), 1, output[-2000:])
        meas_ns = float(found[0]) * 1e9
        print(f"\nls_channel: delay_ns {delay_ns:.4f} ({edge}) at tt and 27 C, meas {meas_ns:.4f} ns")
        self.assertEqual(delays[edge], delay_ns)
        self.assertLess(abs(delay_ns / meas_ns - 1) * 100, MEAS_PCT)
        self.assertGreater(delay_ns, 0.0)
        self.assertLess(delay_ns, LIMIT_NS)


if __name__ == "__main__":
    unittest.main()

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


class PostCase(unittest.TestCase):
    """A test of a bench's post script, with a folder of its own for the files it reads."""

    module = None
    file = None
    names = ()
    # the lines that main must write to stderr beside its figures, or none
    notes = None

    def setUp(self):
        self.dir = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write(self, text, name=None):
        path = self.dir / (name or self.file)
        path.write_text(text)
        return path

    def measure(self, *arguments, environment=None):
        """main's exit code, stdout and stderr."""
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as err:
            code = self.module.main(list(map(str, arguments)), {} if environment is None else environment)
        return code, out.getvalue(), err.getvalue()

    def figures(self, *arguments, **options):
        """The figures that main printed, by name, which must be the names of the case in order. What
        it wrote to stderr is kept as self.written."""
        code, out, err = self.measure(*arguments, **options)
        self.assertEqual(code, 0, err)
        if self.notes is None:
            self.assertEqual(err, "")
        else:
            self.assertRegex(err, self.notes)
            self.assertNotIn(" = ", err)
        pairs = [text.split(" = ") for text in out.splitlines()]
        self.assertEqual(tuple(name for name, _ in pairs), self.names)
        self.written = err
        return {name: float(value) for name, value in pairs}

    def run_bench(self, deck, lines):
        """ngspice's output for a bench deck on the committed ls_channel with the kit's tt models at
        27 C, with lines added to its control block, so that they read the same run."""
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            self.fail("PDK_ROOT is not set")
        netlist = ROOT / "netlist/ls_channel.spice"
        if not netlist.is_file():
            self.fail(f"{netlist}: no such file")
        shutil.copy(netlist, self.dir)
        (self.dir / "models.spice").write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
        title, rest = (ROOT / deck).read_text().split("\n", 1)
        self.assertEqual(rest.count("\n.endc\n"), 1)
        rest = rest.replace("\n.endc\n", f"\n{lines}.endc\n")
        (self.dir / "run.sp").write_text(f"{title}\n.include models.spice\n.include ls_channel.spice\n.temp 27\n{rest}")
        return self.ngspice("run.sp")

    def ngspice(self, deck, timeout=300):
        """ngspice's output for deck in the case's folder on one thread. A run that cannot start, exits
        with an error or prints one fails the test."""
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, capture_output=True, text=True, timeout=timeout,
                                  env={**os.environ, "OMP_NUM_THREADS": "1"})
        except OSError as error:
            self.fail(f"ngspice cannot be started ({error.strerror or error})")
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        self.assertNotRegex(done.stdout + done.stderr, r"(?im)^\s*error")
        return done.stdout

    def signed_off(self):
        """The figures of the post script run as the sign-off runs it, from the root with the case's
        folder in SIGNOFF_DIR, and what it printed on stderr."""
        post = subprocess.run([sys.executable, f"benches/{self.module.__name__}.py"], cwd=ROOT, capture_output=True,
                              text=True, timeout=60, env={**os.environ, "SIGNOFF_DIR": str(self.dir)})
        self.assertEqual(post.returncode, 0, post.stderr)
        pairs = [text.split(" = ") for text in post.stdout.splitlines()]
        self.assertEqual(tuple(name for name, _ in pairs), self.names)
        return {name: float(value) for name, value in pairs}, post.stderr

    def meas(self, output, name):
        """The one value in ns that a meas printed as name = seconds."""
        found = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
        self.assertEqual(len(found), 1, output[-2000:])
        return float(found[0]) * 1e9


def kit_run(folder, deck, netlists, corner="tt"):
    """ngspice's run on one thread of deck, a path from the root, on committed netlists with the kit's
    models of corner, which the deck includes as models.spice."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set")
    for name in (deck, *(f"netlist/{netlist}.spice" for netlist in netlists)):
        shutil.copy(ROOT / name, folder)
    (Path(folder) / "models.spice").write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n")
    return subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})


class CommonFails:
    """The failures that every post script shares, for a subclass of PostCase."""

    def fails(self, path, reason, **options):
        code, out, err = self.measure(path, **options)
        self.assertEqual((code, out), (1, ""))
        self.assertRegex(err, f"^FAIL {self.module.__name__}: {re.escape(str(path))}: .*{reason}")

    def test_missing_file_fails(self):
        self.fails(self.dir / self.file, "no such file")

    def test_empty_file_fails(self):
        self.fails(self.write(""), "empty")

    def test_no_file_and_no_folder_fail(self):
        code, out, err = self.measure()
        expected = f"FAIL {self.module.__name__}: SIGNOFF_DIR is not set and no file is given\n"
        self.assertEqual((code, out, err), (1, "", expected))


def ramp(time, start, width):
    return min(max((time - start) / width, 0.0), 1.0)


def line(values):
    """A line as ngspice's wrdata writes it."""
    return "".join(f"{value: .10e} " for value in values) + "\n"


def header(names):
    return " " + " ".join(f"{name:<15}" for name in names) + "\n"


def sampled(rails, initial, times, vddh, columns, fixed):
    """Rails in wrdata's format at times, each from its initial share of vddh moved by its ramps of
    [start, direction, width], with the other columns at a time from fixed."""
    text = header(columns)
    for time in times:
        values = {"time": time * 1e-9, **fixed(time)}
        for column, entries in rails.items():
            share = initial[column] + sum(direction * ramp(time, start, width) for start, direction, width in entries)
            values[column] = vddh * share
        text += line(values[name] for name in columns)
    return text

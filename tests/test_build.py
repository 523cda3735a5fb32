import os
import signal
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLAXEL = ROOT / "build/target/release/plaxel"
# plaxel's status for an input it refuses, after a line that begins "plaxel: "
REFUSED = 2


def build(plaxel, config, timeout=120, out=None):
    """The finished run of plaxel build on config, which either built or refused the input, into out or
    a folder that is gone after. A missing binary, a crash, a panic or a time-out raises, so that it is
    an error of the test that calls it."""
    if not Path(plaxel).is_file():
        raise FileNotFoundError(f"{plaxel}: no such file")
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run([str(plaxel), "build", "--config", str(config), "--out", str(out or Path(folder) / "out")],
                              capture_output=True, text=True, timeout=timeout)
    if done.returncode == REFUSED and done.stderr.startswith("plaxel: "):
        return done
    if done.returncode != 0:
        raise RuntimeError(f"{plaxel} build crashed with status {done.returncode}: {done.stderr[-2000:]}")
    return done


class UnitSide(unittest.TestCase):
    plaxel = PLAXEL
    timeout = 120

    def setUp(self):
        self.done = build(self.plaxel, ROOT / "tests/cases/stages_thirty.toml", self.timeout)
        if self.done.returncode == REFUSED and "gate" not in self.done.stderr:
            raise RuntimeError(f"the build refused the 30 um side for another reason: {self.done.stderr}")

    @unittest.expectedFailure
    def test_side_whose_gate_load_passes_the_channel_is_refused(self):
        """At a 30 um side the first stage's top switches load the phi1 channel, which is sized for
        200 fF, with 1,832 fF in make review-thirty (fourth review, S12)."""
        self.assertEqual(self.done.returncode, REFUSED, "the build accepted a 30 um unit side")


class ListedMiss(unittest.TestCase):
    """The listed miss of UnitSide counts only a build that finished and accepted the side."""

    def outcome(self, script, timeout=120):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        plaxel = folder / "plaxel"
        if script is not None:
            plaxel.write_text(f"#!/bin/sh\n{script}\n")
            plaxel.chmod(0o755)

        class Stand(UnitSide):
            pass

        Stand.plaxel, Stand.timeout = plaxel, timeout
        result = unittest.TestResult()
        Stand("test_side_whose_gate_load_passes_the_channel_is_refused").run(result)
        return result

    def assertError(self, result, text):
        self.assertEqual((len(result.errors), len(result.expectedFailures), len(result.failures)), (1, 0, 0))
        self.assertIn(text, result.errors[0][1])

    def test_a_crash_of_the_build_is_an_error(self):
        self.assertError(self.outcome(f"kill -{int(signal.SIGSEGV)} $$"), f"status {-signal.SIGSEGV}")

    def test_a_panic_of_the_build_is_an_error(self):
        self.assertError(self.outcome("echo \"thread 'main' panicked\" >&2; exit 101"), "status 101")

    def test_a_missing_binary_is_an_error(self):
        self.assertError(self.outcome(None), "no such file")

    def test_a_build_out_of_time_is_an_error(self):
        self.assertError(self.outcome("sleep 5", timeout=0.5), "TimeoutExpired")

    def test_a_refusal_for_another_reason_is_an_error(self):
        self.assertError(self.outcome("echo 'plaxel: stages.toml: no such file' >&2; exit 2"), "another reason")

    def test_an_accepted_side_is_the_listed_miss(self):
        result = self.outcome("exit 0")
        self.assertEqual((len(result.errors), len(result.expectedFailures), len(result.failures)), (0, 1, 0))

    def test_a_refused_side_passes(self):
        result = self.outcome("echo 'plaxel: the gates of stage 1 load phi1 past 200 fF' >&2; exit 2")
        self.assertEqual((len(result.errors), len(result.expectedFailures), len(result.unexpectedSuccesses)), (0, 0, 1))


if __name__ == "__main__":
    unittest.main()

import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLAXEL = ROOT / "build/target/release/plaxel"


class UnitSide(unittest.TestCase):
    @unittest.expectedFailure
    def test_side_whose_gate_load_passes_the_channel_is_refused(self):
        """At a 30 um side the first stage's top switches load the phi1 channel, which is sized for
        200 fF, about ten times over (fourth review, S12)."""
        if not PLAXEL.is_file():
            self.fail(f"{PLAXEL}: no such file")
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([str(PLAXEL), "build", "--config", str(ROOT / "tests/cases/stages_thirty.toml"),
                                   "--out", str(Path(folder) / "out")], capture_output=True, text=True, timeout=120)
        self.assertNotEqual(done.returncode, 0, "the build accepted a 30 um unit side")
        self.assertIn("gate", done.stderr)


if __name__ == "__main__":
    unittest.main()

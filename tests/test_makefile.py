import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(target, config):
    """Run a target of the Makefile on its own, as if from the shell, with another sign-off configuration."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    return subprocess.run(["make", "--no-print-directory", target, f"CONFIG={config}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


class CellList(unittest.TestCase):
    def test_cells_of_the_sign_off_are_checked(self):
        done = make("check-readback", ROOT / "signoff/mdac.toml")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        for cell in ("caparray_4", "caparray_8", "caparray_16", "caparray_32", "tg_s1", "inv_lv", "rpoly_s1", "ls_channel"):
            self.assertIn(f"readback {cell}: ", done.stdout)

    def test_listed_cell_without_a_gds_fails(self):
        text = (ROOT / "signoff/mdac.toml").read_text()
        self.assertIn('cells = ["caparray_4",', text)
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "mdac.toml"
            config.write_text(text.replace('cells = ["caparray_4",', 'cells = ["caparray_4", "caparray_64",'))
            done = make("check-readback", config)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("caparray_64.gds: no such file", done.stdout)

    def test_unreadable_cell_list_fails(self):
        done = make("check-readback", "/nonexistent/mdac.toml")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()

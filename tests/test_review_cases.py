import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ReviewCases(unittest.TestCase):
    def test_every_kept_case_applies_to_the_source(self):
        patches = sorted((ROOT / "tests/cases/review").glob("*.patch"))
        self.assertGreaterEqual(len(patches), 2)
        for patch in patches:
            with self.subTest(patch.name):
                done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
                self.assertEqual(done.returncode, 0, done.stderr)


if __name__ == "__main__":
    unittest.main()

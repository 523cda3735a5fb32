import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class OneThread(unittest.TestCase):
    def test_every_deck_sets_one_thread(self):
        decks = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("tests/cases/**/*.sp")])
        self.assertGreater(len(decks), 5)
        for deck in decks:
            text = deck.read_text()
            if re.search(r"(?m)^\.control\s*$", text):
                with self.subTest(deck.name):
                    self.assertRegex(text, r"(?m)^\.control\s*\nset num_threads=1\s*$")

    def test_every_ngspice_started_from_python_has_one_thread(self):
        scripts = sorted([*ROOT.glob("benches/*.py"), *ROOT.glob("tests/*.py"), *ROOT.glob("checks/*.py")])
        started = 0
        for script in scripts:
            # a call that starts ngspice, up to the closing bracket of its statement
            for call in re.findall(r"subprocess\.run\(\[[^\]]*ngspice[^\]]*\].*?\)\n", script.read_text(), re.S):
                started += 1
                with self.subTest(script.name):
                    self.assertIn('"OMP_NUM_THREADS": "1"', call)
        self.assertGreater(started, 3)


if __name__ == "__main__":
    unittest.main()

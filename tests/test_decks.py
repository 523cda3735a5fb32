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


def short_instances(deck, ports):
    """The instances in the text of a deck of a cell in ports that name other than one net for each port, as
    (instance, nets, ports)."""
    found = []
    for line in deck.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "xX" and words[-1] in ports and len(words) - 2 != len(ports[words[-1]]):
            found.append((words[0], len(words) - 2, len(ports[words[-1]])))
    return found


class PortOrder(unittest.TestCase):
    PORTS = {"clkgen": ["clk", "phi1", "vss"]}

    def test_every_instance_of_a_built_cell_names_one_net_for_each_port(self):
        ports = {}
        for netlist in ROOT.glob("netlist/*.spice"):
            for name, names in re.findall(r"(?m)^\.subckt (\S+) (.*)$", netlist.read_text()):
                ports[name] = names.split()
        self.assertIn("clkgen", ports)
        decks = sorted(ROOT.glob("benches/*.sp"))
        instances = [deck for deck in decks if re.search(r"(?m)^\+.* clkgen$", deck.read_text())]
        self.assertGreater(len(instances), 5)
        for deck in decks:
            with self.subTest(deck.name):
                self.assertEqual(short_instances(deck.read_text(), ports), [])

    def test_an_instance_with_a_net_more_or_less_is_found(self):
        self.assertEqual(short_instances("xdut clk phi1\n+ vss clkgen\n", self.PORTS), [])
        self.assertEqual(short_instances("xdut clk phi1 sense_phi1\n+ vss clkgen\n", self.PORTS), [("xdut", 4, 3)])
        self.assertEqual(short_instances("xdut clk\n+ vss clkgen\n", self.PORTS), [("xdut", 2, 3)])
        # a cell that no netlist holds is not judged
        self.assertEqual(short_instances("xdut clk\n+ vss other\n", self.PORTS), [])


if __name__ == "__main__":
    unittest.main()

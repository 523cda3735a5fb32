import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from post_case import PostCase  # noqa: E402

TOLERANCE_NS = 1e-3
TOLERANCE_UA = 1e-3
# the full width of a stand-in edge, whose crossing of half its swing lies at its middle
EDGE_NS = 0.1
# the crossings at vdd/2 of the decks' own clk, dp and dn
DP_RISE_NS, DP_FALL_NS, DN_RISE_NS, DN_FALL_NS = 40.05, 50.05, 60.05, 70.05
CLK_FALLS_NS = (50.05, 100.05, 150.05)
CLK_CROSSINGS_NS = (25.05, 50.05, 75.05, 100.05, 125.05, 150.05)
# phase 2 of the decision benches begins at 25 ns, where the vcm copy turns on
PHASE_2_NS = 25.6
# phi2d and phi2d_p, selected by dp high from the start, fall after each rise of clk. Their first rise lies
# after 20 ns, where the deck begins to keep the run, so that a meas without its td picks it.
START_NS = 21.0
RELEASES_NS = (25.45, 75.45, 125.45)


def source(node, high, crossings, starts_high=False):
    """A pwl source on node from 0 to high, whose edges cross high / 2 at the given ns in turn."""
    levels = (high, "0") if starts_high else ("0", high)
    points = [f"0 {levels[0]}"]
    for index, time in enumerate(crossings):
        points.append(f"{time - EDGE_NS / 2:.4f}n {levels[index % 2]}")
        points.append(f"{time + EDGE_NS / 2:.4f}n {levels[(index + 1) % 2]}")
    return f"v{node} {node} 0 pwl({' '.join(points)})\n"


def measures(deck):
    """The committed deck's analysis line and its control block, as its own file has them."""
    text = (ROOT / "benches" / deck).read_text()
    blocks = re.findall(r"(?ms)^\.control\s*\n.*?^\.endc\s*\n", text)
    if len(blocks) != 1:
        raise AssertionError(f"{deck}: {len(blocks)} control blocks, where it has one")
    if not re.search(r"(?m)^(run|op)\s*\n(?!\.endc).+", blocks[0]):
        raise AssertionError(f"{deck}: no run or op followed by measurements in the control block")
    return "".join(re.findall(r"(?m)^\.tran .*\n", text)) + blocks[0]


class DeckCase(PostCase):
    """A deck's own control block, run on a stand-in of ideal sources in place of its cells."""

    deck = None
    names = ()

    def stand_in(self, circuit):
        """The deck's own measurements run on circuit in place of the cells."""
        (self.dir / "stand_in.sp").write_text(f"stand-in for {self.deck}\n.param vdd=1.8 vddh=3.3\n{circuit}"
                                              f"{measures(self.deck)}.end\n")
        return "stand_in.sp"

    def printed(self, circuit):
        """Each figure of the deck, printed once as name = value."""
        output = self.ngspice(self.stand_in(circuit), timeout=60)
        found = {}
        for name in self.names:
            values = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
            self.assertEqual(len(values), 1, f"{name} in\n{output[-2000:]}")
            found[name] = float(values[0])
        return found

    def attempt(self, circuit):
        """What ngspice printed for the deck on circuit, whatever became of the run."""
        done = subprocess.run(["ngspice", "-b", self.stand_in(circuit)], cwd=self.dir, capture_output=True, text=True,
                              timeout=60, env={**os.environ, "OMP_NUM_THREADS": "1"})
        return done.stdout + done.stderr

    def assertFigures(self, circuit, tolerance=TOLERANCE_NS, **expected):
        found = self.printed(circuit)
        for name, value in expected.items():
            self.assertLess(abs(found[name] - value), tolerance, f"{name} = {found[name]}, where {value} is due")

    def assertFails(self, circuit, names, reason):
        """The run names reason and prints none of names as a number, and prints the other figures."""
        output = self.attempt(circuit)
        self.assertRegex(output, reason)
        for name in self.names:
            values = re.findall(rf"(?m)^{name} =[ \t]*(\S*)[ \t]*$", output)
            numbers = [value for value in values if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value)]
            if name in names:
                self.assertEqual(numbers, [], f"{name} printed as a number for a run that failed")
            else:
                self.assertEqual(len(numbers), 1, f"{name} in\n{output[-2000:]}")


class Decision(DeckCase):
    deck = "clkgen_decision.sp"
    names = ("setup_ns", "hold_ns")

    @staticmethod
    def circuit(delays, without=(), short=False):
        """dp and dn as the deck steps them, and each gated drive crossing vdd/2 at the ns of delays after
        the crossing of the decision edge that moves it."""
        z = [PHASE_2_NS, DP_RISE_NS + delays["z_off"], DP_FALL_NS + delays["z_on"], DN_RISE_NS + delays["z_off2"],
             DN_FALL_NS + delays["z_on2"]]
        nodes = {
            "vdd": "vvdd vdd 0 {vdd}\n",
            "dp": source("dp", "{vdd}", (DP_RISE_NS, DP_FALL_NS)),
            "dn": source("dn", "{vdd}", (DN_RISE_NS, DN_FALL_NS)),
            "drive_phi2d_p": source("drive_phi2d_p", "{vdd}",
                                    (DP_RISE_NS + delays["p_on"], DP_FALL_NS + delays["p_off"])),
            "drive_phi2d_z": source("drive_phi2d_z", "{vdd}", z[:-1] if short else z),
            "drive_phi2d_n": source("drive_phi2d_n", "{vdd}",
                                    (DN_RISE_NS + delays["n_on"], DN_FALL_NS + delays["n_off"])),
        }
        return "".join(text for node, text in nodes.items() if node not in without)

    # slowest on n_on and fastest on z_off2, rises and falls apart
    SETTLED = {"p_on": 0.31, "z_off": 0.23, "p_off": 0.37, "z_on": 0.29, "n_on": 0.43, "z_off2": 0.19, "n_off": 0.33,
               "z_on2": 0.27}

    def test_setup_is_the_slowest_delay_and_hold_minus_the_fastest(self):
        self.assertFigures(self.circuit(self.SETTLED), setup_ns=0.43, hold_ns=-0.19)

    def test_slowest_and_fastest_in_the_other_slots(self):
        delays = {"p_on": 0.47, "z_off": 0.23, "p_off": 0.37, "z_on": 0.29, "n_on": 0.21, "z_off2": 0.39,
                  "n_off": 0.33, "z_on2": 0.17}
        self.assertFigures(self.circuit(delays), setup_ns=0.47, hold_ns=-0.17)

    def test_drive_that_moves_before_its_decision_gives_a_positive_hold(self):
        """drive_phi2d_z falls 0.15 ns before dn rises, so dn changed after the drive that it gates had
        moved, and must hold 0.15 ns after phi2d falls."""
        self.assertFigures(self.circuit({**self.SETTLED, "z_off2": -0.15}), setup_ns=0.43, hold_ns=0.15)

    def test_drives_that_all_lead_their_decisions_give_a_negative_setup(self):
        delays = {"p_on": -0.31, "z_off": -0.23, "p_off": -0.37, "z_on": -0.29, "n_on": -0.43, "z_off2": -0.19,
                  "n_off": -0.33, "z_on2": -0.27}
        self.assertFigures(self.circuit(delays), setup_ns=-0.19, hold_ns=0.43)

    def test_missing_drive_fails(self):
        self.assertFails(self.circuit(self.SETTLED, without=("drive_phi2d_n",)), self.names,
                         r"no such vector as 'v\(drive_phi2d_n\)'")

    def test_drive_that_never_crosses_fails(self):
        self.assertFails(self.circuit(self.SETTLED, short=True), self.names, r"measure\s+z_on2 .*out of interval")

    def test_missing_decision_fails(self):
        self.assertFails(self.circuit(self.SETTLED, without=("dn",)), self.names, r"no such vector as 'v\(dn\)'")

    def test_missing_supply_fails(self):
        self.assertFails(self.circuit(self.SETTLED, without=("vdd",)), self.names, r"(?i)v\(vdd\)")


class PinDecision(DeckCase):
    deck = "clkgen_pin_decision.sp"
    names = ("setup_ns", "hold_ns")

    @staticmethod
    def circuit(delays, without=(), short=False):
        """dp and dn as the deck steps them, and each rail of each gated net crossing vddh/2 at the ns of
        delays after the crossing of the decision edge that moves it."""
        text = "vvdd vdd 0 {vdd}\n" if "vdd" not in without else ""
        text += "vvddh vddh 0 {vddh}\n" if "vddh" not in without else ""
        text += source("dp", "{vdd}", (DP_RISE_NS, DP_FALL_NS))
        text += source("dn", "{vdd}", (DN_RISE_NS, DN_FALL_NS))
        for side, starts_high in (("", False), ("_b", True)):
            z = [PHASE_2_NS, DP_RISE_NS + delays[f"z_off{side}"], DP_FALL_NS + delays[f"z_on{side}"],
                 DN_RISE_NS + delays[f"z_off2{side}"], DN_FALL_NS + delays[f"z_on2{side}"]]
            if short and side == "_b":
                z = z[:-1]
            rails = {
                "phi2d_p": (DP_RISE_NS + delays[f"p_on{side}"], DP_FALL_NS + delays[f"p_off{side}"]),
                "phi2d_z": z,
                "phi2d_n": (DN_RISE_NS + delays[f"n_on{side}"], DN_FALL_NS + delays[f"n_off{side}"]),
            }
            for net, crossings in rails.items():
                if net + side not in without:
                    text += source(net + side, "{vddh}", crossings, starts_high)
        return text

    # slowest on z_on_b and fastest on n_off, every rail and edge apart
    SETTLED = {"p_on": 1.31, "p_on_b": 1.27, "z_off": 1.23, "z_off_b": 1.35, "p_off": 1.12, "p_off_b": 1.18,
               "z_on": 1.29, "z_on_b": 1.49, "n_on": 1.41, "n_on_b": 1.37, "z_off2": 1.19, "z_off2_b": 1.25,
               "n_off": 1.07, "n_off_b": 1.14, "z_on2": 1.33, "z_on2_b": 1.21}

    def test_setup_is_the_slowest_delay_and_hold_minus_the_fastest(self):
        self.assertFigures(self.circuit(self.SETTLED), setup_ns=1.49, hold_ns=-1.07)

    def test_slowest_and_fastest_in_the_other_slots(self):
        delays = {**self.SETTLED, "z_on_b": 1.09, "n_off": 1.44, "p_on_b": 1.53, "z_on2_b": 1.03}
        self.assertFigures(self.circuit(delays), setup_ns=1.53, hold_ns=-1.03)

    def test_rail_that_moves_before_its_decision_gives_a_positive_hold(self):
        """phi2d_z_b rises 0.15 ns before dn rises, so dn changed after the rail that it gates had moved,
        and must hold 0.15 ns after phi2d falls."""
        self.assertFigures(self.circuit({**self.SETTLED, "z_off2_b": -0.15}), setup_ns=1.49, hold_ns=0.15)

    def test_rails_that_all_lead_their_decisions_give_a_negative_setup(self):
        delays = {name: -value / 4 for name, value in self.SETTLED.items()}
        self.assertFigures(self.circuit(delays), setup_ns=-1.07 / 4, hold_ns=1.49 / 4)

    def test_missing_rail_fails(self):
        self.assertFails(self.circuit(self.SETTLED, without=("phi2d_n_b",)), self.names,
                         r"no such vector as 'v\(phi2d_n_b\)'")

    def test_rail_that_never_crosses_fails(self):
        self.assertFails(self.circuit(self.SETTLED, short=True), self.names, r"measure\s+z_on2_b .*out of interval")

    def test_missing_high_supply_fails(self):
        self.assertFails(self.circuit(self.SETTLED, without=("vddh",)), self.names, r"(?i)v\(vddh\)")


class Phases(DeckCase):
    deck = "clkgen_phases.sp"
    names = ("phi2d_delay_ns", "gated_delay_ns")

    @staticmethod
    def circuit(phi2d, gated, without=(), phi2d_periods=3):
        """clk as the deck drives it, phi2d rising at the ns of phi2d after each fall of clk, and the gated
        net that each period selects, phi2d_p, phi2d_z and phi2d_n in turn, at the ns of gated. Every other
        rail that the deck writes out stays at 0 V."""
        rises = [fall + delay for fall, delay in zip(CLK_FALLS_NS, phi2d)]
        selected = [fall + delay for fall, delay in zip(CLK_FALLS_NS, gated)]
        phi2d_crossings = [START_NS, RELEASES_NS[0], rises[0], RELEASES_NS[1], rises[1], RELEASES_NS[2], rises[2]]
        nodes = {
            "vdd": "vvdd vdd 0 {vdd}\n",
            "vddh": "vvddh vddh 0 {vddh}\n",
            "clk": source("clk", "{vdd}", CLK_CROSSINGS_NS),
            "phi2d": source("phi2d", "{vddh}", phi2d_crossings[:2 * phi2d_periods + 1]),
            "phi2d_p": source("phi2d_p", "{vddh}", (START_NS, RELEASES_NS[0], selected[0], RELEASES_NS[1])),
            "phi2d_z": source("phi2d_z", "{vddh}", (selected[1], RELEASES_NS[2])),
            "phi2d_n": source("phi2d_n", "{vddh}", (selected[2],)),
        }
        for net in ("phi1", "phi1_b", "phi1d", "phi1d_b", "phi2", "phi2_b", "phi2d_b", "phi2d_p_b", "phi2d_z_b",
                    "phi2d_n_b"):
            nodes[net] = f"v{net} {net} 0 0\n"
        return "".join(text for node, text in nodes.items() if node not in without)

    def test_delays_are_the_slowest_period(self):
        self.assertFigures(self.circuit((0.61, 0.67, 0.57), (0.71, 0.66, 0.79)), phi2d_delay_ns=0.67,
                           gated_delay_ns=0.79)

    def test_slowest_period_in_the_other_slots(self):
        self.assertFigures(self.circuit((0.73, 0.59, 0.62), (0.69, 0.81, 0.63)), phi2d_delay_ns=0.73,
                           gated_delay_ns=0.81)
        self.assertFigures(self.circuit((0.52, 0.58, 0.64), (0.88, 0.81, 0.63)), phi2d_delay_ns=0.64,
                           gated_delay_ns=0.88)

    def test_rises_before_clk_falls_give_negative_delays(self):
        self.assertFigures(self.circuit((-0.21, -0.13, -0.27), (-0.31, -0.24, -0.17)), phi2d_delay_ns=-0.13,
                           gated_delay_ns=-0.17)

    def test_missing_gated_net_fails(self):
        self.assertFails(self.circuit((0.61, 0.67, 0.57), (0.71, 0.66, 0.79), without=("phi2d_n",)),
                         ("gated_delay_ns",), r"no such vector as 'v\(phi2d_n\)'")

    def test_phi2d_that_never_rises_in_a_period_fails(self):
        self.assertFails(self.circuit((0.61, 0.67, 0.57), (0.71, 0.66, 0.79), phi2d_periods=2),
                         ("phi2d_delay_ns",), r"measure\s+phi2d_minus .*out of interval")

    def test_missing_clock_fails(self):
        self.assertFails(self.circuit((0.61, 0.67, 0.57), (0.71, 0.66, 0.79), without=("clk",)), self.names,
                         r"no such vector as 'v\(clk\)'")


class Powerup(DeckCase):
    deck = "clkgen_powerup.sp"
    names = ("vddh_off_ua",)

    def test_current_drawn_from_vddh_is_positive(self):
        self.assertFigures("vvdd vdd 0 0\nvvddh vddh 0 {vddh}\nrload vddh 0 69.8k\n", TOLERANCE_UA,
                           vddh_off_ua=3.3 / 69.8e3 * 1e6)

    def test_current_returned_into_vddh_is_negative(self):
        """35 µA pushed into vddh against the 22 µA that the load draws."""
        self.assertFigures("vvdd vdd 0 0\nvvddh vddh 0 {vddh}\nrload vddh 0 150k\nireturn 0 vddh 35u\n",
                           TOLERANCE_UA, vddh_off_ua=-13.0)

    def test_missing_supply_source_fails(self):
        self.assertFails("vvdd vdd 0 0\nvsupply vddh 0 {vddh}\nrload vddh 0 69.8k\n", self.names, r"(?i)i\(vvddh\)")


if __name__ == "__main__":
    unittest.main()

import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("pulldown", "load_w", "load_l", "first_n", "first_p", "first_complement_n", "first_complement_p", "last_n", "last_p")


def deck_sizes(text):
    """The default sizes of the sizing deck and those of its first candidate, in um."""
    line = re.search(r"^\.param pulldown=.*$", text, re.M)
    if not line:
        raise ValueError("the deck has no .param line of sizes")
    defaults = dict(re.findall(r"(\w+)=(\S+)", line.group(0)))
    first = {}
    for name in NAMES:
        found = re.search(rf"^compose {name} values (\S+)", text, re.M)
        if not found:
            raise ValueError(f"the deck has no candidates of {name}")
        first[name] = float(found.group(1))
    return {name: float(defaults[name]) for name in NAMES}, first


def netlist_sizes(text):
    """The same sizes from the channel's netlist, the first stage of side B as first_n and first_p,
    that of side A as first_complement_n and first_complement_p, and the last stage per finger."""
    devices = {}
    for name, width, length in re.findall(r"^X(\w+) .* w=(\S+) l=(\S+)$", text, re.M):
        devices[name] = (float(width), float(length))
    fingers = [name for name in devices if name.startswith("last_a_n_f")]
    if len(fingers) != 3:
        raise ValueError(f"the last stage has {len(fingers)} nfet fingers, where the deck takes three")

    def device(name):
        if name not in devices:
            raise ValueError(f"the netlist has no {name}")
        return devices[name]

    return {
        "pulldown": device("pull_a")[0],
        "load_w": device("load_a")[0],
        "load_l": device("load_a")[1],
        "first_n": device("first_b_n")[0],
        "first_p": device("first_b_p")[0],
        "first_complement_n": device("first_a_n")[0],
        "first_complement_p": device("first_a_p")[0],
        "last_n": device("last_a_n_f0")[0],
        "last_p": device("last_a_p_f0")[0],
    }


class Sizing(unittest.TestCase):
    def test_first_candidate_is_the_compiled_channel(self):
        defaults, first = deck_sizes((ROOT / "benches/shifter_sizing.sp").read_text())
        compiled = netlist_sizes((ROOT / "netlist/ls_channel.spice").read_text())
        self.assertEqual(defaults, compiled)
        self.assertEqual(first, compiled)

    def test_a_changed_size_shows(self):
        text = (ROOT / "netlist/ls_channel.spice").read_text().replace("Xpull_a latch_a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5", "Xpull_a latch_a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75")
        defaults, _ = deck_sizes((ROOT / "benches/shifter_sizing.sp").read_text())
        self.assertNotEqual(netlist_sizes(text), defaults)

    def test_each_side_of_the_first_stage_shows(self):
        netlist = (ROOT / "netlist/ls_channel.spice").read_text()
        defaults, _ = deck_sizes((ROOT / "benches/shifter_sizing.sp").read_text())
        widths = {side: re.search(rf"^Xfirst_{side} .* w=(\S+) l=", netlist, re.M).group(1) for side in ("a_n", "a_p", "b_n", "b_p")}
        for side, name in (("b_n", "first_n"), ("b_p", "first_p"), ("a_n", "first_complement_n"), ("a_p", "first_complement_p")):
            changed = netlist_sizes(re.sub(rf"^(Xfirst_{side} .* w=)\S+", r"\g<1>0.6", netlist, flags=re.M))
            self.assertEqual(changed[name], 0.6)
            self.assertNotEqual(changed, defaults)
        # the two sides swapped
        self.assertNotEqual((widths["a_n"], widths["a_p"]), (widths["b_n"], widths["b_p"]), "the sides are alike, so a swap cannot show")
        swapped = netlist
        for a, b in (("a_n", "b_n"), ("a_p", "b_p")):
            swapped = re.sub(rf"^(Xfirst_{a} .* w=)\S+", rf"\g<1>{widths[b]}", swapped, flags=re.M)
            swapped = re.sub(rf"^(Xfirst_{b} .* w=)\S+", rf"\g<1>{widths[a]}", swapped, flags=re.M)
        self.assertNotEqual(netlist_sizes(swapped), defaults)

    def test_missing_lines_fail(self):
        with self.assertRaisesRegex(ValueError, "no .param line"):
            deck_sizes("title\n.end\n")
        with self.assertRaisesRegex(ValueError, "no candidates of pulldown"):
            deck_sizes(".param pulldown=1.5 load_w=0.42 load_l=0.5 first_n=0.5 first_p=1 last_n=1.5 last_p=3\n")
        with self.assertRaisesRegex(ValueError, "0 nfet fingers"):
            netlist_sizes("Xpull_a latch_a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5\n")
        netlist = (ROOT / "netlist/ls_channel.spice").read_text()
        with self.assertRaisesRegex(ValueError, "no first_a_p"):
            netlist_sizes(re.sub(r"^Xfirst_a_p .*\n", "", netlist, flags=re.M))


def slowest_edge(path, low=0.3, high=2.7):
    """The slower 10 to 90 % edge of v(out) in ns, from the waveform that wrdata wrote."""
    points = [tuple(map(float, line.split())) for line in path.read_text().splitlines()]
    if len(points) < 2:
        raise ValueError(f"{path}: {len(points)} samples")

    def crossing(level, rising):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if (v0 < level <= v1) if rising else (v0 > level >= v1):
                return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        raise ValueError(f"{path}: v(out) does not cross {level} V {'upwards' if rising else 'downwards'}")

    rise = crossing(high, True) - crossing(low, True)
    fall = crossing(low, False) - crossing(high, False)
    return max(rise, fall) * 1e9


class Figures(unittest.TestCase):
    def test_edge_and_energy_of_the_chosen_channel(self):
        """The deck's edge against the waveform it ran, and its energy against the loads alone:
        two outputs that each charge 200 fF to 3.0 V once a period take 3.6 pJ, and the
        channel's own nodes and its crossing currents add less than half of that again."""
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            self.fail("PDK_ROOT is not set")
        text = (ROOT / "benches/shifter_sizing.sp").read_text()
        text = re.sub(r"^(compose \w+ values \S+).*$", r"\1", text, flags=re.M)
        text = text.replace("foreach temperature -40 125", "foreach temperature 125")
        text = text.replace("    destroy\n", "    wrdata out.txt v(out)\n    destroy\n")
        self.assertIn("wrdata out.txt", text)
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "sizing.sp").write_text(text)
            (folder / "models.spice").write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice ss\n")
            done = subprocess.run(["ngspice", "-b", "sizing.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                                  env={**os.environ, "OMP_NUM_THREADS": "1"})
            found = re.findall(r"^candidate 0 at 125 C: delay_ns = (\S+) edge_ns = (\S+) energy_pj = (\S+)$", done.stdout, re.M)
            self.assertEqual((done.returncode, len(found)), (0, 1), done.stdout[-2000:] + done.stderr[-2000:])
            delay, edge, energy = map(float, found[0])
            waveform = slowest_edge(folder / "out.txt")
        print(f"\nls_channel sizing at ss and 125 C: edge {edge:.4f} ns from meas, {waveform:.4f} ns from the waveform, energy {energy:.3f} pJ")
        self.assertLess(abs(edge / waveform - 1), 0.02)
        self.assertGreater(energy, 3.6)
        self.assertLess(energy, 5.4)
        self.assertLess(delay, 3.0)

    def test_edge_of_a_garbled_or_flat_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "out.txt"
            path.write_text(" 0 0\n 1e-9 0.1\n")
            with self.assertRaisesRegex(ValueError, "does not cross"):
                slowest_edge(path)
            path.write_text(" 0 0\n")
            with self.assertRaisesRegex(ValueError, "1 samples"):
                slowest_edge(path)


if __name__ == "__main__":
    unittest.main()

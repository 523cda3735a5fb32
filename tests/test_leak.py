import math
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import leak  # noqa: E402
from post_case import CommonFails, PostCase  # noqa: E402

LIMIT_NA = 100.0
AGREEMENT_PCT = 1.0
PARAMETERS = ("id", "ibd", "isub", "igidl")


def currents(**amperes):
    """leak.txt as the deck writes it, 1 nA drawn from each supply unless given as state_supply."""
    return "".join(f"{state} {supply} {-amperes.get(f'{state}_{supply}', 1e-9):G}\n" for state, supply in leak.KEYS)


def subcircuits(netlist):
    """The ports and element lines of each subcircuit in netlist, in ngspice's lower case."""
    found, name = {}, None
    for line in netlist.read_text().lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            name = fields[1]
            found[name] = (fields[2:], [])
        elif fields[0].startswith(".ends"):
            name = None
        elif name:
            found[name][1].append(fields)
    return found


def devices(netlist, cell="ls_channel", nodes=None, prefix=""):
    """(path, drain, gate, source, body, model) of each transistor under cell, flattened, with the
    nodes that the top cell knows by name."""
    cells = subcircuits(netlist)
    if cell not in cells:
        raise AssertionError(f"{netlist}: no subcircuit {cell}")
    ports, elements = cells[cell]
    nodes = nodes or {port: port for port in ports}
    found = []
    for fields in elements:
        terminals = [text for text in fields[1:] if "=" not in text]
        if not fields[0].startswith("x") or not terminals:
            raise AssertionError(f"{netlist}: '{' '.join(fields)[:60]}' in {cell} is neither a transistor nor a cell")
        *connected, model = terminals
        mapped = [nodes.get(node, prefix + node) for node in connected]
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model) and len(mapped) == 4:
            found.append((prefix + fields[0], *mapped, model))
        elif model in cells and len(mapped) == len(cells[model][0]):
            found += devices(netlist, model, dict(zip(cells[model][0], mapped)), f"{prefix}{fields[0]}.")
        else:
            raise AssertionError(f"{netlist}: '{' '.join(fields)[:60]}' in {cell} is neither a transistor nor a cell")
    if not found:
        raise AssertionError(f"{netlist}: no transistor under {cell}")
    return found


def probes(transistors):
    """Control lines that print each parameter of each transistor of each instance of the bench."""
    text = ""
    for state in leak.STATES:
        for name, *_, model in transistors:
            for parameter in PARAMETERS:
                text += f"let probe = @m.x{state}.{name}.m{model}[{parameter}]\n"
                text += f"echo \"device {state} {name} {parameter} $&probe\"\n"
    return text


def readings(output, transistors):
    """The parameters that probes printed, by state and transistor. A missing, repeated or garbled one is an error."""
    found = {}
    for state, name, parameter, value in re.findall(r"^device (\w+) (\S+) (\w+) (.*?)\s*$", output, re.M):
        key = (state, name, parameter)
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if key in found or not math.isfinite(number):
            raise AssertionError(f"ngspice printed {' '.join(key)} twice or as '{value[:30]}'")
        found[key] = number
    expected = {(state, name, parameter) for state in leak.STATES for name, *_ in transistors for parameter in PARAMETERS}
    if set(found) != expected:
        raise AssertionError(f"ngspice printed {len(found)} device parameters, not {len(expected)}")
    return found


def drain_amperes(found, state, name):
    # ngspice's [id] is the channel's current alone, so the drain junction's [ibd], which carries gmin,
    # and the GIDL and substrate currents are added to make the drain's terminal current
    values = {parameter: found[state, name, parameter] for parameter in PARAMETERS}
    return values["id"] + values["isub"] + values["igidl"] - values["ibd"]


def drawn(found, transistors):
    """Amperes that each supply of each state gives, from the transistors whose source and body sit on it."""
    sums = {}
    for state, supply in leak.KEYS:
        total = 0.0
        for name, drain, _, source, body, _ in transistors:
            if source == body == supply != drain:
                total += drain_amperes(found, state, name)
            elif supply in (drain, source, body):
                raise AssertionError(f"{name} meets {supply} other than by its source and body")
        sums[state, supply] = total
    return sums


class Case(PostCase):
    module = leak
    file = "leak.txt"
    names = ("static_na", "vddh_off_na")


class Static(Case):
    def test_just_past_the_limit_in_either_state_is_reported_past_it(self):
        low = self.figures(self.write(currents(low_vdd=0.5e-9, low_vddh=99.501e-9), "low.txt"))["static_na"]
        high = self.figures(self.write(currents(high_vdd=0.5e-9, high_vddh=99.501e-9), "high.txt"))["static_na"]
        self.assertEqual(low, high)
        self.assertGreater(low, LIMIT_NA)
        self.assertAlmostEqual(low, 100.001, places=6)

    def test_off_state_is_reported_apart(self):
        values = self.figures(self.write(currents(off_vddh=4.2e-6, off_vdd=1e-3)))
        self.assertAlmostEqual(values["static_na"], 2.0, places=9)
        self.assertAlmostEqual(values["vddh_off_na"], 4200.0, places=6)

    def test_sign_is_dropped(self):
        text = currents().replace("low vddh -", "low vddh ")
        self.assertAlmostEqual(self.figures(self.write(text))["static_na"], 2.0, places=9)

    def test_signoff_folder_is_read(self):
        self.write(currents(high_vdd=3e-9))
        values = self.figures(environment={"SIGNOFF_DIR": str(self.dir)})
        self.assertAlmostEqual(values["static_na"], 4.0, places=9)


class Fails(CommonFails, Case):
    def test_garbled_value_fails(self):
        for value in ("lots", "nan", "-inf", "1e", "$&i(vhigh_vdd)"):
            with self.subTest(value):
                text = currents().replace("high vdd -1E-09", f"high vdd {value}")
                self.fails(self.write(text), "line 3 has no current of high vdd")

    def test_missing_value_fails(self):
        self.fails(self.write(currents().replace("high vdd -1E-09", "high vdd")), "line 3 is not a state, a supply")
        self.fails(self.write(currents().replace("off vddh -1E-09\n", "")), "no current of off vddh")

    def test_unknown_and_repeated_lines_fail(self):
        self.fails(self.write(currents().replace("low vdd ", "lo vdd ")), "line 1 is not a state")
        self.fails(self.write(currents() + "low vddh -1E-09\n"), "line 7 repeats the current of low vddh")
        self.fails(self.write(currents() + "\n"), "line 7 is not a state")


class Ngspice(Case):
    def run_deck(self, transistors):
        """ngspice's output for the bench at tt and 27 C, with the currents of every transistor
        printed from the same operating point."""
        return self.run_bench("benches/leak.sp", probes(transistors))

    def test_supply_currents_agree_with_the_transistors(self):
        netlist = ROOT / "netlist/ls_channel.spice"
        if not netlist.is_file():
            self.fail(f"{netlist}: no such file")
        transistors = devices(netlist)
        sums = drawn(readings(self.run_deck(transistors), transistors), transistors)
        figures, notes = self.signed_off()
        self.assertEqual(notes, "")
        print(f"\nls_channel: static_na {figures['static_na']:.4g} and vddh_off_na {figures['vddh_off_na']:.4g} "
              "at tt and 27 C")
        # each supply current is held to its own transistors, not the total alone, since the two states
        # draw from vdd through different devices, so that a swapped state shows as a factor of two does.
        # The off instance's vdd stands at 0 V and carries some 1e-25 A, which is left out.
        found = leak.currents(self.dir / "leak.txt")
        for key in leak.KEYS:
            if key != ("off", "vdd"):
                with self.subTest(key):
                    self.assertLess(abs(-found[key] / sums[key] - 1) * 100, AGREEMENT_PCT)
        static = max(sums[state, "vdd"] + sums[state, "vddh"] for state in ("low", "high")) * 1e9
        self.assertLess(abs(figures["static_na"] / static - 1) * 100, AGREEMENT_PCT)
        self.assertLess(abs(figures["vddh_off_na"] / (sums["off", "vddh"] * 1e9) - 1) * 100, AGREEMENT_PCT)


if __name__ == "__main__":
    unittest.main()

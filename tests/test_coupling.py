import contextlib
import hashlib
import io
import json
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/coupling"
sys.path.insert(0, str(ROOT / "checks"))

import coupling  # noqa: E402
from coupling import Failed, Rect  # noqa: E402

# estimate of the case's vrefn and vrefp: 20 um at 0.4 um, and the vrefn track of 0.33 um over the vrefp row of 0.4 um
SIDE_AF = 20 * 50 / (0.4 + 0.3)
CROSSING_AF = 86.19 * 0.33 * 0.4 + 69.85 * 2 * 0.4 + 44.43 * 2 * 0.33
ESTIMATE_FF = (SIDE_AF + CROSSING_AF) / 1000


class Case(unittest.TestCase):
    def setUp(self):
        self.dir = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def copy(self, name, to=None, changes=()):
        """A case file in the test's folder, with each (old, new) of changes made."""
        text = (CASES / name).read_text()
        for old, new in changes:
            self.assertIn(old, text)
            text = text.replace(old, new)
        path = self.dir / (to or name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def run_main(self, *arguments, environment=None):
        with contextlib.redirect_stdout(io.StringIO()) as out:
            code = coupling.main(list(map(str, arguments)), {} if environment is None else environment)
        return code, out.getvalue()

    def fails(self, pattern, *arguments, **options):
        code, out = self.run_main(*arguments, **options)
        self.assertEqual(code, 1, out)
        self.assertRegex(out, f"^FAIL coupling: {pattern}")


class Table(Case):
    def core(self, *changes):
        self.copy("caparray_4.spice")
        return coupling.read(self.copy("stage1_core.spice", changes=changes), "stage1_core")

    def test_pair_is_summed_in_both_orders(self):
        core = self.core()
        self.assertAlmostEqual(core.coupling("ampinp", "voutp"), 2.5)
        self.assertAlmostEqual(core.coupling("voutp", "ampinp"), 2.5)

    def test_pieces_of_a_net_count_as_the_net(self):
        self.assertAlmostEqual(self.core().coupling("voutn", "ampinn"), 1.5)

    def test_continuation_line_and_units_are_read(self):
        self.assertAlmostEqual(self.core().coupling("sump", "csp"), 11.5)
        self.assertIn("vss", self.core().nets)
        for text, value in (("2.5881e-15", 2.5881e-15), ("2.5f", 2.5e-15), ("2.5fF", 2.5e-15), ("1meg", 1e6), ("3", 3.0)):
            self.assertAlmostEqual(coupling.farads(text), value, msg=text)

    def test_pair_without_a_capacitor_is_zero(self):
        self.assertEqual(self.core().coupling("sump", "voutp"), 0.0)

    def test_table_subtracts_the_array(self):
        self.copy("caparray_4.spice")
        code, out = self.run_main(self.copy("stage1_core.spice"))
        self.assertEqual(code, 0, out)
        lines = {line.split("  ")[0]: line.split()[-1] for line in out.splitlines()}
        self.assertEqual(lines["coupling in fF"], "stage1_core")
        self.assertEqual(lines["array"], "caparray_4")
        expected = {"ampinp to voutp": "2.500", "ampinn to voutn": "1.500", "sump to voutp": "0.000",
                    "sump to csp": "11.500", "sump to vinp": "0.005", "sump to csp, added": "0.500",
                    "sump to cfp, added": "0.500", "sumn to csn, added": "0.000", "sumn to cfn, added": "11.000",
                    "sump to csp, array": "11.000", "sump to cfp, array": "10.500", "sump to cfn, array": "0.000",
                    "sumn to cfp, array": "0.000"}
        for name, value in expected.items():
            self.assertEqual(lines[name], value, name)
        self.assertEqual(len(lines), 2 + len(coupling.PAIRS) + len(coupling.PLATES) + len(coupling.ARRAY))

    def test_missing_file_fails(self):
        self.fails(".*stage1_core.spice: no such file", self.dir / "stage1_core.spice")

    def test_empty_file_fails(self):
        path = self.dir / "stage1_core.spice"
        path.write_text("\n")
        self.fails(".*stage1_core.spice: the file is empty", path)

    def test_netlist_without_the_core_fails(self):
        path = self.copy("stage1_core.spice", changes=[(".subckt stage1_core", ".subckt stage2_core")])
        self.fails(".*stage1_core.spice: no .subckt stage1_core$", path)
        path = self.copy("stage1_core.spice", changes=[(".ends stage1_core\n", "")])
        self.fails(r".*stage1_core.spice:2: .subckt stage1_core has no .ends", path)

    def test_garbled_capacitor_fails(self):
        cases = [("Cw4 sump csp 10e-15", "Cw4 sump csp 10e-1x5", 15, "capacitor Cw4 has no value but '10e-1x5'"),
                 ("Cw4 sump csp 10e-15", "Cw4 sump 10e-15", 15, "capacitor Cw4 has 2 fields"),
                 ("+ 1.5e-15", "+ 1.5e-15 cfp", 16, "capacitor Cw5 has 4 fields"),
                 ("* stage1_core, a case", "+ stage1_core, a case", 1, "a continuation line with no statement")]
        for old, new, line, reason in cases:
            path = self.copy("stage1_core.spice", changes=[(old, new)])
            self.fails(f".*stage1_core.spice:{line}: {reason}", path)

    def test_unknown_net_fails(self):
        with self.assertRaisesRegex(Failed, r"stage1_core.spice:2: .subckt stage1_core has no net voutq$"):
            self.core().coupling("ampinp", "voutq")
        path = self.copy("stage1_core.spice", changes=[(" vinp", " vinq")])
        self.fails(".*stage1_core.spice:2: .subckt stage1_core has no net vinp", path)

    def test_missing_or_other_array_fails(self):
        path = self.copy("stage1_core.spice")
        self.fails(".*caparray_4.spice: no such file", path)
        self.copy("caparray_4.spice", changes=[("X4 sumn cfn", "X4 vss vss")])
        self.fails(".*caparray_4.spice: .subckt caparray_4 holds 3 active units, where stage1_core holds 4", path)


class Estimate(Case):
    def setUp(self):
        super().setUp()
        self.copy("stage1_core.lef", "build/lef/stage1_core.lef")
        self.copy("stage1_core.txt", "build/placed/stage1_core.txt")
        self.copy("stage1_core.spice", "build/signoff/mdac/netlists/stage1_core.spice")
        (self.dir / "build/gds").mkdir()
        (self.dir / "build/gds/stage1_core.gds").write_bytes(b"stand-in for the stream")
        self.signed()

    def signed(self):
        """A report of the sign-off that read the build as it stands."""
        name = "build/gds/stage1_core.gds"
        inputs = {name: hashlib.sha256((self.dir / name).read_bytes()).hexdigest()}
        (self.dir / "build/signoff/mdac/report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))

    def extracted(self, femtofarads):
        self.copy("stage1_core.spice", "build/signoff/mdac/netlists/stage1_core.spice",
                  [("Cw11 vrefn vrefp 1.5e-15", f"Cw11 vrefn vrefp {femtofarads:.6f}f")])

    def estimate(self):
        return coupling.estimate(self.dir, CASES / "magic.tech")

    def test_case_by_hand(self):
        self.assertEqual(self.estimate(),
                         "coupling estimate stage1_core vrefn to vrefp: 20 um side by side at 0.4 um, 1.429 fF, and 1 crossing, "
                         f"0.097 fF, together {ESTIMATE_FF:.3f} fF; extracted 1.500 fF, -1.6 %, limit 30 %")
        rules = coupling.coefficients(CASES / "magic.tech")
        track, row = Rect(4935, 2300, 5265, 10000), Rect(0, 2400, 20000, 2800)
        self.assertAlmostEqual(coupling.crossing(track, row, rules), CROSSING_AF)

    def test_just_past_the_limit_fails_both_ways(self):
        for ratio in (1.299, 0.701):
            self.extracted(ESTIMATE_FF * ratio)
            self.assertRegex(self.estimate(), r"[+-]29.9 %, limit 30 %$")
        for ratio in (1.301, 0.699, 2.0, 0.5):
            self.extracted(ESTIMATE_FF * ratio)
            with self.assertRaisesRegex(Failed, r"[+-]30.1 %, beyond 30 %$" if ratio in (1.301, 0.699) else "beyond 30 %"):
                self.estimate()

    def test_longest_run_is_chosen_in_either_order(self):
        rows = [("vrefn", "signal", Rect(0, 1600, 12000, 2000)), ("vrefp", "signal", Rect(0, 2400, 20000, 2800)),
                ("vcm", "signal", Rect(0, 3200, 15000, 3600)), ("vddh", "power", Rect(0, 4000, 20000, 4400)),
                ("voutp", "signal", Rect(0, 4800, 20000, 5200))]
        for order in (rows, rows[::-1]):
            self.assertEqual(coupling.choose(*coupling.facing(order)), ("vrefp", "vcm"))
        shorter = rows[:2] + [("vcm", "signal", Rect(0, 3200, 11000, 3600))]
        for order in (shorter, shorter[::-1]):
            self.assertEqual(coupling.choose(*coupling.facing(order)), ("vrefn", "vrefp"))

    def test_tie_takes_the_lowest_pair_in_either_order(self):
        rows = [("vrefn", "signal", Rect(0, 1600, 20000, 2000)), ("vrefp", "signal", Rect(0, 2400, 20000, 2800)),
                ("vcm", "signal", Rect(0, 3200, 20000, 3600))]
        for order in (rows, rows[::-1]):
            self.assertEqual(coupling.choose(*coupling.facing(order)), ("vrefn", "vrefp"))

    def test_pin_between_rows_takes_its_length_from_the_run(self):
        rows = [("vrefn", "signal", Rect(0, 1600, 20000, 2000)), ("vrefp", "signal", Rect(0, 3200, 20000, 3600)),
                ("vcm", "signal", Rect(5000, 2400, 20000, 2800))]
        runs, _ = coupling.facing(rows)
        self.assertEqual(runs[("vrefn", "vrefp")], [(5000, 1200)])

    def test_missing_lef_pin_fails(self):
        self.copy("stage1_core.lef", "build/lef/stage1_core.lef", [("LAYER met2", "LAYER met3")])
        with self.assertRaisesRegex(Failed, "stage1_core.lef: no two horizontal met2 signal pins face each other"):
            self.estimate()
        self.copy("stage1_core.lef", "build/lef/stage1_core.lef", [("PIN vrefp", "PIN vrefq"), ("END vrefp", "END vrefq")])
        with self.assertRaisesRegex(Failed, r"stage1_core.spice:2: .subckt stage1_core has no net vrefq"):
            self.estimate()

    def test_missing_lef_netlist_or_placement_fails(self):
        for name in ("build/signoff/mdac/netlists/stage1_core.spice", "build/placed/stage1_core.txt", "build/lef/stage1_core.lef"):
            (self.dir / name).unlink()
            with self.assertRaisesRegex(Failed, f"{name}: no such file"):
                self.estimate()

    def test_build_after_the_sign_off_fails(self):
        (self.dir / "build/gds/stage1_core.gds").write_bytes(b"another stream")
        with self.assertRaisesRegex(Failed, "stage1_core.gds differs from the layout that the sign-off extracted"):
            self.estimate()
        (self.dir / "build/signoff/mdac/report.json").unlink()
        with self.assertRaisesRegex(Failed, "report.json: no such file"):
            self.estimate()

    def test_tech_file_without_a_rule_fails(self):
        tech = self.copy("magic.tech", changes=[(" defaultsideoverlap allm2 metal2 allm3 metal3 44.43\n", "")])
        with self.assertRaisesRegex(Failed, "magic.tech: the first style of the extract section has no defaultsideoverlap allm2"):
            coupling.estimate(self.dir, tech)
        tech = self.copy("magic.tech", changes=[("allm2 metal2      50\t0.3", "allm2 metal2      fifty")])
        with self.assertRaisesRegex(Failed, r"magic.tech:\d+: cannot read 'defaultsidewall"):
            coupling.estimate(self.dir, tech)

    def test_kit_rules(self):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            self.fail("PDK_ROOT is not set")
        rules = coupling.coefficients(Path(pdk) / coupling.TECH)
        self.assertEqual(rules, {"sidewall": [50.0, 0.3], "overlap": [86.19], "fringe_down": [69.85], "fringe_up": [44.43]})

    def test_main_without_pdk_root_fails(self):
        self.fails("PDK_ROOT is not set$", "--estimate")


if __name__ == "__main__":
    unittest.main()

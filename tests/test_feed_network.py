import dataclasses
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "feed_network"
SCRIPT = ROOT / "characterisation" / "feed_network.py"
REPORT = ROOT / "characterisation" / "feed_network.txt"
PRODUCT = ROOT / "descriptions" / "dac10.toml"

sys.path.insert(0, str(ROOT / "characterisation"))
import feed_network  # noqa: E402
from feed_network import FeedError, Network  # noqa: E402

AGREEMENT = 0.1


def agrees(value, reference):
    return abs(value / reference - 1.0) <= AGREEMENT


def product_unit():
    return feed_network.read_unit(feed_network.LEF)


def product_model():
    geometry = feed_network.geometry_from(feed_network.read_description(PRODUCT), product_unit())
    return geometry, feed_network.read_sheets(feed_network.kit_tech())


def hand_sheets():
    return {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "li": 12.8, "via1": 4.5,
            "via2": 3.41, "mcon": 9.3, "licon": 585.0}


def run_script(*arguments):
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "feed_network.txt"
        result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments),
                                 "--out", str(out)], capture_output=True, text=True)
        text = out.read_text() if out.exists() else None
    return result, text


def figure(text, case):
    match = re.search(rf"^{case}: .*?^  spread ([0-9.]+) %", text, re.M | re.S)
    if match is None:
        raise AssertionError(f"no spread for {case} in the report")
    return float(match.group(1))


class SolverTest(unittest.TestCase):
    def test_three_nodes(self):
        # pin to A 2 ohm, A to B 3 ohm, pin to B 6 ohm, 1 A out of A and 2 A out of B
        # A: dA/2 = 1 + (dB - dA)/3, so 5 dA - 2 dB = 6
        # B: (dB - dA)/3 + dB/6 = 2, so -2 dA + 3 dB = 12
        # dB = 72/11, dA = (6 + 2 dB)/5 = 42/11
        network = Network()
        a, b = network.node("a"), network.node("b")
        network.resistor(0, a, 2.0)
        network.resistor(a, b, 3.0)
        network.resistor(0, b, 6.0)
        network.load(a, 1.0)
        network.load(b, 2.0)
        drops = network.solve()
        self.assertAlmostEqual(drops[0], 0.0, delta=1e-9)
        self.assertAlmostEqual(drops[a], 42 / 11, delta=1e-9)
        self.assertAlmostEqual(drops[b], 72 / 11, delta=1e-9)

    def test_uniformly_loaded_ladder(self):
        # five taps of 1 mA, 0.5 ohm between taps, fed through 0.2 ohm at the first tap
        # first tap: 5 mA * 0.2 = 1.0 mV; far tap: 1.0 + 0.5 * (4 + 3 + 2 + 1) = 6.0 mV,
        # which is 1.0 mV plus I R / 2 with I = 5 mA and R = 2 ohm over the four segments
        network = Network()
        taps = [network.node(f"tap {k}") for k in range(5)]
        network.resistor(0, taps[0], 0.2)
        for near, far in zip(taps, taps[1:]):
            network.resistor(near, far, 0.5)
        for tap in taps:
            network.load(tap, 1e-3)
        drops = network.solve()
        self.assertAlmostEqual(drops[taps[0]], 1.0e-3, delta=1e-12)
        self.assertAlmostEqual(drops[taps[-1]], 6.0e-3, delta=1e-12)

    def test_node_without_path_fails(self):
        network = Network()
        a, b, c = network.node("a"), network.node("b"), network.node("island")
        network.resistor(0, a, 1.0)
        network.resistor(a, b, 1.0)
        network.load(c, 1e-6)
        with self.assertRaises(FeedError):
            network.solve()

    def test_bad_resistors_fail(self):
        network = Network()
        a = network.node("a")
        for ohms in (0.0, -1.0, float("nan"), float("inf")):
            with self.subTest(ohms=ohms), self.assertRaises(FeedError):
                network.resistor(0, a, ohms)
        with self.assertRaises(FeedError):
            network.resistor(a, a, 1.0)
        with self.assertRaises(FeedError):
            network.resistor(a, 7, 1.0)


class JudgeTest(unittest.TestCase):
    def test_clean_limit(self):
        self.assertTrue(feed_network.judge("clean", 0.049))
        self.assertFalse(feed_network.judge("clean", 0.051))

    def test_fault_limit(self):
        self.assertFalse(feed_network.judge("feed_strap", 0.19))
        self.assertTrue(feed_network.judge("feed_strap", 0.21))

    def test_unreadable_figure_fails(self):
        for case in ("clean", "feed_strap"):
            self.assertFalse(feed_network.judge(case, float("nan")))
        with self.assertRaises(FeedError):
            feed_network.judge("nokit", 0.01)


class SpreadTest(unittest.TestCase):
    def test_best_and_worst_in_both_orders(self):
        cells = [((0, 0), 32.0e-6), ((1, 0), 31.9e-6), ((0, 1), 32.1e-6)]
        for order in (cells, cells[::-1]):
            pct, best, worst = feed_network.spread(dict(order))
            self.assertEqual(best, (0, 1))
            self.assertEqual(worst, (1, 0))
            self.assertAlmostEqual(pct, 0.2 / 32.0 * 100, places=9)

    def test_bad_cells_fail(self):
        for cells in ({(0, 0): 32e-6}, {(0, 0): 32e-6, (1, 0): float("nan")},
                      {(0, 0): 32e-6, (1, 0): 0.0}):
            with self.subTest(cells=cells), self.assertRaises(FeedError):
                feed_network.spread(cells)

    def test_drop_lowers_the_cell_current(self):
        geometry = feed_network.geometry_from(feed_network.read_description(CASES / "good.toml"),
                                              product_unit())
        model = feed_network.build(geometry, hand_sheets())
        drops = np.zeros(model.network.size)
        drops[model.source[0, 0]] = 1e-3
        drops[model.source[2, 8]] = 2e-3
        cells = feed_network.cell_currents(model, drops)
        self.assertEqual(len(cells), 63)
        self.assertNotIn((3, 4), cells)
        self.assertAlmostEqual(cells[(0, 0)], 32e-6 - 2e-6 * 1.65 * 1e-3, delta=1e-15)
        self.assertAlmostEqual(cells[(1, 1)], 32e-6 - 2e-6 * 1.65 * 2e-3, delta=1e-15)
        self.assertAlmostEqual(cells[(5, 5)], 32e-6, delta=1e-15)
        _, best, worst = feed_network.spread(cells)
        self.assertEqual(worst, (1, 1))


class DescriptionTest(unittest.TestCase):
    def test_good(self):
        description = feed_network.read_description(CASES / "good.toml")
        self.assertEqual(description["grid"], 8)
        self.assertEqual(description["lsb_slot"], (3, 4))
        self.assertAlmostEqual(description["unit_current_a"], 2e-6)
        self.assertEqual(description["strap_w"], 14.8)
        self.assertEqual(description["bus_w"], 10.0)

    def test_bad_descriptions_fail(self):
        for name in ("missing.toml", "garbled.toml", "missing_feed.toml", "odd_unary.toml",
                     "slot_off_grid.toml", "strap_text.toml"):
            with self.subTest(name=name), self.assertRaises(FeedError):
                feed_network.read_description(CASES / name)

    def test_strap_that_misses_the_vias_fails(self):
        description = feed_network.read_description(CASES / "strap_past_vias.toml")
        with self.assertRaises(FeedError):
            feed_network.geometry_from(description, product_unit())

    def test_source_mcon_on_the_via_stack_fails(self):
        description = feed_network.read_description(CASES / "good.toml")
        unit = product_unit()
        x = feed_network.VIA_X_UM
        for strap, fails in (((x - 0.085, 0.775, x + 0.085, 1.44), True),
                             ((x - 0.095, 0.775, x + 0.075, 1.44), False)):
            moved = dataclasses.replace(unit, strap=strap)
            with self.subTest(strap=strap):
                if fails:
                    with self.assertRaises(FeedError):
                        feed_network.geometry_from(description, moved)
                else:
                    feed_network.geometry_from(description, moved)

    def test_unit(self):
        unit = product_unit()
        self.assertEqual(unit.pitch, (7.64, 2.175))
        self.assertEqual(unit.rail, (0.73, 0.99))
        self.assertEqual(unit.well_rail, (0.36, 0.59))
        self.assertAlmostEqual(unit.source_x, 0.475, places=9)
        self.assertAlmostEqual(unit.contact_y, 1.275, places=9)
        self.assertAlmostEqual(unit.li_length, 0.415, places=9)
        self.assertAlmostEqual(unit.li_w, 0.17, places=9)

    def test_bad_lef_fails(self):
        for name in ("missing.lef", "no_size.lef", "short_rail.lef", "no_strap.lef",
                     "garbled_rect.lef", "no_well.lef"):
            with self.subTest(name=name), self.assertRaises(FeedError):
                feed_network.read_unit(CASES / name)


class FloorplanTest(unittest.TestCase):
    """The planned floorplan against the built views of the matrix and its n-well ring."""

    @classmethod
    def setUpClass(cls):
        cls.geometry, _ = product_model()
        cls.lef = ROOT / "views" / "lef"

    def test_cell_outline(self):
        path = self.lef / "dac10_sources.lef"
        body = feed_network.lef_macro(path, "dac10_sources")
        width, height = feed_network.lef_size(body, path, "dac10_sources")
        self.assertAlmostEqual(width, self.geometry.width + 2 * self.geometry.rings_x, places=6)
        self.assertAlmostEqual(height, self.geometry.bus_y[1] + self.geometry.rings_y, places=6)

    def test_pin_centre(self):
        path = self.lef / "dac10_sources.lef"
        body = feed_network.lef_macro(path, "dac10_sources")
        x0, y0, x1, y1 = feed_network.lef_pin(body, "VDDA", "met3", path)
        pin_x, pin_y = self.geometry.pin
        self.assertAlmostEqual((x0 + x1) / 2 - self.geometry.rings_x, pin_x, places=6)
        self.assertAlmostEqual((y0 + y1) / 2 - self.geometry.rings_y, pin_y, places=6)
        self.assertAlmostEqual(y1 - y0, feed_network.PIN_H_UM, places=6)

    def test_nwell_ring_metal(self):
        path = self.lef / "nwell_ring.lef"
        body = feed_network.lef_macro(path, "nwell_ring")
        metal = feed_network.lef_obstructions(body, "met1", path)
        self.assertEqual(len(metal), 4)
        widths = {round(min(x1 - x0, y1 - y0), 6) for x0, y0, x1, y1 in metal}
        self.assertEqual(widths, {feed_network.RING_W_UM})


class TechTest(unittest.TestCase):
    def test_nominal_variant_is_picked(self):
        sheets = feed_network.read_sheets(CASES / "good.tech")
        self.assertEqual(sheets["style"], "ngspice()")
        self.assertEqual((sheets["metal1"], sheets["metal2"], sheets["metal3"], sheets["li"]),
                         (0.1, 0.1, 0.04, 12.8))
        self.assertEqual((sheets["via1"], sheets["via2"], sheets["mcon"], sheets["licon"]),
                         (4.0, 3.0, 9.3, 585.0))
        self.assertEqual(sheets["unlike"], ["ngspice(hrhc)", "ngspice(lrlc)"])

    def test_bad_tech_files_fail(self):
        for name in ("missing.tech", "no_metal3.tech", "garbled_value.tech", "no_extract.tech",
                     "twice.tech", "no_licon.tech"):
            with self.subTest(name=name), self.assertRaises(FeedError):
                feed_network.read_sheets(CASES / name)

    def test_kit_values(self):
        sheets = feed_network.read_sheets(feed_network.kit_tech())
        self.assertEqual(sheets["style"], "ngspice()")
        self.assertEqual((sheets["metal1"], sheets["metal2"], sheets["metal3"], sheets["li"]),
                         (0.125, 0.125, 0.047, 12.8))
        self.assertEqual((sheets["via1"], sheets["via2"], sheets["mcon"], sheets["licon"]),
                         (4.5, 3.41, 9.3, 585.0))


class ScriptTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result, cls.text = run_script(PRODUCT)

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.assertIsNotNone(self.text)

    def test_clean_under_limit(self):
        self.assertLess(figure(self.text, "clean"), 0.05)

    def test_fault_over_limit(self):
        self.assertGreater(figure(self.text, "feed_strap"), 0.2)

    def test_four_contacts_in_the_report(self):
        table = self.text.split("four source contacts, clean")[1].splitlines()
        rows = [line for line in table if re.match(r"  (nearest|farthest) column", line)]
        self.assertEqual([row.split("  ")[1].strip() for row in rows],
                         ["nearest column, nearest unit", "nearest column, farthest unit",
                          "farthest column, nearest unit", "farthest column, farthest unit"])
        for row in rows:
            rail, contact = map(float, row.split()[-2:])
            self.assertAlmostEqual(contact - rail, 1.2511, delta=1e-4)

    def test_report_header(self):
        self.assertEqual(self.text.splitlines()[0],
                         "# written by characterisation/feed_network.py from "
                         "descriptions/dac10.toml, not to be edited")
        self.assertIn("ngspice()", self.text)

    def test_committed_report_is_current(self):
        self.assertEqual(REPORT.read_text(), self.text)

    def test_failed_requirement_exits_one(self):
        # 50 uA units multiply every drop by 25, which takes the clean spread past 0.05 %
        result, text = run_script(CASES / "eight_bits_heavy.toml")
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertGreater(figure(text, "clean"), 0.05)
        self.assertIn("FAIL", text)

    def test_inputs_that_cannot_be_read(self):
        for arguments in ((CASES / "missing.toml",), (CASES / "garbled.toml",),
                          (PRODUCT, "--lef", CASES / "missing.lef"),
                          (PRODUCT, "--tech", CASES / "no_metal3.tech")):
            with self.subTest(arguments=arguments):
                result, text = run_script(*arguments)
                self.assertEqual(result.returncode, 2, result.stdout)
                self.assertIn("feed_network: error", result.stderr)
                self.assertIsNone(text)


class StrapCrossCheckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.geometry, cls.sheets = product_model()
        cls.model = feed_network.build(cls.geometry, cls.sheets)
        cls.drops = cls.model.network.solve()

    def comb_ratio(self, model, drops):
        columns = range(self.geometry.grid)
        modelled = np.mean([feed_network.strap_drop(model, drops, c) for c in columns])
        closed = np.mean([feed_network.strap_closed_form(self.model, self.sheets, c)
                          for c in columns])
        return modelled / closed

    # listed miss: the unit rails tie neighbouring straps together, so the straps next to the
    # pin carry about 380 uA and the outer ones about 180 uA instead of their columns' 256 uA,
    # and single straps read 0.73 to 1.41 times I R / 2
    @unittest.expectedFailure
    def test_each_strap_against_closed_form(self):
        ratios = [feed_network.strap_drop(self.model, self.drops, c)
                  / feed_network.strap_closed_form(self.model, self.sheets, c)
                  for c in range(self.geometry.grid)]
        self.assertTrue(all(abs(ratio - 1) <= AGREEMENT for ratio in ratios), ratios)

    def test_comb_against_closed_form(self):
        # the rails only move current between straps, so the mean strap is loaded uniformly
        self.assertTrue(agrees(self.comb_ratio(self.model, self.drops), 1.0))

    def test_cross_check_rejects_doubled_sheet(self):
        doubled = dict(self.sheets, metal3=2 * self.sheets["metal3"])
        model = feed_network.build(self.geometry, doubled)
        ratio = self.comb_ratio(model, model.network.solve())
        self.assertFalse(agrees(ratio, 1.0), ratio)


class CopyTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.geometry, cls.sheets = product_model()

    def test_clean_rails_end_at_the_matrix(self):
        model = feed_network.build(self.geometry, self.sheets)
        self.assertFalse([name for name in model.network.names
                          if name.startswith(("ring", "tie", "dummy"))])

    def test_tie_carries_every_unit(self):
        # every unit's current passes the tie in series, so the ring's top middle sits its
        # current times the tie's 3.41 + 0.125 x 11.295 / 0.28 + 4.5 + 0.125 x 0.66 / 0.14 ohm
        model = feed_network.build(self.geometry, self.sheets, fault=True)
        drops = model.network.solve()
        ohms = 3.41 + 0.125 * 11.295 / 0.28 + 4.5 + 0.125 * 0.66 / 0.14
        self.assertAlmostEqual(sum(feed_network.tie_ohms(self.geometry, self.sheets).values()),
                               ohms, places=9)
        middle = model.network.names.index("ring top middle")
        self.assertAlmostEqual(drops[middle], model.current.sum() * ohms, delta=1e-12)

    def test_rows_reach_the_ring_at_both_ends_and_well_ties_do_not(self):
        model = feed_network.build(self.geometry, self.sheets, fault=True)
        names = model.network.names
        for r in (0, self.geometry.rows - 1):
            y = self.geometry.rail_y(r)
            self.assertIn(f"ring left y {y:.3f}", names)
            self.assertIn(f"ring right y {y:.3f}", names)
        well = f"ring left y {self.geometry.well_y(0):.3f}"
        self.assertNotIn(well, names)
        self.assertFalse([name for name in names if "well" in name or "dummy" in name])


class MeshTest(unittest.TestCase):
    def test_finer_mesh_keeps_the_spread(self):
        geometry, sheets = product_model()
        coarse = feed_network.analyse(geometry, sheets, "clean", lanes=1, bus_rows=5)
        standard = feed_network.analyse(geometry, sheets, "clean")
        self.assertLess(abs(coarse["spread_pct"] / standard["spread_pct"] - 1), 0.05)
        self.assertEqual((coarse["best"], coarse["worst"]), (standard["best"], standard["worst"]))


if __name__ == "__main__":
    unittest.main()

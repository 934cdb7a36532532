import os
import re
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "feed_points"
TECH = ROOT / "tests" / "cases" / "feed_network" / "good.tech"

sys.path.insert(0, str(ROOT / "characterisation"))
import feed_network  # noqa: E402
import feed_points  # noqa: E402
from feed_network import FeedError  # noqa: E402
from feed_points import PointError  # noqa: E402

PITCH = (7.64, 2.175)
ORIGIN = (10.895, 5.43)

# stands in for ngspice: copies the table named by FAKE_POINTS into the run folder
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, shutil, sys
table = os.environ.get("FAKE_POINTS")
if table:
    shutil.copy(table, "points.txt")
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


def place_name(x, y):
    return "net_" + f"{x:.3f}_{y:.3f}".replace(".", "_")


def write_matrix(path, geometry, spare):
    """An extracted matrix of the geometry, every inner node 3.67 um right of and 1.065 um
    above its unit's corner."""
    columns, rows = geometry.columns, geometry.rows
    lines = [".subckt dac10_sources VDDA VBIAS VSS TU0 TU1 TU2 TB0 TB1 TB2 TB3"]
    for c in range(columns):
        for r in range(rows):
            k = c * rows + r
            x = geometry.rings_x + c * geometry.pitch[0] + 3.67
            y = geometry.rings_y + r * geometry.pitch[1] + 1.065
            inner = place_name(x, y)
            drain = "VDDA__label1xt0" if (c, r) == spare else f"TU{k % 3}__label3xt{k}"
            lines.append(f"X{2 * k} {inner} VBIAS__label2xt{k} VDDA__label1xt{k + 1} "
                         "VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.05")
            lines.append(f"X{2 * k + 1} {drain} VBIAS__label2xt{k} {inner} VDDA__label1xt0 "
                         "sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.05")
            lines.append(f"Rw{k} VDDA VDDA__label1xt{k + 1} 700")
    lines.append(".ends dac10_sources")
    Path(path).write_text("\n".join(lines) + "\n")


def write_points(path, voltages, currents, tails):
    values = list(voltages) + list(currents) + [tails]
    Path(path).write_text("".join(f" {k:.8e}  {v:.8e}\n" for k, v in enumerate(values)))


class NameTest(unittest.TestCase):
    def test_places(self):
        for names, place in (({"net_22_205_87_345"}, (22.205, 87.345)),
                             ({"net_22_205_87_345__a_4441_17469t0"}, (22.205, 87.345)),
                             ({"net_22_205_87_345", "net_22_205_87_345__a_4441_17469t0"},
                              (22.205, 87.345)),
                             ({"xb0_0_n1", "xb0_0_n1__a_12081_16959t0"}, (60.405, 84.795)),
                             ({"net_22_2_8_67"}, (22.2, 8.67))):
            with self.subTest(names=names):
                x, y = feed_points.place_of(names)
                self.assertAlmostEqual(x, place[0], places=9)
                self.assertAlmostEqual(y, place[1], places=9)

    def test_names_without_a_place(self):
        for names in ({"VDDA__label68xt903"}, {"xb0_0_n1"}, {"net_22_205_87"},
                      {"net_22_205_87_345_1"}, {"net_m22_205_87_345"}):
            with self.subTest(names=names):
                self.assertIsNone(feed_points.place_of(names))

    def test_pieces_that_disagree_fail(self):
        # 4442 units of 5 nm are 22.21 um, 5 nm off the whole name
        with self.assertRaises(PointError):
            feed_points.place_of({"net_22_205_87_345", "net_22_205_87_345__a_4442_17469t0"})

    def test_continuation_lines(self):
        self.assertEqual(feed_points.logical_lines("* title\nX1 a b\n+ c\n\nR1 a 0 1\n"),
                         ["X1 a b c", "R1 a 0 1"])
        with self.assertRaises(PointError):
            feed_points.logical_lines("+ c\nX1 a b\n")


class NetlistTest(unittest.TestCase):
    def test_matrix(self):
        extracted = feed_points.read_netlist(CASES / "matrix.spice")
        self.assertEqual(extracted.ports, ["VDDA", "VBIAS", "VSS", "TU0", "TB0"])
        self.assertEqual(extracted.drawing, 3)
        devices = {place: stack["device"] for place, stack in extracted.stacks.items()}
        self.assertEqual(devices, {(14.565, 6.495): "X0", (22.205, 6.495): "X2",
                                   (14.565, 8.67): "X4", (22.205, 8.67): "X6"})
        self.assertEqual(extracted.stacks[(22.205, 6.495)]["source"], "VDDA__label1xt11")

    def test_broken_netlists_fail(self):
        for name in ("missing.spice", "no_ends.spice", "lone_stack.spice", "shared_node.spice",
                     "no_place.spice", "two_places.spice", "other_cell.spice"):
            with self.subTest(name=name), self.assertRaises(PointError):
                feed_points.read_netlist(CASES / name)

    def test_grid(self):
        extracted = feed_points.read_netlist(CASES / "matrix.spice")
        grid = feed_points.unit_grid(list(extracted.stacks), PITCH, 2, 2, ORIGIN)
        self.assertEqual(grid, {(0, 0): (14.565, 6.495), (1, 0): (22.205, 6.495),
                                (0, 1): (14.565, 8.67), (1, 1): (22.205, 8.67)})

    def test_grid_that_does_not_fit_fails(self):
        places = [(14.565, 6.495), (22.205, 6.495), (14.565, 8.67), (22.205, 8.67)]
        for arguments in ((places[:3], PITCH, 2, 2, ORIGIN),
                          (places, PITCH, 2, 3, ORIGIN),
                          (places, (7.65, 2.175), 2, 2, ORIGIN),
                          (places, PITCH, 2, 2, (ORIGIN[0] + 3.671, ORIGIN[1])),
                          (places, PITCH, 2, 2, (ORIGIN[0] - 3.97, ORIGIN[1])),
                          (places, PITCH, 2, 2, (ORIGIN[0], ORIGIN[1] + 1.066))):
            with self.subTest(arguments=arguments[1:]), self.assertRaises(PointError):
                feed_points.unit_grid(*arguments)

    def test_grid_just_inside_the_unit(self):
        places = [(14.565, 6.495), (22.205, 6.495), (14.565, 8.67), (22.205, 8.67)]
        for origin in ((ORIGIN[0] + 3.67, ORIGIN[1]), (ORIGIN[0] - 3.969, ORIGIN[1] - 1.109)):
            with self.subTest(origin=origin):
                self.assertEqual(len(feed_points.unit_grid(places, PITCH, 2, 2, origin)), 4)


class ChoiceTest(unittest.TestCase):
    def test_unequal_distances_in_both_orders(self):
        # block columns of two units: (0, *) and (1, *) in column 0, (2, *) and (3, *) in 1
        squared = {(0, 0): 90, (1, 0): 70, (0, 1): 50, (1, 1): 80,
                   (2, 0): 40, (3, 0): 10, (2, 1): 20, (3, 1): 60}
        for order in (list(squared.items()), list(squared.items())[::-1]):
            picked = feed_network.four_units(dict(order))
            self.assertEqual(picked, [("nearest column, nearest unit", (3, 0)),
                                      ("nearest column, farthest unit", (3, 1)),
                                      ("farthest column, nearest unit", (0, 1)),
                                      ("farthest column, farthest unit", (0, 0))])

    def test_equal_distances_go_to_the_lower_column_then_row(self):
        squared = {(3, 1): 10, (2, 1): 10, (2, 0): 30, (3, 0): 30,
                   (1, 1): 90, (0, 1): 90, (1, 0): 50, (0, 0): 50}
        for order in (list(squared.items()), list(squared.items())[::-1]):
            picked = dict((place, unit) for place, unit in feed_network.four_units(dict(order)))
            self.assertEqual(picked["nearest column, nearest unit"], (2, 1))
            self.assertEqual(picked["nearest column, farthest unit"], (2, 0))
            self.assertEqual(picked["farthest column, nearest unit"], (0, 0))
            self.assertEqual(picked["farthest column, farthest unit"], (0, 1))

    def test_one_column_or_none_fails(self):
        for squared in ({}, {(0, 0): 10, (1, 0): 20}):
            with self.subTest(squared=squared), self.assertRaises(FeedError):
                feed_network.four_units(squared)

    def test_product_units(self):
        unit = feed_network.read_unit(feed_network.LEF)
        geometry = feed_network.geometry_from(
            feed_network.read_description(feed_network.DESCRIPTION), unit)
        squared = feed_network.squared_distances(geometry)
        # the pin sits over the boundary of block columns 3 and 4, and each source contact
        # 0.475 um right of its unit's left edge, so column 8 is nearest and column 0 farthest
        self.assertEqual([unit for _, unit in feed_network.four_units(squared)],
                         [(8, 63), (9, 0), (1, 63), (0, 0)])
        self.assertEqual(squared[(8, 63)], 475 ** 2 + 16330 ** 2)


class ComparisonTest(unittest.TestCase):
    def test_agreement_limits(self):
        # 1 mV calculated at 2 uA, a unit current of 1.9 uA and 30 % either way
        for extracted, agrees in ((1.3e-3 * 0.95 * 0.999, True), (1.3e-3 * 0.95 * 1.001, False),
                                  (0.7e-3 * 0.95 * 1.001, True), (0.7e-3 * 0.95 * 0.999, False)):
            with self.subTest(extracted=extracted):
                ratio, result = feed_points.compare(1e-3, extracted, 0.95)
                self.assertAlmostEqual(ratio, extracted / 0.95e-3, places=12)
                self.assertEqual(result, agrees)

    def test_garbled_figures_fail(self):
        for arguments in ((float("nan"), 1e-3, 1.0), (1e-3, float("inf"), 1.0),
                          (0.0, 1e-3, 1.0), (1e-3, 1e-3, 0.0), ("1e-3", 1e-3, 1.0)):
            with self.subTest(arguments=arguments), self.assertRaises(PointError):
                feed_points.compare(*arguments)


class OutputTest(unittest.TestCase):
    def test_table(self):
        voltages, currents, tails = feed_points.read_points(CASES / "points.txt", 4)
        self.assertEqual(voltages, [3.2977, 3.2976, 3.29775, 3.29765])
        self.assertEqual(currents, [1.9966e-6, 1.9964e-6, 1.9966e-6, 1.9964e-6])
        self.assertEqual(tails, 2.0424e-3)

    def test_broken_tables_fail(self):
        for name in ("missing_points.txt", "garbled_points.txt", "short_points.txt",
                     "nan_points.txt", "negative_points.txt", "index_points.txt"):
            with self.subTest(name=name), self.assertRaises(PointError):
                feed_points.read_points(CASES / name, 4)

    def test_voltage_above_the_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "points.txt"
            write_points(path, [3.2977, 3.3001, 3.2977, 3.2976], [2e-6] * 4, 2e-3)
            with self.assertRaises(PointError):
                feed_points.read_points(path, 4)

    def test_deck(self):
        extracted = feed_points.read_netlist(CASES / "matrix.spice")
        points = [dict(extracted.stacks[(14.565, 6.495)]), dict(extracted.stacks[(22.205, 8.67)])]
        deck = feed_points.deck_text(Path("/netlist.spice"), Path("/models.lib"),
                                     extracted.ports, points)
        lines = deck.splitlines()
        self.assertIn("written by characterisation/feed_points.py", lines[0])
        for line in ('.lib "/models.lib" tt', '.include "/netlist.spice"', ".temp 27",
                     ".options klu", "Vdda vdda 0 3.3", "Vbias vbias 0 0.983",
                     "Vtu0 tu0 0 1.58", "Vtb0 tb0 0 1.58",
                     "Xsources vdda vbias 0 tu0 tb0 dac10_sources",
                     "let points[0] = v(xsources.vdda__label1xt10)",
                     "let points[1] = v(xsources.vdda__label1xt13)",
                     "let points[2] = abs(@m.xsources.x0.msky130_fd_pr__pfet_g5v0d10v5[id])",
                     "let tails = tails + i(vtb0)", "let points[4] = tails",
                     "wrdata points.txt points"):
            self.assertIn(line, lines)

    def test_unknown_port_fails(self):
        for ports in (["VDDA", "VBIAS", "VSS", "IOUT"], ["VDDA", "VSS", "TU0"]):
            with self.subTest(ports=ports), self.assertRaises(PointError):
                feed_points.port_nodes(ports)


class ScriptTest(unittest.TestCase):
    """The whole script on a made-up extraction of four blocks, with ngspice stood in for."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        description = feed_network.read_description(CASES / "four_blocks.toml")
        unit = feed_network.read_unit(feed_network.LEF)
        cls.geometry = feed_network.geometry_from(description, unit)
        sheets = feed_network.read_sheets(TECH)
        cls.points = feed_network.analyse(cls.geometry, sheets, "clean")["points"]
        cls.netlist = folder / "dac10_sources.spice"
        write_matrix(cls.netlist, cls.geometry, spare=(1, 12))
        tools = folder / "bin"
        tools.mkdir()
        (tools / "ngspice").write_text(FAKE_NGSPICE)
        (tools / "ngspice").chmod(0o755)
        cls.path = f"{tools}{os.pathsep}{os.environ.get('PATH', '')}"

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_script(self, factor=None, table=None, exit_code=0, netlist=None):
        folder = Path(self.folder.name)
        if factor is not None:
            table = folder / "points.txt"
            units = self.geometry.columns * self.geometry.rows - 1
            write_points(table, [feed_points.VDDA_V - factor * p["contact_v"] for p in self.points],
                         [2e-6] * 4, units * 2e-6)
        environment = {"PATH": self.path, "PDK_ROOT": str(folder), "FAKE_EXIT": str(exit_code),
                       "FAKE_POINTS": str(table or "")}
        saved = {name: os.environ.get(name) for name in environment}
        out, err = StringIO(), StringIO()
        try:
            os.environ.update(environment)
            with redirect_stdout(out), redirect_stderr(err):
                code = feed_points.main([str(netlist or self.netlist), "--description",
                                         str(CASES / "four_blocks.toml"), "--tech", str(TECH)])
        finally:
            for name, value in saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
        return code, out.getvalue(), err.getvalue()

    def test_points_within_the_agreement(self):
        code, out, err = self.run_script(factor=1.29)
        self.assertEqual(code, 0, err)
        self.assertIn("all four within 30 %", out)
        self.assertEqual(len(re.findall(r" 1\.290$", out, re.M)), 4)

    def test_point_past_the_agreement(self):
        code, out, err = self.run_script(factor=1.31)
        self.assertEqual(code, 1, out)
        self.assertIn("outside 30 %: nearest column, nearest unit", err)

    def test_garbled_output_fails(self):
        code, _, err = self.run_script(table=CASES / "garbled_points.txt")
        self.assertEqual(code, 2)
        self.assertIn("feed_points: error", err)

    def test_missing_output_fails(self):
        code, _, err = self.run_script()
        self.assertEqual(code, 2)
        self.assertIn("points.txt is missing", err)

    def test_failed_run_fails(self):
        code, _, err = self.run_script(table=CASES / "points.txt", exit_code=1)
        self.assertEqual(code, 2)
        self.assertIn("ngspice exited with 1", err)

    def test_missing_or_garbled_netlist_fails(self):
        for netlist in (CASES / "missing.spice", CASES / "no_ends.spice", CASES / "matrix.spice"):
            with self.subTest(netlist=netlist.name):
                code, _, err = self.run_script(factor=1.0, netlist=netlist)
                self.assertEqual(code, 2)
                self.assertIn("feed_points: error", err)

    def test_without_ngspice(self):
        saved = self.path
        try:
            self.path = str(Path(self.folder.name) / "nowhere")
            code, _, err = self.run_script(factor=1.0)
        finally:
            self.path = saved
        self.assertEqual(code, 2)
        self.assertIn("ngspice is not on the path", err)


if __name__ == "__main__":
    unittest.main()

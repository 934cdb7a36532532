import math
import os
import sys
import unittest
from pathlib import Path

from contextlib import redirect_stderr, redirect_stdout
from io import StringIO

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import switches  # noqa: E402

CASES = ROOT / "tests" / "cases" / "switches"
VDD = 3.3


def ramp(time, start, length, rising=True):
    """A linear edge from 0 to VDD (or back) over `length` from `start`."""
    fraction = np.clip((time - start) / length, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def clock(time, delay, length):
    """Latch clock: the pin's edges of CLOCK_EDGES, each `delay` later, with ramps of `length`."""
    wave = np.zeros_like(time)
    for edge, sense in switches.CLOCK_EDGES:
        wave = np.where(time >= edge, ramp(time, edge + delay, length, rising=sense == "rise"), wave)
    return wave


def gates(time, delay, run):
    """S and SB of one cell in one run: S falls (or rises) after the transition's edge,
    crossing SB at the given delay after it."""
    s = ramp(time, switches.TRANSITION + delay - 50e-12, 100e-12, rising=run == "rise")
    return s, VDD - s


def clock_of(run, time, delay, length):
    wave = np.full_like(time, VDD if run == "rise" else 0.0)
    for edge, sense in switches.EDGES[run]:
        wave = np.where(time >= edge, ramp(time, edge + delay, length, rising=sense == "rise"), wave)
    return wave


class Block:
    """Synthetic waves of a block in both runs: latch clocks with their delays, cells with
    their delays in the fall and the rise run."""

    def __init__(self, clock_delays, cell_delays, edge=100e-12):
        self.time = np.arange(0, switches.STOP, 1e-12)
        self.runs = {run: (self.time, {}) for run in switches.RUNS}
        self.clock_names = []
        for i, delay in enumerate(clock_delays):
            for run, (_, waves) in self.runs.items():
                waves[f"clk{i}"] = clock_of(run, self.time, delay, edge)
            self.clock_names.append((f"latch{i}", [f"clk{i}"]))
        self.cells = {}
        for i, (tail, delays) in enumerate(cell_delays.items()):
            for run, delay in zip(("fall", "rise"), delays):
                s, sb = gates(self.time, delay, run)
                self.runs[run][1][f"s{i}"], self.runs[run][1][f"sb{i}"] = s, sb
            self.cells[tail] = (f"s{i}", f"sb{i}", f"latch{min(i, len(clock_delays) - 1)}")

    def set(self, name, wave):
        for _, waves in self.runs.values():
            waves[name] = wave

    def figures(self):
        return switches.figures(self.runs, self.clock_names, self.cells, VDD)


class Netlist(unittest.TestCase):
    def test_ports_and_devices(self):
        ports, devices = switches.read_netlist((CASES / "block.spice").read_text())
        self.assertEqual(ports[-1], "VSS")
        self.assertEqual(len(ports), 10)
        self.assertEqual(len(devices), 21)
        self.assertAlmostEqual(devices[0][2], 6.72)

    def test_probes_find_every_latch_and_both_gates(self):
        _, devices = switches.read_netlist((CASES / "block.spice").read_text())
        clocks, gates = switches.probes(devices)
        self.assertEqual(len(clocks), 3, "two cells and a dummy")
        self.assertEqual(dict(clocks), {
            "a_21_31": ["clkr0__a_1_1t4", "clkr0__a_1_1t5"],
            "xs0_1_": ["clkr1__a_7_8t42", "clkr1__a_7_8t43"],
            "xs1_1_": ["clkr1__a_7_8t50", "clkr1__a_7_8t51"],
        })
        self.assertEqual(switches.dummy_slaves(devices), [("a_21_31", "a_23_33")])
        self.assertEqual(gates["tu0"]["s"], "xs0_1_s")
        self.assertEqual(gates["tu0"]["sb"], "xs0_1_sb")
        self.assertEqual(gates["tb0"]["s"], "xs1_1_s__a_9_9t0")
        self.assertEqual(gates["tb0"]["slot"], "xs1_1_")

    def test_a_latch_with_one_clock_device_fails(self):
        text = "\n".join(line for line in (CASES / "block.spice").read_text().splitlines() if not line.startswith("X13 "))
        _, devices = switches.read_netlist(text)
        with self.assertRaises(switches.BenchError):
            switches.probes(devices)

    def test_a_cell_without_its_sb_switch_fails(self):
        text = "\n".join(line for line in (CASES / "block.spice").read_text().splitlines() if not line.startswith("X6 "))
        _, devices = switches.read_netlist(text)
        with self.assertRaises(switches.BenchError):
            switches.probes(devices)

    def test_garbled_netlists_fail(self):
        for text in ["", "* nothing\n.subckt other A B\n.ends\n", ".subckt dac10_switches A\nX1 a b c d nfet l=0.5\n.ends\n"]:
            with self.assertRaises(switches.BenchError):
                ports, devices = switches.read_netlist(text)
                switches.probes(devices)

    def test_deck_feeds_each_tail_its_weight(self):
        ports, devices = switches.read_netlist((CASES / "block.spice").read_text())
        clocks, gates = switches.probes(devices)
        text = switches.deck(Path("h.sp"), Path("n.spice"), ports, clocks, gates, "tt", 5e-12)
        self.assertIn("Xtu0 vdda vbias tu0 vdda unit_source m=16", text)
        self.assertIn("Xtb0 vdda vbias tb0 vdda unit_source m=1", text)
        self.assertIn(f".include {switches.UNIT_SOURCE}", text)
        self.assertTrue(switches.UNIT_SOURCE.is_file())
        self.assertIn("Vbias vbias 0 0.98243", text)
        self.assertIn("Vcas vcas 0 0.19166", text)
        self.assertIn(".nodeset v(xdut.xs0_1_s)={vdd} v(xdut.xs0_1_sb)=0 v(xdut.xs0_1_x1_qm)=0 "
                      "v(xdut.xs0_1_x1_qmb)={vdd}", text)
        self.assertIn("Vd d 0 pwl(0 0.0 0.1n 0.0 0.3n {vdd})", text)
        self.assertIn("v(xdut.clkr0__a_1_1t4)", text)
        self.assertIn("Xdut tu0 tb0 d d clk vcas ioutp ioutn vddd 0 dac10_switches", text)
        self.assertIn("tran 1p 4.2e-09 0 5e-12", text)
        rise = switches.deck(Path("h.sp"), Path("n.spice"), ports, clocks, gates, "ss_cold", 5e-12, run="rise")
        self.assertIn(".nodeset v(xdut.xs0_1_s)=0 v(xdut.xs0_1_sb)={vdd} v(xdut.xs0_1_x1_qm)={vdd} "
                      "v(xdut.xs0_1_x1_qmb)=0", rise)
        self.assertIn("Vd d 0 pwl(0 {vdd} 0.1n {vdd} 0.3n 0.0)", rise)
        self.assertIn("Vclk clk 0 pulse(0 {vdd} 1n", rise)
        self.assertIn("Vbias vbias 0 0.95413", rise)
        self.assertIn("wrdata waves_rise.txt", rise)
        self.assertIn(".options reltol=0.001 method=gear", text)

    def test_unknown_corner_fails(self):
        ports, devices = switches.read_netlist((CASES / "block.spice").read_text())
        clocks, gates = switches.probes(devices)
        with self.assertRaises(switches.BenchError):
            switches.deck(Path("h.sp"), Path("n.spice"), ports, clocks, gates, "nokit_corner", 5e-12)


class Command(unittest.TestCase):
    def run_main(self, environment, args=()):
        saved = dict(os.environ)
        try:
            for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
                os.environ.pop(key, None)
            os.environ.update(environment)
            with redirect_stdout(StringIO()), redirect_stderr(StringIO()) as errors:
                status = switches.main(list(args))
            return status, errors.getvalue()
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_missing_settings_and_files_fail(self):
        netlist = str(CASES / "block.spice")
        for environment in ({}, {"SIGNOFF_VDD": "3.3"},
                            {"SIGNOFF_VDD": "3.3", "SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": "absent.spice"}):
            status, errors = self.run_main(environment)
            self.assertEqual(status, 1, errors)

    def test_a_garbled_wave_file_fails(self):
        netlist = str(CASES / "block.spice")
        environment = {"SIGNOFF_VDD": "3.3", "SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": netlist}
        status, errors = self.run_main(environment, ["--analyse", str(CASES / "garbled_run")])
        self.assertEqual(status, 1)
        self.assertIn("switches:", errors)


class Waves(unittest.TestCase):
    def test_bad_files_are_refused(self):
        for name in ["backwards.txt", "nan.txt", "short_row.txt", "no_names.txt", "absent.txt"]:
            with self.assertRaises(switches.BenchError, msg=name):
                switches.read_waves(CASES / name)

    def test_crossing_interpolates_and_keeps_its_sense(self):
        time = np.linspace(0, 1e-9, 11)
        wave = np.interp(time, [0, 0.5e-9, 1e-9], [0, 3.3, 0])
        self.assertAlmostEqual(switches.crossing(time, wave, 1.65, 0, 1e-9, True), 0.25e-9, delta=1e-15)
        self.assertAlmostEqual(switches.crossing(time, wave, 1.65, 0, 1e-9, False), 0.75e-9, delta=1e-15)
        with self.assertRaises(switches.BenchError):
            switches.crossing(time, wave, 4.0, 0, 1e-9, True)


class Figures(unittest.TestCase):
    def test_linear_ramp_of_200_ps_is_120_ps_from_20_to_80(self):
        block = Block([100e-12], {"tu0": (300e-12, 320e-12)}, edge=200e-12)
        self.assertAlmostEqual(block.figures()["clock_edge_ps"], 120.0, delta=0.1)

    def test_rc_edge_is_rc_ln4(self):
        tau = 50e-12
        block = Block([100e-12], {"tu0": (300e-12, 320e-12)})
        for run, (_, waves) in block.runs.items():
            wave = waves["clk0"]
            for edge, sense in switches.EDGES[run]:
                after = np.clip(block.time - edge, 0, None)
                step = 1 - np.exp(-after / tau)
                part = VDD * step if sense == "rise" else VDD * (1 - step)
                wave = np.where(block.time >= edge, part, wave)
            waves["clk0"] = wave
        self.assertAlmostEqual(block.figures()["clock_edge_ps"], tau * math.log(4) * 1e12, delta=0.2)

    def test_clock_skew_is_largest_less_smallest_in_either_order(self):
        for delays in ([100e-12, 110.1e-12, 105e-12], [110.1e-12, 105e-12, 100e-12]):
            figures = Block(delays, {"tu0": (300e-12, 320e-12)}).figures()
            self.assertAlmostEqual(figures["clock_skew_ps"], 10.1, delta=0.01)

    def test_cell_skew_spans_both_edges_and_every_cell(self):
        cells = {"tu0": (300e-12, 310e-12), "tb3": (290e-12, 315.1e-12)}
        figures = Block([100e-12], cells).figures()
        self.assertAlmostEqual(figures["cell_skew_ps"], 25.1, delta=0.01)
        cells = {"tu0": (315.1e-12, 300e-12), "tb3": (310e-12, 290e-12)}
        self.assertAlmostEqual(Block([100e-12], cells).figures()["cell_skew_ps"], 25.1, delta=0.01)

    def test_latch_delay_is_counted_from_its_own_clock(self):
        figures = Block([100e-12, 140e-12], {"tu0": (400e-12, 420e-12), "tb0": (380e-12, 430e-12)}).figures()
        # each clock's 50 % point is its delay plus half the 100 ps ramp after the edge
        self.assertAlmostEqual(figures["latch_fall_ps16"], 400 - 150, delta=0.05)
        self.assertAlmostEqual(figures["latch_rise_ps1"], 430 - 190, delta=0.05)
        self.assertAlmostEqual(figures["clock_delay_ps"], 120 + 50 - 100, delta=0.05)

    def test_one_run_gives_the_clock_figures_and_no_cell_skew(self):
        block = Block([100e-12, 104e-12], {"tu0": (300e-12, 320e-12)})
        del block.runs["rise"]
        figures = block.figures()
        self.assertNotIn("cell_skew_ps", figures)
        self.assertAlmostEqual(figures["clock_skew_ps"], 4.0, delta=0.01)

    def test_a_swapped_edge_fails(self):
        block = Block([100e-12], {"tu0": (300e-12, 320e-12)})
        waves = block.runs["rise"][1]
        waves["s0"], waves["sb0"] = waves["sb0"], waves["s0"]
        with self.assertRaises(switches.BenchError):
            block.figures()

    def test_arrival_is_the_mean_of_a_latchs_inputs(self):
        for delays in ([100e-12, 110e-12, 104e-12], [110e-12, 100e-12, 104e-12]):
            block = Block(delays, {"tu0": (300e-12, 320e-12)})
            block.clock_names = [("latch0", ["clk0", "clk1"]), ("latch2", ["clk2"])]
            self.assertAlmostEqual(block.figures()["clock_skew_ps"], 1.0, delta=0.01)

    def test_a_latch_that_misses_an_edge_fails(self):
        block = Block([100e-12, 100e-12], {"tu0": (300e-12, 320e-12)})
        block.runs["fall"][1]["clk1"] = np.zeros_like(block.time)
        with self.assertRaises(switches.BenchError):
            block.figures()


if __name__ == "__main__":
    unittest.main()

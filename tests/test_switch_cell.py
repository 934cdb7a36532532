import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "switch_cell"
SCRIPT = ROOT / "benches" / "switch_cell.py"

sys.path.insert(0, str(ROOT / "benches"))
import switch_cell  # noqa: E402
from switch_cell import BenchError  # noqa: E402

TAIL_V = 1.552
UNIT_SLOPE = 30e-9

# S and SB of the one-unit cell couple 250 and 254 aF to the pair's nets; CLK and VDDD don't count
NETLIST = """* switch_cell_1 as extracted
.subckt switch_cell_1 TAIL D CLK VCAS OUTP OUTN VDDD VSS
X0 VDDD s VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=4.125 l=0.5
Cw0 s TAIL 2.5e-16
Cw1 TAIL sb 2.51e-16
Cw2 OUTN sb 1e-18
Cw3 sb x2_xn 2e-18
Cw4 CLK s 1e-16
Cw5 VDDD sb 2e-15
.ends
"""


def unit_sweep():
    vsd = np.arange(0.5, 3.3001, 0.02)
    return np.column_stack([vsd, 2e-6 + UNIT_SLOPE * (vsd - 1.7)])


def tail_wave(rise_step, fall_step):
    """The unary tail at TAIL_V, with a 1 ns step of each size in each window."""
    points = [(0.0, TAIL_V)]
    for start, step in ((45e-9, rise_step), (65e-9, fall_step)):
        points += [(start, TAIL_V), (start + 1e-15, TAIL_V + step), (start + 1e-9, TAIL_V + step), (start + 1e-9 + 1e-15, TAIL_V)]
    points.append((85e-9, TAIL_V))
    time, volts = zip(*points)
    dense = np.linspace(0, 85e-9, 8501)
    # keep the corners exact: the dense grid plus the step edges
    time = np.union1d(dense, time)
    return np.column_stack([time, np.interp(time, *zip(*sorted(points)))])


def values(text=None):
    return switch_cell.read_values(text if text is not None else (CASES / "printed.txt").read_text())


def figures(found=None, **kwargs):
    return switch_cell.figures(values() if found is None else found, **kwargs)


def lookup(pairs, name):
    hits = [value for key, value in pairs if key == name]
    if len(hits) != 1:
        raise AssertionError(f"{name} printed {len(hits)} times")
    return hits[0]


class WorstTest(unittest.TestCase):
    def test_higher_crossing_in_both_orders(self):
        pairs = figures()
        self.assertAlmostEqual(lookup(pairs, "crossing_v_16"), 0.081)  # fall higher
        self.assertAlmostEqual(lookup(pairs, "crossing_v_8"), 0.128)  # rise higher

    def test_lower_static_current_in_both_orders(self):
        pairs = figures()
        self.assertAlmostEqual(lookup(pairs, "static_pct_16"), 100.1)  # fall lower
        self.assertAlmostEqual(lookup(pairs, "static_pct_4"), 99.1)  # rise lower

    def test_charge_of_larger_magnitude_keeps_its_sign(self):
        pairs = figures()
        self.assertAlmostEqual(lookup(pairs, "transition_ps_16"), 9.0)
        self.assertAlmostEqual(lookup(pairs, "transition_ps_8"), 2.4)
        self.assertAlmostEqual(lookup(pairs, "transition_ps_4"), -3.1)

    def test_delay_takes_the_later_edge_and_skew_spans_both(self):
        pairs = figures()
        self.assertAlmostEqual(lookup(pairs, "delay_ps_1"), 142.1)
        self.assertAlmostEqual(lookup(pairs, "delay_ps_16"), 136.7)
        # every delay, both edges: 142.1 (1 unit, fall) - 130.8 (2 units, fall)
        self.assertAlmostEqual(lookup(pairs, "weight_skew_ps"), 142.1 - 130.8)
        # largest and smallest on opposite edges, in both orders
        found = values()
        found["delay_fall_ps1"], found["delay_rise_ps2"] = 131.0, 150.0
        self.assertAlmostEqual(lookup(figures(found), "weight_skew_ps"), 150.0 - 130.8)
        found = values()
        found["delay_fall_ps1"], found["delay_rise_ps4"] = 150.0, 120.0
        self.assertAlmostEqual(lookup(figures(found), "weight_skew_ps"), 150.0 - 120.0)

    def test_tail_offset_against_the_unary_tail(self):
        pairs = figures()
        self.assertAlmostEqual(lookup(pairs, "tail_mv_16"), 0.0)
        self.assertAlmostEqual(lookup(pairs, "tail_mv_1"), (1.469 - 1.552) * 1e3)

    def test_judged_figures_hold_every_weight(self):
        pairs = figures()
        for name in ("crossing_v", "static_pct", "transition_ps"):
            judged = [value for key, value in pairs if key == name]
            each = [lookup(pairs, f"{name}_{weight}") for weight in switch_cell.WEIGHTS]
            self.assertEqual(judged, each)


class HandChargeTest(unittest.TestCase):
    def test_rectangular_dip_by_hand(self):
        # 16 units, 30 nA/V each, 0.6 V more Vsd for 1 ns: 16 * 18 nA * 1 ns / 32 uA = 9.0 ps
        charge = switch_cell.hand_charge_ps(tail_wave(-0.6, 0.0), unit_sweep(), 16, 32.0, TAIL_V, switch_cell.WINDOWS["rise"], 3.3)
        self.assertAlmostEqual(charge, 9.0, delta=0.01)
        charge = switch_cell.hand_charge_ps(tail_wave(-0.6, 0.2), unit_sweep(), 16, 32.0, TAIL_V, switch_cell.WINDOWS["fall"], 3.3)
        self.assertAlmostEqual(charge, -3.0, delta=0.01)

    def test_ratio_of_the_mean_charge(self):
        found = values()
        found["transition_rise_ps16"], found["transition_fall_ps16"] = 9.0, -3.0
        pairs = figures(found, tail=tail_wave(-0.6, 0.2), unit=unit_sweep())
        self.assertAlmostEqual(lookup(pairs, "transition_hand_rise_ps"), 9.0, delta=0.01)
        self.assertAlmostEqual(lookup(pairs, "transition_hand_fall_ps"), -3.0, delta=0.01)
        self.assertAlmostEqual(lookup(pairs, "transition_ratio"), 1.0, delta=0.005)
        # an odd part, equal and opposite on the two edges, leaves the ratio alone
        found["transition_rise_ps16"], found["transition_fall_ps16"] = 10.5, -4.5
        self.assertAlmostEqual(lookup(figures(found, tail=tail_wave(-0.6, 0.2), unit=unit_sweep()), "transition_ratio"), 1.0, delta=0.005)

    def test_doubled_or_negated_charge_shows(self):
        found = values()
        found["transition_rise_ps16"], found["transition_fall_ps16"] = 18.0, -6.0
        self.assertAlmostEqual(lookup(figures(found, tail=tail_wave(-0.6, 0.2), unit=unit_sweep()), "transition_ratio"), 2.0, delta=0.01)
        found["transition_rise_ps16"], found["transition_fall_ps16"] = -9.0, 3.0
        self.assertAlmostEqual(lookup(figures(found, tail=tail_wave(-0.6, 0.2), unit=unit_sweep()), "transition_ratio"), -1.0, delta=0.005)

    def test_still_tail_has_no_estimate(self):
        with self.assertRaises(BenchError):
            figures(tail=tail_wave(0.0, 0.0), unit=unit_sweep())

    def test_short_waveform_or_sweep_fails(self):
        short = tail_wave(-0.6, 0.2)
        short = short[short[:, 0] < 60e-9]
        with self.assertRaises(BenchError):
            figures(tail=short, unit=unit_sweep())
        narrow = unit_sweep()
        narrow = narrow[narrow[:, 0] < 2.0]
        with self.assertRaises(BenchError):
            figures(tail=tail_wave(-0.6, 0.2), unit=narrow)


class OddChargeTest(unittest.TestCase):
    def test_coupling_to_the_pair_nets_only(self):
        s_coupling, sb_coupling = switch_cell.gate_coupling(NETLIST, "switch_cell_1")
        self.assertAlmostEqual(s_coupling, 250e-18, delta=1e-22)
        self.assertAlmostEqual(sb_coupling, 254e-18, delta=1e-22)

    def test_hand_value_in_both_orders(self):
        # 3.3 V x 4 aF / 2 uA = 6.6 ps, added on the fall edge of S where SB rises
        found = values()
        found["transition_rise_ps1"], found["transition_fall_ps1"] = -3.0, 10.0
        measured, hand = switch_cell.odd_charge(found, (250e-18, 254e-18), 3.3)
        self.assertAlmostEqual(measured, 6.5)
        self.assertAlmostEqual(hand, 6.6, places=6)
        measured, hand = switch_cell.odd_charge(found, (254e-18, 250e-18), 3.3)
        self.assertAlmostEqual(hand, -6.6, places=6)

    def test_error_is_printed(self):
        found = values()
        found["transition_rise_ps1"], found["transition_fall_ps1"] = -3.0, 10.0
        pairs = figures(found, coupling=(250e-18, 254e-18))
        self.assertAlmostEqual(lookup(pairs, "transition_odd_error_ps"), 6.5 - 6.6, places=6)

    def test_missing_cell_or_garbled_capacitor_fails(self):
        with self.assertRaises(BenchError):
            switch_cell.gate_coupling(NETLIST, "switch_cell_2")
        with self.assertRaises(BenchError):
            switch_cell.gate_coupling(NETLIST.replace("2.51e-16", "2.51e-1x"), "switch_cell_1")
        with self.assertRaises(BenchError):
            switch_cell.gate_coupling(NETLIST.replace("Cw2 OUTN sb 1e-18", "Cw2 OUTN sb"), "switch_cell_1")


class BadInputTest(unittest.TestCase):
    def test_missing_value_fails(self):
        text = (CASES / "printed.txt").read_text().replace("cross_fall_v4", "cross_fall_w4")
        with self.assertRaises(BenchError):
            figures(values(text))

    def test_garbled_value_fails(self):
        text = (CASES / "printed.txt").read_text().replace("transition_rise_ps2 = 2.2000000000e+00", "transition_rise_ps2 = 2.2000000000e+")
        with self.assertRaises(BenchError):
            figures(values(text))

    def test_disagreeing_repeat_fails(self):
        text = (CASES / "printed.txt").read_text() + "tail_v16 = 1.6\n"
        with self.assertRaises(BenchError):
            values(text)


class ScriptTest(unittest.TestCase):
    def folder(self):
        folder = Path(tempfile.mkdtemp(prefix="switch_cell-"))
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(CASES / "printed.txt", folder / "run.log")
        np.savetxt(folder / "tail16.txt", tail_wave(-0.6, 0.2))
        np.savetxt(folder / "unit.txt", unit_sweep())
        (folder / "cells.spice").write_text(NETLIST)
        return folder

    def run_script(self, folder):
        return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)

    def test_prints_every_figure(self):
        done = self.run_script(self.folder())
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("weight_skew_ps = 11.3\n", done.stdout)
        self.assertEqual(done.stdout.count("crossing_v = "), 5)
        # measured 9 and -2 ps against hand estimates of 9 and -3 ps
        self.assertIn("transition_ratio = 1.16667\n", done.stdout)
        # both edges of the one-unit cell read 2.2 ps, against 3.3 V x 4 aF / 2 uA from the hand model
        self.assertIn("transition_odd_error_ps = -6.6\n", done.stdout)

    def test_missing_files_fail(self):
        for name in ("run.log", "tail16.txt", "unit.txt", "cells.spice"):
            folder = self.folder()
            (folder / name).unlink()
            done = self.run_script(folder)
            self.assertEqual(done.returncode, 1, name)
            self.assertIn(name, done.stderr)
        done = self.run_script(Path(tempfile.gettempdir()) / "no-such-switch-cell-run")
        self.assertEqual(done.returncode, 1)
        # no folder named and none in the environment
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=CASES)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no run folder", done.stderr)

    def test_garbled_waveform_fails(self):
        folder = self.folder()
        (folder / "tail16.txt").write_text("0 1.55\n1e-9 not-a-number\n")
        done = self.run_script(folder)
        self.assertEqual(done.returncode, 1)


if __name__ == "__main__":
    unittest.main()

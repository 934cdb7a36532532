import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402

SCRIPT = ROOT / "benches" / "linearity.py"
CASES = ROOT / "tests" / "cases" / "linearity"
UNIT = 2e-6


def ideal():
    return np.full(63, 16 * UNIT), np.array([1, 2, 4, 8]) * UNIT


def one_unary_off(index, units):
    unary, binary = ideal()
    unary[index] = units * UNIT
    return unary, binary


def write_cells(folder, unary, binary):
    values = np.concatenate((unary, binary))
    with open(Path(folder) / "cells.txt", "w") as out:
        for index, value in enumerate(values):
            out.write(f" {index:d}  {value:.12e}\n")


def run(folder, seed=""):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_SEED=seed)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


class HandCase(unittest.TestCase):
    def test_short_unary_cell_gives_the_hand_dnl(self):
        # T0 at 12 units: full scale 12 + 62 x 16 + 15 = 1019 units, LSB = 1019 / 1023 units,
        # and the step from 15 to 16 is 12 - 15 = -3 units, so DNL(16) = -3 x 1023 / 1019 - 1
        unary, binary = one_unary_off(0, 12)
        inl, dnl = linearity.inl_dnl(linearity.code_currents(unary, binary))
        self.assertAlmostEqual(dnl[15], -3 * 1023 / 1019 - 1, places=12)
        self.assertAlmostEqual(dnl[15], -4.012, places=3)
        result = linearity.figures(unary, binary, matched=True)
        self.assertAlmostEqual(result["dnl_matched_lsb"], 4.0118, places=4)
        self.assertEqual(result["dnl_pass"], 0)

    def test_ideal_set_is_flat(self):
        result = linearity.figures(*ideal(), matched=True)
        self.assertAlmostEqual(result["inl_max_lsb"], 0, places=9)
        self.assertAlmostEqual(result["dnl_max_lsb"], 0, places=9)
        self.assertEqual((result["inl_pass"], result["dnl_pass"]), (1, 1))
        self.assertAlmostEqual(result["unit_sigma_pct"], 0, places=9)
        self.assertAlmostEqual(result["unary_spread_pct"], 0, places=9)

    def test_code_currents_follow_the_sequence(self):
        unary, binary = ideal()
        unary[1] = 20 * UNIT
        currents = linearity.code_currents(unary, binary) / UNIT
        for code, units in ((0, 0), (15, 15), (16, 16), (31, 31), (32, 36), (1023, 1027)):
            self.assertAlmostEqual(currents[code], units, places=9)


class Limits(unittest.TestCase):
    # one unary cell, T31, at 16 + e units turns on at code 512; the largest INL is then
    # 511 e / (1023 + e), so e = L x 1023 / (511 - L) gives exactly L
    def inl_case(self, target):
        error = target * 1023 / (511 - target)
        return one_unary_off(31, 16 + error)

    # T0 at 16 + e units: DNL(16) = (1 + e) x 1023 / (1023 + e) - 1 = 1022 e / (1023 + e)
    def dnl_case(self, target):
        error = target * 1023 / (1022 - target)
        return one_unary_off(0, 16 + error)

    def test_inl_just_either_side_of_one_lsb(self):
        below = linearity.figures(*self.inl_case(0.999), matched=False)
        above = linearity.figures(*self.inl_case(1.001), matched=False)
        self.assertAlmostEqual(below["inl_max_lsb"], 0.999, places=9)
        self.assertAlmostEqual(above["inl_max_lsb"], 1.001, places=9)
        self.assertEqual((below["inl_pass"], above["inl_pass"]), (1, 0))

    def test_dnl_just_either_side_of_one_lsb(self):
        below = linearity.figures(*self.dnl_case(0.999), matched=False)
        above = linearity.figures(*self.dnl_case(1.001), matched=False)
        self.assertAlmostEqual(below["dnl_max_lsb"], 0.999, places=9)
        self.assertAlmostEqual(above["dnl_max_lsb"], 1.001, places=9)
        self.assertEqual((below["dnl_pass"], above["dnl_pass"]), (1, 0))

    def test_exactly_one_lsb_fails(self):
        self.assertEqual(linearity.passes(1.0), 0)
        self.assertEqual(linearity.passes(np.nextafter(1.0, 0)), 1)


class Worst(unittest.TestCase):
    def test_largest_magnitude_whichever_sign_comes_first(self):
        self.assertEqual(linearity.largest(np.array([-0.8, 0.9])), 0.9)
        self.assertEqual(linearity.largest(np.array([0.9, -0.8])), 0.9)
        self.assertEqual(linearity.largest(np.array([0.8, -0.9])), 0.9)
        self.assertEqual(linearity.largest(np.array([-0.9, 0.8])), 0.9)

    def test_low_and_high_cells_in_both_orders(self):
        # 16.2 and 15.9 units among 16: spread 0.3 / mean
        for first, second in ((16.2, 15.9), (15.9, 16.2)):
            unary, binary = ideal()
            unary[5], unary[40] = first * UNIT, second * UNIT
            mean = (61 * 16 + 16.2 + 15.9) / 63
            result = linearity.figures(unary, binary, matched=False)
            self.assertAlmostEqual(result["unary_spread_pct"], 100 * 0.3 / mean, places=9)

    def test_unit_sigma_is_four_times_the_cells(self):
        # cells alternate 16 (1 + 0.01) and 16 (1 - 0.01), one more high than low: the sample
        # sigma of the cells is about 1 %, and a unit's four times that
        unary, binary = ideal()
        unary *= np.where(np.arange(63) % 2 == 0, 1.01, 0.99)
        expected = 4 * 100 * np.std(unary, ddof=1) / np.mean(unary)
        result = linearity.figures(unary, binary, matched=False)
        self.assertAlmostEqual(result["unit_sigma_pct"], expected, places=12)
        self.assertAlmostEqual(result["unit_sigma_pct"], 4.0, delta=0.05)


class Script(unittest.TestCase):
    def test_matched_run_prints_the_matched_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_cells(folder, *one_unary_off(0, 12))
            matched = run(folder)
            self.assertEqual(matched.returncode, 0, matched.stderr)
            values = printed(matched.stdout)
            self.assertAlmostEqual(values["dnl_matched_lsb"], 4.0118, places=4)
            self.assertEqual(values["dnl_pass"], 0)
            sample = run(folder, seed="7")
            self.assertEqual(sample.returncode, 0, sample.stderr)
            self.assertNotIn("dnl_matched_lsb", printed(sample.stdout))

    def test_missing_garbled_and_short_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run(folder).returncode, 0)
        for case in ("garbled.txt", "short.txt", "negative.txt", "nan.txt", "index.txt"):
            with tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "cells.txt").write_text((CASES / case).read_text())
                result = run(folder)
                self.assertNotEqual(result.returncode, 0, case)
                self.assertIn("linearity:", result.stderr, case)

    def test_no_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()

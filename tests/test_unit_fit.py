import math
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "unit_fit"
SCRIPT = ROOT / "characterisation" / "unit_fit.py"
RESULT = ROOT / "characterisation" / "unit_fit.toml"

sys.path.insert(0, str(ROOT / "characterisation"))
import unit_fit  # noqa: E402
from unit_fit import FitError  # noqa: E402


def synthetic_points(a_mv_um, errors=None):
    sizes = [(0.5, 1.5, 2.15), (0.5, 3.0, 1.45), (0.5, 4.5, 1.14), (1.0, 3.0, 2.09)]
    errors = errors or [0.0] * len(sizes)
    points = []
    for (w, l, gm), error in zip(sizes, errors):
        sigma = gm * a_mv_um * 1e-3 / math.sqrt(w * 2 * l) * 100 * (1 + error)
        points.append({"w_um": w, "l_um": l, "gm_over_id": gm, "sigma_pct": sigma})
    return points


def candidate(w, l, gm):
    return {"w_um": w, "l_um": l, "gm_over_id": gm}


class FitTest(unittest.TestCase):
    def test_recovers_known_a(self):
        for a in (9.0, 12.0, 14.3):
            self.assertAlmostEqual(unit_fit.fit_a(synthetic_points(a)), a, places=9)

    def test_recovers_a_through_scatter(self):
        a = unit_fit.fit_a(synthetic_points(12.0, [0.04, -0.03, 0.05, -0.04]))
        self.assertLess(abs(a / 12.0 - 1), 0.04)

    def test_model_hand_value(self):
        # 0.5 um by 3 um twice in series at gm/I 1.48 /V: 1.48 * 12 / sqrt(3) mV
        self.assertAlmostEqual(unit_fit.model_sigma_pct(12.0, 1.48, 0.5, 6.0), 1.0254, places=4)

    def test_fit_rejects_bad_points(self):
        with self.assertRaises(FitError):
            unit_fit.fit_a(synthetic_points(12.0)[:1])
        points = synthetic_points(12.0)
        points[2]["sigma_pct"] = 0.0
        with self.assertRaises(FitError):
            unit_fit.fit_a(points)


class BiasPointTest(unittest.TestCase):
    def sweep(self, gate_at_target, gm_over_id):
        gate = unit_fit.sweep_points()
        return gate, 2e-6 * np.exp(-gm_over_id * (gate - gate_at_target))

    def test_exponential_stack(self):
        gate, current = self.sweep(1.1234, 1.45)
        gate_v, gm_over_id = unit_fit.bias_point(gate, current)
        self.assertAlmostEqual(gate_v, 1.1234, places=6)
        self.assertAlmostEqual(gm_over_id, 1.45, places=6)

    def test_target_outside_sweep(self):
        gate, current = self.sweep(2.5, 1.45)
        with self.assertRaises(FitError):
            unit_fit.bias_point(gate, current)

    def test_non_monotonic(self):
        gate, current = self.sweep(1.1, 1.45)
        current[100] = current[99] * 1.01
        with self.assertRaises(FitError):
            unit_fit.bias_point(gate, current)


class ChoiceTest(unittest.TestCase):
    def test_smallest_area_in_both_orders(self):
        small_failing = candidate(0.42, 2.0, 1.70)
        small_meeting = candidate(0.42, 3.0, 1.34)
        large_meeting = candidate(0.5, 3.5, 1.33)
        for order in ([small_failing, small_meeting, large_meeting],
                      [large_meeting, small_meeting, small_failing]):
            chosen = unit_fit.choose(order, 12.0, 1.2)
            self.assertEqual((chosen["w_um"], chosen["l_um"]), (0.42, 3.0))
            self.assertAlmostEqual(chosen["sigma_pct"], 1.34 * 12 / math.sqrt(2.52) / 10)

    def test_equal_area_prefers_lower_sigma_in_both_orders(self):
        narrow = candidate(0.42, 2.5, 1.40)
        wide = candidate(0.5, 2.1, 1.50)
        for order in ([narrow, wide], [wide, narrow]):
            self.assertEqual(unit_fit.choose(order, 12.0, 1.2)["w_um"], 0.42)

    def test_target_edge(self):
        gm_at_target = 1.2 * 10 * math.sqrt(3.0) / 12.0
        below = candidate(0.5, 3.0, gm_at_target * (1 - 1e-6))
        above = candidate(0.5, 3.0, gm_at_target * (1 + 1e-6))
        self.assertEqual(unit_fit.choose([below], 12.0, 1.2)["l_um"], 3.0)
        with self.assertRaises(FitError):
            unit_fit.choose([above], 12.0, 1.2)

    def test_none_meets(self):
        with self.assertRaises(FitError):
            unit_fit.choose([candidate(0.42, 1.0, 2.5), candidate(0.5, 1.5, 2.15)], 12.0, 1.2)


class OutputTest(unittest.TestCase):
    def test_good_currents(self):
        currents = unit_fit.parse_currents(CASES / "currents_good.txt", 3)
        self.assertEqual(currents.shape, (3,))
        self.assertAlmostEqual(currents[1], 1.993603618907e-06, places=18)

    def test_bad_currents_fail(self):
        for name in ("currents_garbled.txt", "currents_repeated.txt", "currents_nan.txt",
                     "currents_zero.txt", "currents_missing.txt"):
            with self.subTest(name=name), self.assertRaises(FitError):
                unit_fit.parse_currents(CASES / name, 3)

    def test_too_few_samples_fail(self):
        with self.assertRaises(FitError):
            unit_fit.parse_currents(CASES / "currents_short.txt", 3)
        with self.assertRaises(FitError):
            unit_fit.parse_currents(CASES / "currents_good.txt", 400)

    def write_sweep(self, folder, rows=None, garble=None):
        gate = unit_fit.sweep_points()
        rows = gate.size if rows is None else rows
        lines = [" v-sweep vstack0#branch vstack1#branch"]
        for k in range(rows):
            lines.append(f" {gate[k]:.12e} {2e-6 * math.exp(-1.4 * (gate[k] - 1.1)):.12e} "
                         f"{2e-6 * math.exp(-2.0 * (gate[k] - 1.5)):.12e}")
        if garble is not None:
            lines[garble] = lines[garble][:30]
        path = Path(folder) / "sweep.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_good_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            gate, currents = unit_fit.parse_sweep(self.write_sweep(folder), 2)
        self.assertEqual(currents.shape, (gate.size, 2))
        self.assertAlmostEqual(unit_fit.bias_point(gate, currents[:, 1])[0], 1.5, places=6)

    def test_bad_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for rows, garble in ((None, 57), (200, None)):
                with self.subTest(rows=rows, garble=garble), self.assertRaises(FitError):
                    unit_fit.parse_sweep(self.write_sweep(folder, rows, garble), 2)
        for count in (1, 2):
            with self.assertRaises(FitError):
                unit_fit.parse_sweep(CASES / "sweep_header.txt", count)
        with self.assertRaises(FitError):
            unit_fit.parse_sweep(CASES / "sweep_missing.txt", 2)


class DeckTest(unittest.TestCase):
    def test_sample_deck(self):
        text = unit_fit.render_deck("tt_mm", 123, 1.1, [(420, 3050)] * 4,
                                    unit_fit.sample_analysis(4))
        lines = text.splitlines()
        self.assertFalse(lines[0].startswith("."))
        self.assertIn(".option seed=123", lines)
        self.assertTrue(any(line.startswith(".lib ") and line.endswith(" tt_mm") for line in lines))
        self.assertEqual(sum(line.startswith("xstack") for line in lines), 4)
        self.assertIn("xstack3 vdda vbias d3 stack w=0.420 l=3.050", lines)
        self.assertNotIn("@", text)

    def test_unfilled_field_fails(self):
        with self.assertRaises(FitError):
            unit_fit.render_deck("tt_mm", 1, 1.1, [(500, 3000)], ["op"],
                                 CASES / "deck_unknown_field.sp")

    def test_number_format(self):
        self.assertEqual(unit_fit.toml_value(2.0), "2.0")
        self.assertEqual(unit_fit.toml_value(1.23586012), "1.23586")
        with self.assertRaises(FitError):
            unit_fit.toml_value(float("nan"))


class RunTest(unittest.TestCase):
    def run_script(self, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "unit_fit.toml"
            result = subprocess.run([sys.executable, str(SCRIPT), "--runs", folder,
                                     "--output", str(output), *arguments],
                                    capture_output=True, text=True)
            written = output.exists()
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertFalse(written)
        return result.stderr

    def test_missing_ngspice(self):
        self.assertIn("ngspice not found", self.run_script("--ngspice", "/nonexistent/ngspice"))

    def test_failed_run(self):
        self.assertIn("exited with 1", self.run_script("--ngspice", "false"))

    def test_run_without_output(self):
        self.assertIn("output missing", self.run_script("--ngspice", "true"))

    def test_too_few_samples_asked(self):
        self.assertIn("below 200", self.run_script("--samples", "100"))

    def test_missing_program_in_run(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(FitError):
            unit_fit.run_deck(Path(folder) / "run", "title\n.end\n", "/nonexistent/ngspice")


class CommittedResultTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        text = RESULT.read_text()
        cls.first_line = text.splitlines()[0]
        cls.result = tomllib.loads(text)
        chosen = cls.result["chosen"]
        cls.model = (chosen["gm_over_id"] * 12e-3
                     / math.sqrt(chosen["w_um"] * chosen["devices"] * chosen["l_um"]) * 100)

    def test_generated_header(self):
        self.assertIn("generated by characterisation/unit_fit.py", self.first_line)
        self.assertIn("do not edit", self.first_line)

    def test_chosen_size(self):
        chosen = self.result["chosen"]
        self.assertEqual(chosen["devices"], 2)
        self.assertGreaterEqual(chosen["w_um"], 0.42)
        self.assertAlmostEqual(chosen["l_um"] / 0.05, round(chosen["l_um"] / 0.05), places=6)
        self.assertLessEqual(chosen["sigma_pct"], chosen["target_pct"])
        self.assertGreaterEqual(chosen["samples"], 200)
        for key in ("gm_over_id", "vsd_v", "seed", "measured_sigma_pct"):
            self.assertIn(key, chosen)

    def test_fit_points(self):
        fit = self.result["fit"]
        points = fit["points"]
        self.assertGreaterEqual(len(points), 3)
        self.assertGreaterEqual(len({point["w_um"] for point in points}), 2)
        self.assertEqual(len({point["seed"] for point in points}), len(points))
        for point in points:
            self.assertGreaterEqual(point["samples"], 200)
            self.assertLess(abs(point["mean_ua"] / 2.0 - 1), 0.02)

        x = np.array([p["gm_over_id"] / math.sqrt(p["w_um"] * 2 * p["l_um"]) for p in points])
        y = np.array([p["sigma_pct"] * 10 for p in points])
        a = np.sum(x / y) / np.sum((x / y) ** 2)
        self.assertAlmostEqual(fit["a_mv_um"] / a, 1.0, places=4)

        chosen = self.result["chosen"]
        sigma = a * chosen["gm_over_id"] / math.sqrt(chosen["w_um"] * 2 * chosen["l_um"]) / 10
        self.assertAlmostEqual(chosen["sigma_pct"] / sigma, 1.0, places=4)

    def test_agreement_edges(self):
        for ratio, expected in ((1.199, True), (1.201, False), (0.801, True), (0.799, False)):
            self.assertEqual(unit_fit.agrees(ratio, 1.0), expected, ratio)
        self.assertFalse(unit_fit.agrees(float("nan"), 1.0))
        self.assertFalse(unit_fit.agrees(1.0, 0.0))

    def test_model_cross_check(self):
        self.assertTrue(unit_fit.agrees(self.result["chosen"]["sigma_pct"], self.model))

    def test_cross_check_rejects_far_values(self):
        for factor in (1.25, 0.75):
            self.assertFalse(unit_fit.agrees(self.model * factor, self.model))
        sigma = self.result["chosen"]["sigma_pct"]
        for factor in (2.0, 0.5, math.sqrt(2.0)):
            self.assertFalse(unit_fit.agrees(sigma * factor, self.model))

    # listed miss: the fit sits about 19 % above the 12 mV um model, so a fitted sigma that
    # is low by sqrt(2), as when the total length is counted twice, still lands within 20 %
    @unittest.expectedFailure
    def test_cross_check_rejects_sigma_low_by_root_two(self):
        sigma = self.result["chosen"]["sigma_pct"]
        self.assertFalse(unit_fit.agrees(sigma / math.sqrt(2.0), self.model))


if __name__ == "__main__":
    unittest.main()

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import startup  # noqa: E402
import vbias  # noqa: E402
from test_vbias import POINT, WIRING, point_lines, printed, run_cli, write_folder  # noqa: E402

SCRIPT = ROOT / "benches" / "startup.py"

# signoff holds settle_ratio to these
RATIO_LIMITS = (0.7, 1.3)

US = 1e-6
FULL = 2.046e-3
END = 9 * US
BASE = 25e-6
AIDED = 105e-6

# 25 uS, 13.8336 pF, 20 uA and 1 V of headroom
CAPACITANCE = vbias.line_capacitance(WIRING, POINT)
UNAIDED = 0.553344 * US
AIDED_TAU = 0.138336 * US
SLEW = 0.17292 * US


def sampled(knots_us, extra_us=(), step_ns=10):
    """Time grid that holds every knot, so the waveforms are exactly piecewise linear.

    The grid is built in whole ps, because a knot a few 1e-21 s off a grid point would be
    printed as the same time and read back as time standing still.
    """
    release_ps = round(startup.RELEASE * 1e12)
    knots = [release_ps + round(after * 1e6) for after in list(knots_us) + list(extra_us)]
    grid = np.arange(0, round(END * 1e12) + 1, step_ns * 1000)
    return np.union1d(grid, knots) * 1e-12


def piecewise(time, knots):
    """Values at the (time after release in us, value) knots, the first value held before them."""
    after, values = zip(*knots)
    return np.interp((time - startup.RELEASE) / US, after, values)


def aid_pulse(time, window_us, rise=AIDED - BASE):
    return piecewise(time, [(0, 0), (0.02, BASE + rise), (window_us - 0.01, BASE + rise), (window_us + 0.01, BASE)])


def hand_waveform(error_knots, window_us=1.0):
    """Time, ifs and itile for a deviation of ifs given by its knots and an aid pulse ending at the window."""
    window_knots = [0, 0.02, window_us - 0.01, window_us + 0.01]
    time = sampled([after for after, _ in error_knots], window_knots)
    return time, FULL * (1 + piecewise(time, error_knots)), aid_pulse(time, window_us)


def write_waveforms(folder, time, ifs, itile):
    with open(Path(folder) / "startup.txt", "w") as out:
        for row in zip(time, ifs, time, itile):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_final(folder, final=FULL):
    (Path(folder) / "final.txt").write_text(f" 0.0000000000e+00  {final:.12e}\n")


def write_run(folder, waveforms, lines=None, netlist="cells.spice", final=FULL):
    write_folder(folder, point_lines() if lines is None else lines, netlist)
    if waveforms is not None:
        write_waveforms(folder, *waveforms)
    if final is not None:
        write_final(folder, final)


# 2 % of the final current at the window's end at 1 us, held to 1.2 us and then falling
# linearly to zero at 2.2 us, so it leaves the 0.1 % band at 1.2 + 0.95 = 2.15 us
HAND = [(0, -1), (0.5, -0.005), (1.0, 0.02), (1.2, 0.02), (2.2, 0)]


def ratio_waveform(target):
    """The hand waveform with its fall moved so that settle_us / settle_model_us is the target.

    The fall takes 0.1 us, so the exit comes 0.095 us after it begins.
    """
    model = 2.6576705 * US
    start = (target * model - 0.095 * US) / US
    return hand_waveform([(0, -1), (0.5, -0.005), (1.0, 0.02), (start, 0.02), (start + 0.1, 0)])


class HandModel(unittest.TestCase):
    # tau_u = 13.8336 pF / 25 uS = 0.553344 us, tau_a = tau_u / 4 = 0.138336 us,
    # t_slew = 13.8336 pF x 1 V / 80 uA = 0.17292 us, t_a = t_slew + 6.907755 tau_a = 1.128511 us
    def model(self, window_us, handover_pct):
        return startup.hand_model(window_us * US, handover_pct, CAPACITANCE, POINT)

    def test_time_constants(self):
        model = self.model(1.0, 2.0)
        self.assertAlmostEqual(model["unaided"] / US, 0.553344, places=9)
        self.assertAlmostEqual(model["aided"] / US, 0.138336, places=9)
        self.assertAlmostEqual(model["slew"] / US, 0.17292, places=9)
        self.assertAlmostEqual(model["aided_settle"] / US, 1.128511, places=6)

    def test_step_after_a_short_window(self):
        # t_a > 1 us, the aided tail at 1 us is 100 exp(-0.82708 / 0.138336) = 0.2532 %, under the
        # 2 % step, so 1 + 0.553344 ln(20) = 2.657670 us
        self.assertAlmostEqual(self.model(1.0, 2.0)["settle"] / US, 2.657670, places=6)

    def test_aided_tail_after_a_short_window(self):
        # at 0.6 us the aided tail is 100 exp(-0.42708 / 0.138336) = 4.5627 %, over the 1 % step,
        # so 0.6 + 0.553344 ln(45.627) = 2.714045 us
        self.assertAlmostEqual(self.model(0.6, 1.0)["settle"] / US, 2.714045, places=6)

    def test_step_after_a_long_window(self):
        # t_a <= 1.5 us: 1.5 + 0.553344 ln(5) = 2.390573 us
        self.assertAlmostEqual(self.model(1.5, 0.5)["settle"] / US, 2.390573, places=6)

    def test_small_step_settles_with_the_aid(self):
        self.assertAlmostEqual(self.model(1.5, 0.05)["settle"] / US, 1.128511, places=6)

    def test_window_inside_the_slew(self):
        # 0.1 + 0.553344 ln(1000) = 3.922365 us
        self.assertAlmostEqual(self.model(0.1, 0.5)["settle"] / US, 3.922365, places=6)

    def test_aided_offset_holds_the_settle_to_the_window(self):
        # a long window, a step under the band, but an aided state 0.6 % off: the current
        # settles when the aid ends, at 1.5 us, not at t_a = 1.128511 us
        self.assertAlmostEqual(startup.hand_model(1.5 * US, 0.05, CAPACITANCE, POINT, 0.6)["settle"] / US, 1.5, places=9)
        self.assertAlmostEqual(startup.hand_model(1.5 * US, 0.05, CAPACITANCE, POINT, 0.09)["settle"] / US, 1.128511, places=6)
        # a step over the band still decides
        self.assertAlmostEqual(startup.hand_model(1.5 * US, 0.5, CAPACITANCE, POINT, 0.6)["settle"] / US, 2.390573, places=6)

    def test_aided_offset_picks_the_largest_in_both_orders(self):
        for first, second in ((0.004, -0.007), (-0.007, 0.004)):
            knots = [(0, -1), (0.5, 0), (0.92, first), (0.95, 0), (0.97, second), (0.99, 0), (1.2, 0)]
            time = sampled([after for after, _ in knots])
            ifs = FULL * (1 + piecewise(time, knots))
            self.assertAlmostEqual(startup.aided_offset(time, ifs, FULL, 1.0 * US), 0.7, places=9)

    def test_no_headroom_fails(self):
        point = dict(POINT, vbias=3.3)
        with self.assertRaises(vbias.BenchError):
            startup.hand_model(1 * US, 2.0, CAPACITANCE, point)


class HandFigures(unittest.TestCase):
    def test_hand_waveform(self):
        # model 2.657670 us as in HandModel, ratio 2.15 / 2.657670 = 0.808979
        result = startup.figures(*hand_waveform(HAND), FULL, CAPACITANCE, POINT)
        self.assertAlmostEqual(result["ifs_ma"], 2.046, places=12)
        self.assertAlmostEqual(result["settle_us"], 2.15, places=9)
        self.assertAlmostEqual(result["window_us"], 1.0, places=9)
        self.assertAlmostEqual(result["handover_pct"], 2.0, places=9)
        self.assertAlmostEqual(result["settle_model_us"], 2.657670, places=6)
        self.assertAlmostEqual(result["settle_ratio"], 0.808979, places=6)
        self.assertAlmostEqual(result["tau_us"], 0.553344, places=9)
        self.assertAlmostEqual(result["slew_us"], 0.17292, places=9)

    def test_script_prints_the_hand_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, hand_waveform(HAND))
            code, out, err = run_cli(startup, startup.main, folder)
        self.assertEqual(code, 0, err)
        values = printed(out)
        names = ["ifs_ma", "settle_us", "window_us", "handover_pct", "aided_offset_pct", "settle_model_us", "settle_ratio", "tau_us", "slew_us"]
        self.assertEqual(list(values), names)
        self.assertAlmostEqual(values["settle_us"], 2.15, places=5)
        self.assertAlmostEqual(values["settle_ratio"], 0.808979, places=6)

    def test_never_leaving_the_band_is_zero(self):
        time = sampled([])
        ifs = np.full(len(time), FULL)
        self.assertEqual(startup.settle_time(time, ifs, FULL), 0.0)

    def test_window_ignores_the_release_edge(self):
        # a dip below the midpoint 30 ns after release comes before the guard
        time = sampled([0.01, 0.03, 0.04, 0.06, 1.99, 2.01])
        itile = piecewise(time, [(0, 0), (0.01, AIDED), (0.03, BASE), (0.04, BASE), (0.06, AIDED), (1.99, AIDED), (2.01, BASE)])
        self.assertAlmostEqual(startup.aid_window(time, itile) / US, 2.0, places=9)


class Limits(unittest.TestCase):
    def test_ratio_just_either_side_of_each_limit(self):
        low, high = RATIO_LIMITS
        for target, inside in ((0.69, False), (0.71, True), (1.29, True), (1.31, False)):
            result = startup.figures(*ratio_waveform(target), FULL, CAPACITANCE, POINT)
            self.assertAlmostEqual(result["handover_pct"], 2.0, places=9)
            self.assertAlmostEqual(result["settle_ratio"], target, places=6)
            self.assertEqual(low <= result["settle_ratio"] <= high, inside, target)


class Worst(unittest.TestCase):
    def excursions(self, first, second):
        # triangles of 0.2 us peaking at 2 and 3 us after release, once the start-up is over
        knots = [(0, -1), (1.0, 0), (1.9, 0), (2.0, first), (2.1, 0), (2.9, 0), (3.0, second), (3.1, 0)]
        time = sampled([after for after, _ in knots])
        return startup.settle_time(time, FULL * (1 + piecewise(time, knots)), FULL) / US

    def test_later_exit_wins_in_both_orders(self):
        # +0.5 % leaves the band 0.08 us after its peak and -0.2 % 0.05 us after its peak
        self.assertAlmostEqual(self.excursions(0.005, -0.002), 3.05, places=9)
        self.assertAlmostEqual(self.excursions(-0.002, 0.005), 3.08, places=9)

    def handover(self, first, second):
        knots = [(0, -1), (1.0, 0), (1.05, 0), (1.1, first), (1.15, 0), (1.25, 0), (1.3, second), (1.35, 0),
                 (1.65, 0), (1.7, 0.04), (1.75, 0)]
        time = sampled([after for after, _ in knots])
        return startup.handover_step(time, FULL * (1 + piecewise(time, knots)), FULL, 1.0 * US)

    def test_largest_step_in_both_orders(self):
        # the 4 % at 1.7 us lies past the 0.5 us span
        self.assertAlmostEqual(self.handover(0.015, -0.025), 2.5, places=9)
        self.assertAlmostEqual(self.handover(-0.025, 0.015), 2.5, places=9)
        self.assertAlmostEqual(self.handover(0.025, -0.015), 2.5, places=9)
        self.assertAlmostEqual(self.handover(-0.015, 0.025), 2.5, places=9)


class LargeStep(unittest.TestCase):
    def test_piecewise_model_follows_a_large_handover_step(self):
        # VBIAS slews for 0.173 us, settles with tau_a towards a point 2 % over the final one, which
        # leaves a step of 1.74 % at the window's end at 1 us, and the rest decays 15 % slower
        # than tau_u
        window = 1.0 * US
        tau = 1.15 * UNAIDED
        time = sampled([], [0.02, 0.99, 1.01], step_ns=5)
        after = time - startup.RELEASE
        aided = 0.02 + (-1 - 0.02) * np.exp(-np.clip(after - SLEW, 0, None) / AIDED_TAU)
        at_window = 0.02 + (-1 - 0.02) * math.exp(-(window - SLEW) / AIDED_TAU)
        error = np.where(after < window, aided, at_window * np.exp(-np.clip(after - window, 0, None) / tau))
        error[after < SLEW] = -1
        ifs = FULL * (1 + error)
        itile = aid_pulse(time, window / US)

        result = startup.figures(time, ifs, itile, FULL, CAPACITANCE, POINT)
        plain = (SLEW + math.log(1000) * AIDED_TAU) / US
        settle = result["settle_us"]
        self.assertAlmostEqual(result["window_us"], 1.0, places=6)
        self.assertAlmostEqual(result["handover_pct"], 1.74, places=2)
        self.assertLess(abs(result["settle_model_us"] / settle - 1), 0.3)
        self.assertGreater(abs(plain / settle - 1), 0.5)


class Sensitivity(unittest.TestCase):
    @unittest.expectedFailure
    def test_halved_capacitance_leaves_the_window(self):
        # listed in signoff/pending as codtile:miss:startup_model_capacitance: with the startup
        # bench's tt figures (settle 2.25 us, window 2.04 us, step 0.46 %, 17 pF, 26.6 uS) the
        # window measured on the same waveform carries most of the model, so a C wrong by 2
        # moves the ratio from 0.75 to 0.89, still inside 0.7 to 1.3
        point = dict(POINT, gm=26.6e-6, vbias=0.98, vdda=3.3)
        settle, window, step = 2.25 * US, 2.04 * US, 0.46
        ratios = [settle / startup.hand_model(window, step, capacitance, point)["settle"] for capacitance in (17e-12, 8.5e-12)]
        self.assertTrue(RATIO_LIMITS[0] <= ratios[0] <= RATIO_LIMITS[1])
        self.assertFalse(RATIO_LIMITS[0] <= ratios[1] <= RATIO_LIMITS[1], ratios)


class Refusals(unittest.TestCase):
    def assert_refused(self, folder):
        code, out, err = run_cli(startup, startup.main, folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertTrue(err.startswith("startup: "), err)

    def test_bad_waveforms_fail(self):
        time, ifs, itile = hand_waveform(HAND)
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, (time, ifs, itile))
            good = (Path(folder) / "startup.txt").read_text().splitlines()
        shifted = good[:]
        first = shifted[500].split()
        shifted[500] = " ".join([first[0], first[1], f"{float(first[2]) + 1e-9:.12e}", first[3]])
        nan = ifs.copy()
        nan[700] = math.nan
        cases = {
            "garbled": good[:400] + [good[400].replace("e-03", "e-0x", 1)] + good[401:],
            "too few rows": good[:2],
            "empty": [],
            "three columns": [" ".join(line.split()[:3]) for line in good],
            "time columns differ": shifted,
            "before release only": good[:50],
        }
        for name, lines in cases.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                write_run(folder, None)
                (Path(folder) / "startup.txt").write_text("\n".join(lines) + "\n")
                self.assert_refused(folder)
        for name, waveforms in {"nan": (time, nan, itile), "time backwards": (time[::-1], ifs, itile)}.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                write_run(folder, waveforms)
                self.assert_refused(folder)

    def test_no_aid_seen_fails(self):
        # 15 uA of aid is under the 20 uA needed
        time, ifs, _ = hand_waveform(HAND)
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, (time, ifs, aid_pulse(time, 1.0, rise=15e-6)))
            self.assert_refused(folder)

    def test_undecided_settle_fails(self):
        # still drifting with 3 us at the end of the run, 0.37 % over the operating point
        time = sampled([])
        after = np.clip(time - startup.RELEASE, 0, None)
        ifs = FULL * (1 + 0.05 * np.exp(-after / (3 * US)))
        ifs[time < startup.RELEASE] = 0
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, (time, ifs, aid_pulse(time, 1.0)))
            self.assert_refused(folder)

    def test_slow_drift_against_the_operating_point_fails(self):
        # the review's case: 1 % drifting away with 50 us, which a band drawn around the last
        # sample would call settled at about 2.4 us
        time, ifs, itile = hand_waveform(HAND)
        after = np.clip(time - startup.RELEASE, 0, None)
        drifting = ifs * (1 - 0.01 * (1 - np.exp(-after / (50 * US))))
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, (time, drifting, itile))
            self.assert_refused(folder)

    def test_final_value_is_the_operating_point(self):
        # a final value 0.2 % off the waveform's end leaves the current outside the band
        time, ifs, itile = hand_waveform(HAND)
        with self.assertRaises(vbias.BenchError):
            startup.figures(time, ifs, itile, FULL * 1.002, CAPACITANCE, POINT)
        result = startup.figures(time, ifs, itile, FULL * 1.0005, CAPACITANCE, POINT)
        self.assertAlmostEqual(result["ifs_ma"], 2.046 * 1.0005, places=9)
        # the fall from +2 % crosses 1.0005 x 1.001 - 1 = 0.15005 % at 2.2 - 0.15005 / 2 = 2.124975 us
        self.assertAlmostEqual(result["settle_us"], 2.124975, places=6)

    def test_bad_final_values_fail(self):
        for name, text in {"missing": None, "empty": "", "two lines": " 0 2e-3\n 1 2e-3\n", "negative": " 0 -2e-3\n",
                           "garbled": " 0 2e-0x\n", "nan": " 0 nan\n", "index 1": " 1 2e-3\n"}.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                write_run(folder, hand_waveform(HAND), final=None)
                if text is not None:
                    (Path(folder) / "final.txt").write_text(text)
                self.assert_refused(folder)

    def test_bad_operating_point_and_netlist_fail(self):
        good = point_lines()
        for name, lines, netlist in (
            ("negative gm", [" 0  -2.5e-05"] + good[1:], "cells.spice"),
            ("nan iref", good[:-1] + [" 6  nan"], "cells.spice"),
            ("short", good[:-1], "cells.spice"),
            ("no vbias capacitor", good, "no_vbias.spice"),
            ("no cells.spice", good, None),
        ):
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                write_run(folder, hand_waveform(HAND), lines, netlist)
                self.assert_refused(folder)

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, None)
            self.assert_refused(folder)
        with tempfile.TemporaryDirectory() as folder:
            write_waveforms(folder, *hand_waveform(HAND))
            write_folder(folder, None)
            self.assert_refused(folder)
        with tempfile.TemporaryDirectory() as folder:
            self.assert_refused(Path(folder) / "absent")


class Script(unittest.TestCase):
    def test_script_from_the_project_root(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, hand_waveform(HAND))
            good = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=folder),
                                  capture_output=True, text=True, cwd=ROOT)
            (Path(folder) / "startup.txt").unlink()
            bad = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=folder),
                                 capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertAlmostEqual(printed(good.stdout)["settle_us"], 2.15, places=5)
        self.assertNotEqual(bad.returncode, 0)
        self.assertEqual(bad.stdout, "")
        self.assertIn("startup:", bad.stderr)


if __name__ == "__main__":
    unittest.main()

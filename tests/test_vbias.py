import contextlib
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vbias  # noqa: E402

SCRIPT = ROOT / "benches" / "vbias.py"
CASES = ROOT / "tests" / "cases" / "vbias"

# signoff holds vbias_corner_ratio to these
RATIO_LIMITS = (0.75, 1.25)

POINT = {
    "gm": 25e-6,
    "c_unit": 5.4e-15,
    "c_decap": 0.49e-12,
    "corner_ac": 300e3,
    "vbias": 2.3,
    "vdda": 3.3,
    "iref": 20e-6,
}
WIRING = {"line": 3.35e-12, "unit": 0.0, "decap": 0.0}


def point_lines(point=POINT):
    return [f" {index:d}  {point[name]:.12e}" for index, name in enumerate(vbias.ROWS)]


def write_folder(folder, lines=None, netlist="cells.spice"):
    folder = Path(folder)
    if lines is not None:
        (folder / "vbias.txt").write_text("\n".join(lines) + "\n")
    if netlist:
        shutil.copy(CASES / netlist, folder / "cells.spice")


def run_cli(module, entry, folder):
    """Exit code, standard output and standard error of the script's entry, run in this process."""
    out, err = io.StringIO(), io.StringIO()
    code = 0
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}):
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                module.cli(entry, Path(module.__file__).stem)
            except SystemExit as leave:
                code = leave.code
    return code, out.getvalue(), err.getvalue()


def printed(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def wiring_for_ratio(ratio, point=POINT):
    """Wiring that puts the model corner at ratio times the AC figure."""
    capacitance = point["gm"] / (2 * math.pi * point["corner_ac"] * ratio)
    line = capacitance - vbias.DECAPS * point["c_decap"] - vbias.GATE_LOADS * point["c_unit"]
    return dict(WIRING, line=line)


class HandCase(unittest.TestCase):
    def test_case_netlist_sums_the_pieces_of_vbias(self):
        # 1.2 + 0.8 + 0.25 + 0.1 pF in dac10_sources and 0.9 + 0.1 pF in bias_tile
        wiring = vbias.wiring_capacitance((CASES / "cells.spice").read_text())
        self.assertAlmostEqual(wiring, 3.35e-12, delta=1e-20)

    def test_spice_suffixes(self):
        for word, value in (("1.2f", 1.2e-15), ("3p", 3e-12), ("800f", 8e-13), ("100fF", 1e-13),
                            ("1.12297e-15", 1.12297e-15), ("2.2u", 2.2e-6), ("1meg", 1e6), ("2m", 2e-3), ("4.7N", 4.7e-9)):
            self.assertAlmostEqual(vbias.spice_value(word), value, delta=value * 1e-12)
        for word in ("0,8p", "p", "1.2.3f", ""):
            with self.assertRaises(vbias.BenchError, msg=word):
                vbias.spice_value(word)

    def test_hand_corner(self):
        # C = 3.35 pF + 10 x 0.49 pF + 1034 x 5.4 fF = 3.35 + 4.9 + 5.5836 = 13.8336 pF
        # model = 25 uS / (2 pi x 13.8336 pF) = 287.624 kHz, and 287.624 / 300 = 0.958746
        result = vbias.figures(WIRING, POINT)
        self.assertAlmostEqual(result["vbias_wiring_pf"], 3.35, places=9)
        self.assertAlmostEqual(result["vbias_c_pf"], 13.8336, places=9)
        self.assertAlmostEqual(result["vbias_gm_us"], 25.0, places=9)
        self.assertAlmostEqual(result["vbias_corner_model_khz"], 287.624, places=3)
        self.assertAlmostEqual(result["vbias_corner_ratio"], 0.958746, places=6)

    def test_script_prints_the_hand_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, point_lines())
            code, out, err = run_cli(vbias, vbias.main, folder)
        self.assertEqual(code, 0, err)
        values = printed(out)
        self.assertEqual(list(values), ["vbias_wiring_pf", "vbias_c_pf", "vbias_gm_us", "vbias_corner_model_khz", "vbias_corner_ratio"])
        self.assertAlmostEqual(values["vbias_c_pf"], 13.8336, places=4)
        self.assertAlmostEqual(values["vbias_corner_model_khz"], 287.624, places=3)
        self.assertAlmostEqual(values["vbias_corner_ratio"], 0.958746, places=6)


class Limits(unittest.TestCase):
    def test_ratio_just_either_side_of_each_limit(self):
        low, high = RATIO_LIMITS
        for target, inside in ((0.74, False), (0.76, True), (1.24, True), (1.26, False)):
            wiring = wiring_for_ratio(target)
            self.assertGreater(wiring["line"], 0)
            ratio = vbias.figures(wiring, POINT)["vbias_corner_ratio"]
            self.assertAlmostEqual(ratio, target, places=9)
            self.assertEqual(low <= ratio <= high, inside, target)


class OwnWiring(unittest.TestCase):
    def test_wiring_inside_a_unit_and_a_capacitor_counts_once(self):
        # the review's case: the flat line already holds each unit's own gate wiring, 2 fF here,
        # and each capacitor's 40 fF; C = 3.35 + 10 x 0.45 pF + 1034 x 3.4 fF = 11.3656 pF, and
        # the model 25 uS / (2 pi x 11.3656 pF) = 350.08 kHz
        text = (CASES / "cells.spice").read_text()
        text = text.replace(".subckt unit_source VDDA VBIAS D\n", ".subckt unit_source VDDA VBIAS D\nC1 VBIAS VDDA 1.5f\nC2 VBIAS__x1 D 0.5f\nC3 VDDA D 9f\n")
        text = text.replace(".subckt mos_decap TOP BOTTOM\n", ".subckt mos_decap TOP BOTTOM\nC1 TOP BOTTOM 40f\n")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "cells.spice").write_text(text)
            wiring = vbias.read_wiring(folder)
        self.assertAlmostEqual(wiring["unit"], 2e-15, delta=1e-24)
        self.assertAlmostEqual(wiring["decap"], 40e-15, delta=1e-24)
        result = vbias.figures(wiring, POINT)
        self.assertAlmostEqual(result["vbias_c_pf"], 11.3656, places=9)
        self.assertAlmostEqual(result["vbias_corner_model_khz"], 350.08, places=2)

    def test_loads_under_their_own_wiring_fail(self):
        with self.assertRaises(vbias.BenchError):
            vbias.figures(dict(WIRING, unit=POINT["c_unit"]), POINT)
        with self.assertRaises(vbias.BenchError):
            vbias.figures(dict(WIRING, decap=POINT["c_decap"] * 1.01), POINT)

    def test_missing_unit_or_capacitor_cell_fails(self):
        text = (CASES / "cells.spice").read_text()
        for cell in ("unit_source", "mos_decap"):
            start = text.index(f".subckt {cell}")
            stripped = text[:start] + text[text.index(".ends", start) + len(".ends"):]
            with self.subTest(cell), tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "cells.spice").write_text(stripped)
                with self.assertRaises(vbias.BenchError):
                    vbias.read_wiring(folder)


class Netlist(unittest.TestCase):
    def test_either_terminal_and_not_both(self):
        text = ".subckt dac10_sources VBIAS VSS\nC1 VSS VBIAS 2p\nC2 VBIAS__a VSS 1p\nC3 VBIAS VBIAS__a 7p\n.ends\n"
        text += ".subckt bias_tile VBIAS VSS\nC4 VBIAS__b VBIASX 0.5p\n.ends\n"
        self.assertAlmostEqual(vbias.wiring_capacitance(text), 3.5e-12, delta=1e-20)

    def test_broken_netlists_fail(self):
        for case in ("no_vbias.spice", "no_tile.spice", "garbled.spice"):
            with self.assertRaises(vbias.BenchError, msg=case):
                vbias.wiring_capacitance((CASES / case).read_text())

    def test_cell_twice_or_unclosed_fails(self):
        body = ".subckt bias_tile VBIAS VSS\nC1 VBIAS VSS 1p\n.ends\n"
        sources = ".subckt dac10_sources VBIAS VSS\nC1 VBIAS VSS 1p\n.ends\n"
        for text in (sources + body + body, sources + body.replace(".ends\n", ""), sources + body + ".subckt other A\n"):
            with self.assertRaises(vbias.BenchError):
                vbias.wiring_capacitance(text)

    def test_extra_words_on_a_capacitor_fail(self):
        text = ".subckt dac10_sources VBIAS VSS\nC1 VBIAS VSS 1p m=2\n.ends\n.subckt bias_tile VBIAS VSS\nC1 VBIAS VSS 1p\n.ends\n"
        with self.assertRaises(vbias.BenchError):
            vbias.wiring_capacitance(text)


class Refusals(unittest.TestCase):
    def assert_refused(self, folder):
        code, out, err = run_cli(vbias, vbias.main, folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertTrue(err.startswith("vbias: "), err)

    def test_bad_operating_points_fail(self):
        good = point_lines()
        cases = {
            "garbled": good[:2] + [" 2  4.9e-13x"] + good[3:],
            "short": good[:-1],
            "empty": [],
            "long": good + [" 7  1.0"],
            "nan": good[:3] + [" 3  nan"] + good[4:],
            "negative gm": [" 0  -2.5e-05"] + good[1:],
            "zero decap": good[:2] + [" 2  0"] + good[3:],
            "index": [good[1], good[0]] + good[2:],
            "one column": [line.split()[1] for line in good],
        }
        for name, lines in cases.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                write_folder(folder, lines)
                self.assert_refused(folder)

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, None)
            self.assert_refused(folder)
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, point_lines(), netlist=None)
            self.assert_refused(folder)

    def test_bad_netlists_fail(self):
        for case in ("no_vbias.spice", "no_tile.spice", "garbled.spice"):
            with self.subTest(case), tempfile.TemporaryDirectory() as folder:
                write_folder(folder, point_lines(), netlist=case)
                self.assert_refused(folder)

    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_refused(Path(folder) / "absent")
        self.assert_refused("")


class Script(unittest.TestCase):
    def run_script(self, environment, *arguments):
        command = [sys.executable, str(SCRIPT), *arguments]
        return subprocess.run(command, env=environment, capture_output=True, text=True, cwd=ROOT)

    def test_samples_print_nothing_and_matched_runs_still_need_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, None)
            sample = self.run_script(dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_SEED="3"), "--matched-only")
            matched = self.run_script(dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_SEED=""), "--matched-only")
            plain = self.run_script(dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_SEED="3"))
        self.assertEqual(sample.returncode, 0, sample.stderr)
        self.assertEqual(sample.stdout, "")
        self.assertNotEqual(matched.returncode, 0)
        self.assertNotEqual(plain.returncode, 0)

    def test_good_folder_and_no_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, point_lines())
            good = self.run_script(dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertAlmostEqual(printed(good.stdout)["vbias_corner_ratio"], 0.958746, places=6)
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        bad = self.run_script(environment)
        self.assertNotEqual(bad.returncode, 0)
        self.assertEqual(bad.stdout, "")
        self.assertIn("vbias:", bad.stderr)


if __name__ == "__main__":
    unittest.main()

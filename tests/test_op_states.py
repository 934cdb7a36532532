import os
import shutil
import stat
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "op_states"

sys.path.insert(0, str(ROOT / "characterisation"))
import op_states  # noqa: E402
from op_states import StateError  # noqa: E402

# stands in for ngspice: writes the case's raw file, with the tile's VBIAS moved by FAKE_GAP
# volts in the plain Newton run, and the notes that each way leaves in its log
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
deck = open("run.sp").read()
way = "gmin" if "noopiter" in deck else "tight" if "reltol=1e-6" in deck else "newton"
raw = open(os.environ["FAKE_RAW"]).read()
if way == "newton":
    raw = raw.replace("9.824271046900000e-01", repr(0.98242710469 + float(os.environ.get("FAKE_GAP", "0"))))
open("op.raw", "w").write(raw)
if way == "gmin" and not os.environ.get("FAKE_NO_GMIN"):
    print("Note: Starting dynamic gmin stepping")
if way == "newton" and os.environ.get("FAKE_NEWTON_FAILS"):
    print("Note: Transient op started")
print("Total iterations = 56")
"""


class OpStatesTest(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        self.ngspice = self.work / "ngspice"
        self.ngspice.write_text(FAKE_NGSPICE)
        self.ngspice.chmod(self.ngspice.stat().st_mode | stat.S_IEXEC)
        self.run_folder = self.work / "spec" / "sources" / "tt"
        self.run_folder.mkdir(parents=True)
        (self.run_folder / "run.sp").write_text("* run at tt\nVdda vdda 0 3.3\n.control\nop\n.endc\n.end\n")
        (self.run_folder / "cells.spice").write_text("* cells\n")
        os.environ["FAKE_RAW"] = str(CASES / "op_raw.txt")
        for name in ("FAKE_GAP", "FAKE_NO_GMIN", "FAKE_NEWTON_FAILS"):
            os.environ.pop(name, None)

    def study(self):
        return op_states.study(self.run_folder, self.work / "out", str(self.ngspice))

    def test_raw_file_by_hand(self):
        state = op_states.read_raw(CASES / "op_raw.txt")
        self.assertEqual(sorted(state), ["v(vdda)", "v(xbias.vbias)", "v(xpair.xn)"])
        self.assertAlmostEqual(state["v(xpair.xn)"], 0.7501423412240441)

    def test_worst_node_in_both_orders(self):
        first = {"v(xbias.a)": 1.0, "v(xbias.b)": 2.0, "v(c)": 3.0}
        second = {"v(xbias.a)": 1.002, "v(xbias.b)": 2.001, "v(c)": 3.5}
        self.assertEqual(op_states.worst(first, second, "xbias."), ("v(xbias.a)", first["v(xbias.a)"] - 1.002))
        node, difference = op_states.worst(second, first, "xbias.")
        self.assertEqual(node, "v(xbias.a)")
        self.assertAlmostEqual(difference, 0.002)
        self.assertEqual(op_states.worst(first, second)[0], "v(c)")

    def test_no_common_node_fails(self):
        with self.assertRaises(StateError):
            op_states.worst({"v(a)": 1.0}, {"v(b)": 1.0}, "")

    def test_missing_raw_fails(self):
        with self.assertRaisesRegex(StateError, "missing"):
            op_states.read_raw(self.work / "none.raw")

    def test_garbled_raw_fails(self):
        garbled = self.work / "garbled.raw"
        garbled.write_text((CASES / "op_raw.txt").read_text().replace("7.501423412240441e-01", "seven"))
        with self.assertRaisesRegex(StateError, "raw"):
            op_states.read_raw(garbled)

    def test_deck_without_control_fails(self):
        (self.run_folder / "run.sp").write_text("* run\nVdda vdda 0 3.3\n.end\n")
        with self.assertRaisesRegex(StateError, "control"):
            self.study()

    def test_gap_just_under_the_limit_passes(self):
        os.environ["FAKE_GAP"] = "0.0009"
        text, failed = self.study()
        self.assertFalse(failed)
        self.assertIn("+0.9000 mV at v(xbias.vbias)", text)

    def test_gap_just_over_the_limit_fails(self):
        os.environ["FAKE_GAP"] = "-0.0011"
        self.assertTrue(self.study()[1])

    def test_gmin_run_without_stepping_fails(self):
        os.environ["FAKE_NO_GMIN"] = "1"
        with self.assertRaisesRegex(StateError, "no gmin stepping"):
            self.study()

    def test_newton_that_falls_back_to_a_transient_fails(self):
        # with gmin and source stepping off, ngspice's last resort is a transient
        os.environ["FAKE_NEWTON_FAILS"] = "1"
        with self.assertRaisesRegex(StateError, "plain Newton"):
            self.study()

    def test_main_fails_on_a_missing_folder(self):
        with redirect_stderr(StringIO()), redirect_stdout(StringIO()):
            self.assertEqual(op_states.main([str(self.work / "none"), "--ngspice", str(self.ngspice),
                                             "--work", str(self.work / "out")]), 1)


if __name__ == "__main__":
    unittest.main()

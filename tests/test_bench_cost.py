import os
import shutil
import sys
import tempfile
import time
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench_cost"

sys.path.insert(0, str(ROOT / "characterisation"))
import bench_cost  # noqa: E402
from bench_cost import CostError  # noqa: E402

REAL_STARTED = bench_cost.started

START = 1_700_000_000


def place(log, folder, case, wall, post=None):
    """A run folder holding the case as its log, started at START and written wall seconds later."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(case if "\n" in case else (CASES / case).read_text())
    (folder / (log + ".cmd")).write_text("ngspice -b run.sp\n")
    os.utime(folder / (log + ".cmd"), (START, START))
    os.utime(folder / log, (START + wall, START + wall))
    if post is not None:
        (folder / "post.log").write_text("ifs_ma = 2.0\n")
        (folder / "post.log.cmd").write_text("python3 benches/startup.py\n")
        os.utime(folder / "post.log.cmd", (START + wall, START + wall))
        os.utime(folder / "post.log", (START + wall + post, START + wall + post))


class BenchCostTest(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)

        # a test can't set a file's birth time, so the .cmd file's mtime stands in for it
        real = bench_cost.started
        bench_cost.started = lambda log: log.with_name(log.name + ".cmd").stat().st_mtime
        self.addCleanup(setattr, bench_cost, "started", real)

    def bench(self, walls, case="run.txt"):
        for k, wall in enumerate(walls):
            place("run.log", self.work / "spec" / "sources" / f"tt_sample_{k}", case, wall)
        return bench_cost.read_benches(self.work / "spec")[0]

    def test_a_command_bench_is_read_from_its_command_log(self):
        place("command.log", self.work / "spec" / "switches" / "tt", "run.txt", 800)
        place("command.log", self.work / "spec" / "switches" / "ff_hot", "gmin.txt", 900)
        bench = bench_cost.read_benches(self.work / "spec")[0]
        self.assertEqual(bench.name, "switches")
        self.assertEqual(len(bench.runs), 2)
        self.assertAlmostEqual(bench.longest().wall_s, 900)
        self.assertEqual(len(bench_cost.stepped([bench], {})), 1)

    def test_stepping_in_a_faults_command_log_is_found(self):
        fault = self.work / "faults" / "early_clock"
        place("build.log", fault, "run.txt", 40)
        place("command.log", fault / "run" / "spec" / "switches" / "tt", "gmin.txt", 800)
        cost, stepping = bench_cost.fault_cost(fault)
        self.assertAlmostEqual(cost, 840)
        self.assertEqual(len(stepping), 1)

    def test_figures_of_one_run_against_the_log(self):
        place("run.log", self.work / "spec" / "startup" / "tt", "run.txt", 90, post=2)
        run = bench_cost.read_benches(self.work / "spec")[0].runs[0]
        self.assertAlmostEqual(run.wall_s, 90)
        self.assertAlmostEqual(run.post_s, 2)
        self.assertAlmostEqual(run.load_s, 27.75)
        self.assertAlmostEqual(run.op_s, 6.5)
        self.assertEqual(run.op_iterations, 56)
        self.assertEqual(run.tran_points, 120)
        self.assertAlmostEqual(run.tran_s, 38)

    def test_core_minutes_by_hand(self):
        # two runs of 40 and 80 s on one core each
        self.assertAlmostEqual(self.bench([40, 80]).core_min(), 2.0)

    def test_longest_run_in_both_orders(self):
        for walls in ([30, 50], [50, 30]):
            with self.subTest(walls=walls):
                shutil.rmtree(self.work / "spec", ignore_errors=True)
                self.assertAlmostEqual(self.bench(walls).longest().wall_s, 50)

    def test_a_bench_without_transient(self):
        run = self.bench([10], "op_only.txt").runs[0]
        self.assertEqual((run.tran_points, run.tran_s), (0, 0.0))

    def test_one_gmin_stepping_prints_the_table_and_fails(self):
        self.bench([10, 20])
        place("run.log", self.work / "spec" / "sources" / "tt_sample_2", "gmin.txt", 30)
        out, err = StringIO(), StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            self.assertEqual(bench_cost.main([str(self.work)]), 1)
        self.assertIn("spec and faults 1.0 core-min", out.getvalue())
        self.assertIn("tt_sample_2: Note: Starting dynamic gmin stepping", err.getvalue())
        self.assertIn("1 runs needed", err.getvalue())

    def test_source_stepping_and_transient_op_fail(self):
        for note in ("Note: Starting source stepping", "Note: Transient op started"):
            with self.subTest(note=note):
                shutil.rmtree(self.work / "spec", ignore_errors=True)
                text = (CASES / "run.txt").read_text().replace("Using KLU as Direct Linear Solver", note)
                self.assertEqual(len(bench_cost.stepped([self.bench([10], text)], {})), 1)

    def test_gmin_named_without_stepping_passes(self):
        text = (CASES / "run.txt").read_text().replace("Using KLU", "option gmin=1e-12\nUsing KLU")
        self.assertEqual(bench_cost.stepped([self.bench([10], text)], {}), [])

    def test_birth_time_of_a_new_file_and_of_none(self):
        log = self.work / "new.log"
        log.write_text("x\n")
        self.assertLess(abs(REAL_STARTED(log) - time.time()), 60)
        with self.assertRaisesRegex(CostError, "birth"):
            REAL_STARTED(self.work / "none.log")

    def test_missing_load_time_fails(self):
        with self.assertRaisesRegex(CostError, "load time"):
            self.bench([10], "no_load.txt")

    def test_garbled_load_time_fails(self):
        with self.assertRaisesRegex(CostError, "load time"):
            self.bench([10], "garbled.txt")

    def test_missing_command_file_fails(self):
        self.bench([10])
        (self.work / "spec" / "sources" / "tt_sample_0" / "run.log.cmd").unlink()
        folder = self.work / "spec" / "sources" / "tt_sample_0"
        with self.assertRaisesRegex(CostError, "missing"):
            bench_cost.read_run(folder)

    def test_fault_cost_adds_build_extraction_and_runs(self):
        fault = self.work / "faults" / "feed_strap"
        place("build.log", fault, "op_only.txt", 40)
        place("extract.log", fault / "run" / "cells" / "dac10_sources", "op_only.txt", 20)
        place("run.log", fault / "run" / "spec" / "sources" / "tt", "run.txt", 60)
        self.assertAlmostEqual(bench_cost.fault_cost(fault)[0], 120)

    def test_gmin_stepping_in_a_fault_run_is_listed(self):
        fault = self.work / "faults" / "feed_strap"
        place("run.log", fault / "run" / "spec" / "sources" / "tt", "gmin.txt", 60)
        cost, stepping = bench_cost.fault_cost(fault)
        self.assertAlmostEqual(cost, 60)
        self.assertEqual(len(stepping), 1)

    def test_a_fault_that_ran_nothing_fails(self):
        (self.work / "faults" / "feed_strap").mkdir(parents=True)
        with self.assertRaisesRegex(CostError, "nothing"):
            bench_cost.fault_cost(self.work / "faults" / "feed_strap")

    def test_main_without_spec_fails(self):
        with redirect_stderr(StringIO()), redirect_stdout(StringIO()):
            self.assertEqual(bench_cost.main([str(self.work)]), 1)

    def test_main_prints_the_table(self):
        self.bench([40, 80])
        out = StringIO()
        with redirect_stdout(out):
            self.assertEqual(bench_cost.main([str(self.work)]), 0)
        self.assertIn("spec and faults 2.0 core-min", out.getvalue())
        self.assertIn("longest run 80.0 s (sources/tt_sample_1)", out.getvalue())


if __name__ == "__main__":
    unittest.main()

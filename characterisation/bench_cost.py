#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
LOAD = [re.compile(rf"(?m)^Netlist loading time= {NUMBER}"),
        re.compile(rf"(?m)^Subckt and Param expansion time= {NUMBER}"),
        re.compile(rf"(?m)^Netlist parsing time= {NUMBER}")]
ANALYSIS = re.compile(rf"(?m)^Total analysis time \(seconds\) = {NUMBER}")
ITERATIONS = re.compile(rf"(?m)^Total iterations = {NUMBER}")
TRAN_TIME = re.compile(rf"(?m)^Transient analysis time = {NUMBER}")
TRAN_POINTS = re.compile(rf"(?m)^Transient timepoints = {NUMBER}")

# ngspice's notes when plain Newton did not find an operating point
STEPPING = re.compile(r"(?mi)^.*(gmin stepping|source stepping|transient op started).*$")


class CostError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    wall_s: float
    post_s: float
    load_s: float
    op_s: float
    op_iterations: int
    analysis_s: float
    tran_points: int
    tran_s: float
    stepping: list = field(default_factory=list)


@dataclass
class Bench:
    name: str
    runs: list = field(default_factory=list)

    def core_min(self):
        return sum(run.wall_s + run.post_s for run in self.runs) / 60

    def longest(self):
        return max(self.runs, key=lambda run: run.wall_s)

    def mean(self, name):
        return sum(getattr(run, name) for run in self.runs) / len(self.runs)


def started(log):
    """Birth time of a log. signoff writes the .cmd file before it waits for a core and opens
    the log once it has one, so the log's birth is when the command started."""
    result = subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True, text=True)
    birth = float(result.stdout.strip() or 0) if result.returncode == 0 else 0
    if birth <= 0:
        raise CostError(f"{log}: the file system gives no birth time")
    return birth


def seconds(log):
    """Time from a command's start to the last write of its log."""
    command = log.with_name(log.name + ".cmd")
    if not log.is_file() or not command.is_file():
        raise CostError(f"{log}: the log or its .cmd file is missing")
    elapsed = log.stat().st_mtime - started(log)
    if elapsed < 0:
        raise CostError(f"{log}: last written before it was made")
    return elapsed


def every(pattern, text, log, what):
    found = [float(value) for value in pattern.findall(text)]
    if not found:
        raise CostError(f"{log}: no {what} (the deck must print rusage)")
    return found


def run_log(folder):
    """A deck's log, or the log of a bench that runs a command and prints ngspice's output."""
    for name in ("run.log", "command.log"):
        if (folder / (name + ".cmd")).exists():
            return folder / name
    return None


def read_run(folder):
    log = run_log(folder) or folder / "run.log"
    wall = seconds(log)
    text = log.read_text(errors="replace")
    stepping = [match[0].strip() for match in STEPPING.finditer(text)]
    post = seconds(folder / "post.log") if (folder / "post.log.cmd").exists() else 0.0
    load = sum(every(pattern, text, log, "load time")[0] for pattern in LOAD)
    analysis = every(ANALYSIS, text, log, "analysis time")
    iterations = every(ITERATIONS, text, log, "iteration count")
    tran_time = TRAN_TIME.findall(text)
    tran_points = TRAN_POINTS.findall(text)
    return Run(folder, wall, post, load, analysis[0], int(iterations[0]), analysis[-1],
               int(float(tran_points[-1])) if tran_points else 0,
               float(tran_time[-1]) if tran_time else 0.0, stepping)


def read_benches(spec):
    benches = []
    for folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in folder.iterdir() if path.is_dir() and run_log(path))
        if not runs:
            raise CostError(f"{folder}: no runs")
        benches.append(Bench(folder.name, [read_run(run) for run in runs]))
    if not benches:
        raise CostError(f"{spec}: no benches")
    return benches


def fault_cost(folder):
    """Core-seconds of one fault, its build, its command and the extractions and bench runs of
    its own sign-off, each on one core, and the runs whose operating point needed stepping."""
    logs = [folder / name for name in ("build.log", "command.log") if (folder / (name + ".cmd")).exists()]
    logs += [command.with_name(command.name[:-4]) for command in (folder / "run").rglob("*.log.cmd")]
    if not logs:
        raise CostError(f"{folder}: nothing was run")
    stepping = [f"{log}: {STEPPING.search(log.read_text(errors='replace'))[0].strip()}"
                for log in sorted(log for name in ("run.log", "command.log")
                                  for log in (folder / "run" / "spec").rglob(name))
                if STEPPING.search(log.read_text(errors="replace"))]
    return sum(seconds(log) for log in logs), stepping


def read_faults(faults):
    if not faults.is_dir():
        return {}
    return {folder.name: fault_cost(folder) for folder in sorted(faults.iterdir()) if folder.is_dir()}


def stepped(benches, faults):
    """Every run whose log holds a note of stepping, with its first note."""
    found = [f"{run.folder}: {run.stepping[0]}" for bench in benches for run in bench.runs if run.stepping]
    return found + [line for _, lines in faults.values() for line in lines]


def report(benches, faults):
    lines = [f"{'bench':18s} {'runs':>5s} {'core-min':>9s} {'wall s':>8s} {'longest s':>10s} "
             f"{'load s':>7s} {'op s':>6s} {'op it':>6s} {'tran pts':>9s} {'tran s':>8s}"]
    for bench in benches:
        lines.append(f"{bench.name:18s} {len(bench.runs):5d} {bench.core_min():9.2f} "
                     f"{bench.mean('wall_s'):8.1f} {bench.longest().wall_s:10.1f} "
                     f"{bench.mean('load_s'):7.1f} {bench.mean('op_s'):6.1f} "
                     f"{bench.mean('op_iterations'):6.0f} {bench.mean('tran_points'):9.0f} "
                     f"{bench.mean('tran_s'):8.1f}")
    spec = sum(bench.core_min() for bench in benches)
    lines.append(f"spec {spec:.1f} core-min")
    for name, (cost, _) in faults.items():
        lines.append(f"fault {name:18s} {cost / 60:7.2f} core-min")
    total = sum(cost for cost, _ in faults.values()) / 60
    lines.append(f"faults {total:.1f} core-min, spec and faults {spec + total:.1f} core-min")
    longest = max((bench.longest() for bench in benches), key=lambda run: run.wall_s)
    lines.append(f"longest run {longest.wall_s:.1f} s ({longest.folder.parent.name}/{longest.folder.name})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="core time of a signoff run's benches and faults")
    parser.add_argument("folder", type=Path, help="signoff's output folder, e.g. build/signoff/dac10")
    args = parser.parse_args(argv)
    try:
        if not (args.folder / "spec").is_dir():
            raise CostError(f"{args.folder}: no spec folder")
        benches, faults = read_benches(args.folder / "spec"), read_faults(args.folder / "faults")
        print(report(benches, faults))
    except (CostError, OSError, ValueError) as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    found = stepped(benches, faults)
    for line in found:
        print(f"bench_cost: stepping in {line}", file=sys.stderr)
    if found:
        print(f"bench_cost: {len(found)} runs needed gmin or source stepping", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

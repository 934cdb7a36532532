#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# each way of finding the operating point, as the option line of its deck
WAYS = {
    "newton": "option gminsteps=0 srcsteps=0",
    "gmin": "option noopiter",
    "tight": "option gminsteps=0 srcsteps=0 reltol=1e-6",
}
LIMIT_V = 1e-3
TILE = "xbias."


class StateError(Exception):
    pass


def read_raw(path):
    """Node voltages of an ASCII raw file of one operating point."""
    if not path.is_file():
        raise StateError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(word) for word in words[1:1 + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise StateError(f"{path}: not an ASCII raw file of one point ({error})") from None
    if len(values) != count:
        raise StateError(f"{path}: {len(values)} values for {count} variables")
    return {name.lower(): value for name, value in zip(names, values) if name.startswith("v(")}


def worst(first, second, prefix=""):
    """The node of both states, under the prefix, where they differ most, and the difference."""
    nodes = [node for node in first if node in second and node[2:].startswith(prefix)]
    if not nodes:
        raise StateError(f"no node under '{prefix}' in both states")
    node = max(nodes, key=lambda name: abs(first[name] - second[name]))
    return node, first[node] - second[node]


def deck(run_sp, way):
    """The bench's circuit with a control block that finds and writes its operating point."""
    text = run_sp.read_text()
    if ".control" not in text:
        raise StateError(f"{run_sp}: no control block")
    circuit = text[:text.index(".control")]
    return circuit + "\n".join([".control", WAYS[way], "op", "rusage totiter",
                                "set filetype=ascii", "write op.raw all", ".endc", ".end", ""])


def run(folder, work, way, ngspice):
    place = work / way
    place.mkdir(parents=True, exist_ok=True)
    cells = place / "cells.spice"
    if not cells.exists():
        cells.symlink_to((folder / "cells.spice").resolve())
    (place / "op.raw").unlink(missing_ok=True)
    (place / "run.sp").write_text(deck(folder / "run.sp", way))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if (folder.parent.parent.parent / "spice").is_dir():
        env["SPICE_USERINIT_DIR"] = str((folder.parent.parent.parent / "spice").resolve())
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=place, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (place / "run.log").write_text(log)
    if result.returncode:
        raise StateError(f"{place}: ngspice exited with {result.returncode}")
    stepping = re.search(r"(?i)gmin stepping|source stepping|transient op", log)
    if way != "gmin" and stepping:
        raise StateError(f"{place}: plain Newton did not converge ({stepping[0]})")
    if way == "gmin" and not stepping:
        raise StateError(f"{place}: no gmin stepping in the log")
    iterations = re.findall(r"(?m)^Total iterations = (\d+)", log)
    if not iterations:
        raise StateError(f"{place}: no iteration count")
    return read_raw(place / "op.raw"), int(iterations[-1])


def study(folder, work, ngspice):
    with ThreadPoolExecutor(len(WAYS)) as pool:
        found = dict(zip(WAYS, pool.map(lambda way: run(folder, work, way, ngspice), WAYS)))
    states = {way: state for way, (state, _) in found.items()}
    lines = [f"{folder.name}: Newton {found['newton'][1]} iterations, gmin stepping "
             f"{found['gmin'][1]}, Newton at reltol 1e-6 {found['tight'][1]}"]
    failed = False
    for first, second in (("newton", "gmin"), ("newton", "tight"), ("gmin", "tight")):
        for prefix, where in ((TILE, "tile"), ("", "all")):
            node, difference = worst(states[first], states[second], prefix)
            lines.append(f"  {first:6s} - {second:6s} {where:4s} {difference * 1e3:+10.4f} mV at {node}")
            failed |= first == "newton" and second == "tight" and abs(difference) > LIMIT_V
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating point by plain Newton against gmin stepping")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff run folders (run.sp, cells.spice)")
    parser.add_argument("--work", type=Path, default=Path("build/op_states"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    status = 0
    try:
        for folder in args.runs:
            text, failed = study(folder, args.work / folder.name, args.ngspice)
            print(text)
            status |= failed
    except (StateError, OSError) as error:
        print(f"op_states: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "characterisation" / "unit_mc.sp"
RESULT = ROOT / "characterisation" / "unit_fit.toml"
RUNS = ROOT / "build" / "characterisation"

SUPPLY_V = 3.3
VSD_V = 1.6
CURRENT_A = 2e-6
DEVICES = 2
TARGET_PCT = 1.2
MODEL_A_MV_UM = 12.0
AGREEMENT = 0.2

SAMPLES = 400
MIN_SAMPLES = 200
SEED = 101
MAX_WORKERS = 2

FIT_SIZES_NM = [(500, 1500), (500, 3000), (500, 4500), (1000, 3000)]
CANDIDATE_WIDTHS_NM = [420, 500, 600, 800, 1000]
CANDIDATE_LENGTHS_NM = range(1000, 5001, 50)

SWEEP_START_V = 0.2
SWEEP_STOP_V = 2.1
SWEEP_STEP_V = 0.005

# the kit's own ngspice start-up sets hsa, so that nf and W read as its models expect
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PRINT_CHUNK = 50
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def um(nm):
    return nm / 1000.0


def area_um2(w_um, l_um):
    return w_um * DEVICES * l_um


def model_sigma_pct(a_mv_um, gm_over_id, w_um, l_total_um):
    return gm_over_id * a_mv_um / math.sqrt(w_um * l_total_um) / 10.0


def agrees(value, reference, tolerance=AGREEMENT):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        return False
    return abs(value / reference - 1.0) <= tolerance


def sweep_points():
    count = int(round((SWEEP_STOP_V - SWEEP_START_V) / SWEEP_STEP_V)) + 1
    return np.linspace(SWEEP_START_V, SWEEP_STOP_V, count)


# deck

def render_deck(corner, seed, gate_v, sizes_nm, analysis, template=TEMPLATE):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FitError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FitError(f"model library not found: {library}")

    stacks = []
    for index, (w_nm, l_nm) in enumerate(sizes_nm):
        stacks.append(f"xstack{index} vdda vbias d{index} stack w={um(w_nm):.3f} l={um(l_nm):.3f}")
        stacks.append(f"vstack{index} d{index} drain 0")

    fields = {
        "library": str(library),
        "corner": corner,
        "seed": str(seed),
        "vsd_v": f"{VSD_V:.4f}",
        "gate_v": f"{gate_v:.6f}",
        "stacks": "\n".join(stacks),
        "analysis": "\n".join(analysis),
    }
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    leftover = re.search(r"@\w+@", text)
    if leftover:
        raise FitError(f"deck template field {leftover.group(0)} was not filled")
    return text


def ammeters(count):
    return [f"vstack{index}#branch" for index in range(count)]


def sample_analysis(count):
    lines = ["op"]
    names = ammeters(count)
    for start in range(0, count, PRINT_CHUNK):
        lines.append("print " + " ".join(names[start:start + PRINT_CHUNK]) + " >> currents.txt")
    return lines


def sweep_analysis(count):
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vbias {SWEEP_START_V} {SWEEP_STOP_V} {SWEEP_STEP_V}",
        "wrdata sweep.txt " + " ".join(ammeters(count)),
    ]


# ngspice

def run_deck(folder, text, program="ngspice"):
    executable = shutil.which(program)
    if executable is None:
        raise FitError(f"ngspice not found: {program}")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FitError(f"ngspice exited with {result.returncode} in {folder}, see ngspice.log")
    return folder


# output parsers

def parse_currents(path, samples):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"ngspice output missing: {path}")

    pattern = re.compile(rf"^vstack(\d+)#branch = ({NUMBER})$")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = pattern.match(line)
        if match is None:
            raise FitError(f"{path}:{number}: unreadable line: {line!r}")
        index, value = int(match.group(1)), float(match.group(2))
        if index in currents:
            raise FitError(f"{path}:{number}: stack {index} printed twice")
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"{path}:{number}: stack {index} current is {value}")
        currents[index] = value

    if sorted(currents) != list(range(samples)):
        missing = sorted(set(range(samples)) - set(currents))
        extra = sorted(set(currents) - set(range(samples)))
        raise FitError(f"{path}: {len(currents)} samples, expected {samples} "
                       f"(missing {missing[:5]}, unexpected {extra[:5]})")
    return np.array([currents[index] for index in range(samples)])


def parse_sweep(path, count):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"ngspice output missing: {path}")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: empty")
    header = lines[0].split()
    if header != ["v-sweep"] + ammeters(count):
        raise FitError(f"{path}: unexpected header, {len(header) - 1} vectors, expected {count}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != count + 1 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise FitError(f"{path}:{number}: unreadable row")
        rows.append([float(field) for field in fields])
    table = np.array(rows)

    expected = sweep_points()
    if table.shape[0] != expected.size or not np.allclose(table[:, 0], expected, atol=1e-9):
        raise FitError(f"{path}: sweep has {table.shape[0]} points, expected {expected.size} "
                       f"from {SWEEP_START_V} to {SWEEP_STOP_V} V")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: non-finite value")
    return table[:, 0], table[:, 1:]


# nominal bias point

def bias_point(gate_v, current_a, target_a=CURRENT_A):
    if np.any(current_a <= 0):
        raise FitError("stack current not positive over the sweep")
    if np.any(np.diff(current_a) >= 0):
        raise FitError("stack current does not fall monotonically with the gate voltage")
    if not current_a[0] > target_a > current_a[-1]:
        raise FitError(f"{target_a * 1e6:.3f} uA is outside the sweep "
                       f"({current_a[-1] * 1e6:.3f} to {current_a[0] * 1e6:.3f} uA)")

    log_current = np.log(current_a)
    slope = -np.gradient(log_current, gate_v)
    k = int(np.nonzero(current_a <= target_a)[0][0]) - 1
    t = (math.log(target_a) - log_current[k]) / (log_current[k + 1] - log_current[k])
    gate = gate_v[k] + t * (gate_v[k + 1] - gate_v[k])
    gm_over_id = slope[k] + t * (slope[k + 1] - slope[k])
    return float(gate), float(gm_over_id)


# fit and choice

def fit_a(points):
    # least squares on relative error, because each sigma carries about the same relative
    # sampling error of 1/sqrt(2(n-1))
    x = np.array([p["gm_over_id"] / math.sqrt(p["w_um"] * DEVICES * p["l_um"]) for p in points])
    y = np.array([p["sigma_pct"] * 10.0 for p in points])
    if x.size < 2 or np.any(~np.isfinite(x)) or np.any(~np.isfinite(y)) or np.any(y <= 0):
        raise FitError("fit needs at least two sizes with finite positive sigma and gm/I")
    return float(np.sum(x / y) / np.sum((x / y) ** 2))


def choose(candidates, a_mv_um, target_pct=TARGET_PCT):
    meeting = []
    for candidate in candidates:
        sigma = model_sigma_pct(a_mv_um, candidate["gm_over_id"], candidate["w_um"],
                                DEVICES * candidate["l_um"])
        if sigma <= target_pct:
            meeting.append((area_um2(candidate["w_um"], candidate["l_um"]), sigma,
                            candidate["w_um"], candidate))
    if not meeting:
        raise FitError(f"no candidate size meets {target_pct} %")
    meeting.sort(key=lambda entry: entry[:3])
    return dict(meeting[0][3], sigma_pct=meeting[0][1])


# monte carlo runs

def nominal_runs(runs, program, sizes_nm):
    halves = [sizes_nm[0::2], sizes_nm[1::2]]

    def run(index):
        part = halves[index]
        text = render_deck("tt", SEED, 1.1, part, sweep_analysis(len(part)))
        folder = run_deck(runs / f"nominal_{index}", text, program)
        gate_v, currents = parse_sweep(folder / "sweep.txt", len(part))
        results = {}
        for column, size in enumerate(part):
            try:
                results[size] = bias_point(gate_v, currents[:, column])
            except FitError as error:
                raise FitError(f"W={um(size[0])} L={um(size[1])}: {error}") from None
        return results

    with ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
        nominal = {}
        for part in pool.map(run, range(len(halves))):
            nominal.update(part)
    return nominal


def sample_run(runs, program, size_nm, gate_v, gm_over_id, seed, samples, name):
    text = render_deck("tt_mm", seed, gate_v, [size_nm] * samples, sample_analysis(samples))
    folder = run_deck(runs / name, text, program)
    currents = parse_currents(folder / "currents.txt", samples)
    mean = float(np.mean(currents))
    return {
        "w_um": um(size_nm[0]),
        "l_um": um(size_nm[1]),
        "samples": samples,
        "seed": seed,
        "sigma_pct": float(np.std(currents, ddof=1) / mean * 100.0),
        "gm_over_id": gm_over_id,
        "mean_ua": mean * 1e6,
        "vsg_v": SUPPLY_V - gate_v,
    }


def run_name(prefix, size_nm):
    return f"{prefix}_w{size_nm[0]}nm_l{size_nm[1]}nm"


# result file

def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise FitError(f"non-finite value {value} for the result file")
    text = f"{value:.6g}"
    return text + ".0" if re.fullmatch(r"-?\d+", text) else text


def toml_table(name, fields, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in fields.items()]
    return "\n".join(lines)


def write_result(path, chosen, a_mv_um, points):
    point_keys = ["w_um", "l_um", "samples", "seed", "sigma_pct", "fit_sigma_pct",
                  "gm_over_id", "mean_ua", "vsg_v"]
    sections = [
        "# generated by characterisation/unit_fit.py, do not edit",
        toml_table("chosen", chosen),
        toml_table("fit", {
            "a_mv_um": a_mv_um,
            "corner": "tt_mm",
            "temperature_c": 27,
            "current_ua": CURRENT_A * 1e6,
            "vsd_v": VSD_V,
            "devices": DEVICES,
        }),
    ]
    sections += [toml_table("fit.points", {key: point[key] for key in point_keys}, array=True)
                 for point in points]
    Path(path).write_text("\n\n".join(sections) + "\n")


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description="fit unit source mismatch from ngspice Monte Carlo")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--target", type=float, default=TARGET_PCT, help="sigma(I)/I in percent")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=RESULT)
    arguments = parser.parse_args(argv)

    try:
        if arguments.samples < MIN_SAMPLES:
            raise FitError(f"--samples {arguments.samples} is below {MIN_SAMPLES}")
        if shutil.which(arguments.ngspice) is None:
            raise FitError(f"ngspice not found: {arguments.ngspice}")
        started = time.monotonic()

        candidates_nm = [(w, l) for w in CANDIDATE_WIDTHS_NM for l in CANDIDATE_LENGTHS_NM]
        sizes_nm = candidates_nm + [size for size in FIT_SIZES_NM if size not in candidates_nm]
        nominal = nominal_runs(arguments.runs, arguments.ngspice, sizes_nm)
        print(f"unit_fit: nominal sweep of {len(sizes_nm)} sizes, "
              f"{time.monotonic() - started:.1f} s", flush=True)

        # every run has its own seed, because one seed repeats the same draws at every size
        # and the fit points would then be correlated
        def fit_run(index):
            size = FIT_SIZES_NM[index]
            gate_v, gm_over_id = nominal[size]
            return sample_run(arguments.runs, arguments.ngspice, size, gate_v, gm_over_id,
                              SEED + index, arguments.samples, run_name("fit", size))

        with ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
            points = list(pool.map(fit_run, range(len(FIT_SIZES_NM))))
        a_mv_um = fit_a(points)
        for point in points:
            point["fit_sigma_pct"] = model_sigma_pct(a_mv_um, point["gm_over_id"], point["w_um"],
                                                     DEVICES * point["l_um"])
            print(f"unit_fit: W={point['w_um']:.2f} L={point['l_um']:.2f} x{DEVICES} "
                  f"sigma={point['sigma_pct']:.3f} % fit={point['fit_sigma_pct']:.3f} % "
                  f"gm/I={point['gm_over_id']:.3f} /V mean={point['mean_ua']:.4f} uA", flush=True)
        print(f"unit_fit: A = {a_mv_um:.2f} mV um, {time.monotonic() - started:.1f} s", flush=True)

        candidates = [{"w_um": um(w), "l_um": um(l), "gm_over_id": nominal[(w, l)][1],
                       "gate_v": nominal[(w, l)][0], "size_nm": (w, l)} for w, l in candidates_nm]
        best = choose(candidates, a_mv_um, arguments.target)
        check = sample_run(arguments.runs, arguments.ngspice, best["size_nm"], best["gate_v"],
                           best["gm_over_id"], SEED + len(FIT_SIZES_NM), arguments.samples,
                           run_name("chosen", best["size_nm"]))

        chosen = {
            "w_um": best["w_um"],
            "l_um": best["l_um"],
            "devices": DEVICES,
            "area_um2": area_um2(best["w_um"], best["l_um"]),
            "target_pct": arguments.target,
            "sigma_pct": best["sigma_pct"],
            "gm_over_id": best["gm_over_id"],
            "vsg_v": SUPPLY_V - best["gate_v"],
            "vsd_v": VSD_V,
            "measured_sigma_pct": check["sigma_pct"],
            "mean_ua": check["mean_ua"],
            "samples": check["samples"],
            "seed": check["seed"],
        }
        write_result(arguments.output, chosen, a_mv_um, points)
        print(f"unit_fit: chosen W={chosen['w_um']:.2f} um, L={chosen['l_um']:.2f} um x{DEVICES}, "
              f"fit {chosen['sigma_pct']:.3f} %, measured {chosen['measured_sigma_pct']:.3f} % "
              f"over {chosen['samples']} samples", flush=True)
        print(f"unit_fit: wrote {arguments.output} in {time.monotonic() - started:.1f} s")
        return 0

    except FitError as error:
        print(f"unit_fit: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

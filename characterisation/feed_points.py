#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import feed_network  # noqa: E402
from feed_network import FeedError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "dac10_sources.spice"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
CELL = "dac10_sources"
DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"

CORNER = "tt"
TEMPERATURE_C = 27
VDDA_V = 3.3
VBIAS_V = 0.983
TAIL_V = 1.58
AGREEMENT = 0.3

# the extraction names a net that has no schematic name by its place, x then y in um, each as
# whole and fraction, and a piece of a net by its place in units of 5 nm
PLACE = re.compile(r"net_(\d+)_(\d+)_(\d+)_(\d+)")
PIECE = re.compile(r".*__a_(\d+)_(\d+)t\d+")
PIECE_NM = 5
NM_PER_UM = 1000


class PointError(Exception):
    pass


# netlist

def logical_lines(text):
    """Lines of a netlist with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PointError("a continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def nanometres(whole, fraction):
    return int(whole) * NM_PER_UM + int(fraction.ljust(3, "0"))


def place_of(names):
    """(x, y) in um of a net from the names of its pieces, None when no name gives it; the
    names must agree to the nanometre."""
    places = set()
    for name in names:
        base = PLACE.fullmatch(name.split("__")[0])
        if base and all(len(base.group(k)) <= 3 for k in (2, 4)):
            places.add((nanometres(base.group(1), base.group(2)),
                        nanometres(base.group(3), base.group(4))))
        piece = PIECE.fullmatch(name)
        if piece:
            places.add((int(piece.group(1)) * PIECE_NM, int(piece.group(2)) * PIECE_NM))
    if len(places) > 1:
        raise PointError(f"the pieces {sorted(names)} name {len(places)} places")
    if not places:
        return None
    x, y = places.pop()
    return x / NM_PER_UM, y / NM_PER_UM


def on_net(node, net):
    return node == net or node.startswith(net + "__")


@dataclass
class Extracted:
    ports: list
    stacks: dict
    drawing: int


def read_netlist(path, cell=CELL):
    """Ports of the cell, the upper device of every biased unit by the place of its stack's inner
    node, and the number of units whose stack ends on a tail."""
    path = Path(path)
    if not path.is_file():
        raise PointError(f"netlist not found: {path}")
    lines = logical_lines(path.read_text(errors="replace"))

    header = [k for k, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1] == cell]
    if len(header) != 1:
        raise PointError(f"{path}: {len(header)} definitions of {cell}, expected one")
    start = header[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise PointError(f"{path}: {cell} has no .ends")
    ports = lines[start].split()[2:]

    # a unit's upper device has its source on VDDA and its drain on the inner node, and its
    # lower device its source on the inner node; the inner node may come in pieces
    uppers = {}
    lowers = {}
    pieces = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words[0].upper().startswith("X") or DEVICE not in words:
            continue
        if words.index(DEVICE) != 5:
            raise PointError(f"{path}: {words[0]} does not give four terminals before {DEVICE}")
        name, drain, gate, source = words[0], words[1], words[2], words[3]
        if not on_net(gate, "VBIAS"):
            continue
        upper = on_net(source, "VDDA")
        inner = drain if upper else source
        net = inner.split("__")[0]
        found = uppers if upper else lowers
        if net in found:
            raise PointError(f"{path}: {name} and another {'upper' if upper else 'lower'} device "
                             f"share the inner node {net}")
        found[net] = {"device": name, "source": source, "node": inner} if upper else drain
        pieces.setdefault(net, set()).add(inner)

    if not uppers:
        raise PointError(f"{path}: no {DEVICE} on VBIAS with its source on VDDA")
    alone = sorted(set(uppers) ^ set(lowers))
    if alone:
        raise PointError(f"{path}: {len(alone)} inner nodes without both devices of a stack, "
                         f"first {alone[0]}")
    stacks = {}
    for net, upper in uppers.items():
        place = place_of(pieces[net])
        if place is None:
            raise PointError(f"{path}: no piece of the inner node {net} names its place")
        if place in stacks:
            raise PointError(f"{path}: the inner nodes {stacks[place]['node']} and {net} share "
                             f"the place {place[0]:.3f}, {place[1]:.3f} um")
        stacks[place] = upper
    drawing = sum(1 for drain in lowers.values() if re.match(r"T[UB]\d+(__|$)", drain))
    return Extracted(ports=ports, stacks=stacks, drawing=drawing)


def unit_grid(places, pitch, columns, rows, origin):
    """Matrix column and row of each place, which must fill a grid of the unit pitch with one
    place inside each unit of a matrix whose bottom left corner is at origin."""
    def nm(value):
        return round(value * NM_PER_UM)

    xs = sorted({nm(x) for x, _ in places})
    ys = sorted({nm(y) for _, y in places})
    if (len(xs), len(ys)) != (columns, rows) or len(places) != columns * rows:
        raise PointError(f"{len(places)} units on {len(xs)} columns and {len(ys)} rows, expected "
                         f"{columns} by {rows}")
    for name, values, step, corner in (("columns", xs, nm(pitch[0]), nm(origin[0])),
                                       ("rows", ys, nm(pitch[1]), nm(origin[1]))):
        gaps = {b - a for a, b in zip(values, values[1:])}
        if gaps and gaps != {step}:
            raise PointError(f"the {name} lie {min(gaps) / NM_PER_UM:.3f} to "
                             f"{max(gaps) / NM_PER_UM:.3f} um apart, not at the pitch of "
                             f"{step / NM_PER_UM:.3f} um")
        inside = values[0] - corner
        if not 0 <= inside < step:
            raise PointError(f"the first of the {name} lies {inside / NM_PER_UM:.3f} um from the "
                             f"matrix's edge at {corner / NM_PER_UM:.3f} um, outside its unit of "
                             f"{step / NM_PER_UM:.3f} um")
    return {(xs.index(nm(x)), ys.index(nm(y))): (x, y) for x, y in places}


# deck

def port_nodes(ports):
    nodes = []
    for port in ports:
        if port == "VDDA":
            nodes.append("vdda")
        elif port == "VBIAS":
            nodes.append("vbias")
        elif port == "VSS":
            nodes.append("0")
        elif re.fullmatch(r"T[UB]\d+", port):
            nodes.append(port.lower())
        else:
            raise PointError(f"no source for port {port} of {CELL}")
    for needed in ("vdda", "vbias", "0"):
        if needed not in nodes:
            raise PointError(f"{CELL} has no port for {needed}")
    return nodes


def deck_text(netlist, models, ports, points):
    """One operating point; points.txt holds the source voltage and the current of each point's
    upper device, and then the current of all tails."""
    nodes = port_nodes(ports)
    tails = [node for node in nodes if node.startswith("t")]
    lines = [
        f"four source contacts of {CELL}, written by characterisation/feed_points.py",
        f'.lib "{models}" {CORNER}',
        f'.include "{netlist}"',
        f".temp {TEMPERATURE_C}",
        ".options klu",
        "",
        f"Vdda vdda 0 {VDDA_V}",
        f"Vbias vbias 0 {VBIAS_V}",
    ]
    lines += [f"V{tail} {tail} 0 {TAIL_V}" for tail in tails]
    lines += ["", "Xsources " + " ".join(nodes) + f" {CELL}", "", ".control"]

    lines.append("op")

    # the sign of a device's id follows its model, so the deck writes its magnitude
    count = 2 * len(points) + 1
    lines.append(f"let points = vector({count})")
    for k, point in enumerate(points):
        source = point["source"].lower()
        device = f"m.xsources.{point['device'].lower()}.m{DEVICE}"
        lines.append(f"let points[{k}] = v(xsources.{source})")
        lines.append(f"let points[{len(points) + k}] = abs(@{device}[id])")
    lines.append("let tails = 0")
    lines += [f"let tails = tails + i(v{tail})" for tail in tails]
    lines.append(f"let points[{count - 1}] = tails")
    lines += [
        "setplot new",
        f"let index = vector({count})",
        "setscale index",
        "let points = op1.points",
        "wrdata points.txt points",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_points(path, count):
    """Source voltages, upper-device currents and the tails' current from the deck's table."""
    path = Path(path)
    if not path.is_file():
        raise PointError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PointError(f"{path}: {error}") from None
    if data.shape != (2 * count + 1, 2):
        raise PointError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                         f"{2 * count + 1} rows of the index and the value")
    if not np.array_equal(data[:, 0], np.arange(2 * count + 1)):
        raise PointError(f"{path}: the index column is not 0 to {2 * count}")
    values = data[:, 1]
    if not np.all(np.isfinite(values)):
        raise PointError(f"{path}: a value is not a number")
    voltages, currents, tails = values[:count], values[count:2 * count], float(values[-1])
    if np.any(voltages <= 0) or np.any(voltages > VDDA_V):
        raise PointError(f"{path}: source voltages {list(voltages)} lie outside 0 to {VDDA_V} V")
    if np.any(currents <= 0) or tails <= 0:
        raise PointError(f"{path}: a unit or the tails draw no current")
    return list(voltages), list(currents), tails


def run_deck(deck, folder):
    folder = Path(folder)
    (folder / "points.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise PointError("ngspice is not on the path") from None
    (folder / "points.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PointError(f"ngspice exited with {run.returncode}, see {folder / 'points.log'}")
    return folder / "points.txt"


# comparison

def compare(calculated_v, extracted_v, scale, agreement=AGREEMENT):
    """Ratio of the extracted drop to the calculated one scaled to the simulated current, and
    whether it lies within the agreement."""
    values = (calculated_v, extracted_v, scale)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise PointError(f"drops {calculated_v} and {extracted_v} V at scale {scale} are not all "
                         "numbers")
    if calculated_v <= 0 or scale <= 0:
        raise PointError(f"a calculated drop of {calculated_v} V at scale {scale} gives no ratio")
    ratio = extracted_v / (calculated_v * scale)
    return ratio, abs(ratio - 1.0) <= agreement


def calculation(description, lef, tech):
    unit = feed_network.read_unit(lef)
    geometry = feed_network.geometry_from(feed_network.read_description(description), unit)
    sheets = feed_network.read_sheets(tech)
    result = feed_network.analyse(geometry, sheets, "clean")
    return geometry, result["points"]


def measure(arguments):
    """The four points with their calculated and simulated figures, and the mean unit current."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PointError("PDK_ROOT is not set")
    tech = arguments.tech or feed_network.kit_tech()
    geometry, points = calculation(arguments.description, arguments.lef, tech)

    extracted = read_netlist(arguments.netlist)
    origin = (geometry.rings_x, geometry.rings_y)
    grid = unit_grid(list(extracted.stacks), geometry.pitch, geometry.columns, geometry.rows,
                     origin)
    for point in points:
        point.update(extracted.stacks[grid[point["unit"]]])

    deck = deck_text(arguments.netlist.resolve(), Path(pdk) / MODELS, extracted.ports, points)
    with tempfile.TemporaryDirectory() as scratch:
        folder = arguments.work or Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        voltages, currents, tails = read_points(run_deck(deck, folder), len(points))

    mean = tails / extracted.drawing
    scale = mean / geometry.unit_current_a
    for point, voltage, current in zip(points, voltages, currents):
        point["voltage"] = voltage
        point["current"] = current
        point["drop_v"] = VDDA_V - voltage
        point["ratio"], point["agrees"] = compare(point["contact_v"], point["drop_v"], scale)
    return points, mean, scale, extracted.drawing


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description="VDDA drop at four source contacts of the "
                                                 "extracted source matrix against the feed "
                                                 "calculation")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--description", type=Path, default=feed_network.DESCRIPTION)
    parser.add_argument("--lef", type=Path, default=feed_network.LEF)
    parser.add_argument("--tech", type=Path, help="magic tech file, default the kit's")
    parser.add_argument("--work", type=Path, help="folder for the deck and its output, "
                                                  "default a temporary one")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        points, mean, scale, drawing = measure(arguments)
    except (PointError, FeedError) as error:
        print(f"feed_points: error: {error}", file=sys.stderr)
        return 2

    print(f"{CELL} at {CORNER}, {TEMPERATURE_C} C: VDDA {VDDA_V} V at its pin, VBIAS {VBIAS_V} V, "
          f"every tail at {TAIL_V} V")
    print(f"mean unit current {mean * 1e6:.4f} uA over {drawing} units, {scale:.4f} times the "
          "calculation's, which scales its drops")
    print(f"{'place':<32}{'unit':<24}{'source node':<22}{'unit (uA)':>10}{'source (V)':>12}"
          f"{'calculated (mV)':>17}{'extracted (mV)':>16}{'ratio':>8}")
    for point in points:
        print(f"{point['place']:<32}{feed_network.unit_place(point['unit']):<24}"
              f"{point['source']:<22}{point['current'] * 1e6:10.4f}{point['voltage']:12.6f}"
              f"{point['contact_v'] * scale * 1e3:17.4f}{point['drop_v'] * 1e3:16.4f}"
              f"{point['ratio']:8.3f}")
    print(f"feed_points: {time.monotonic() - started:.0f} s")

    failed = [point["place"] for point in points if not point["agrees"]]
    if failed:
        print(f"feed_points: outside {AGREEMENT * 100:.0f} %: {'; '.join(failed)}", file=sys.stderr)
        return 1
    print(f"feed_points: all four within {AGREEMENT * 100:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())

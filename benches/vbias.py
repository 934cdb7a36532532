#!/usr/bin/env python3
"""Flicker corner of the VBIAS line from gm / (2 pi C), held against the deck's AC figure."""

import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

# the matrix's 1024 units and the replica's 10
GATE_LOADS = 1034
DECAPS = 10
NET = "VBIAS"
CELLS = ("dac10_sources", "bias_tile")
# the flat netlists above hold the wiring inside every unit and capacitor, which the AC runs of
# one unit and one capacitor measure too, so that part comes off the AC figures
OWN = {"unit": ("unit_source", "VBIAS"), "decap": ("mos_decap", "TOP")}

ROWS = ("gm", "c_unit", "c_decap", "corner_ac", "vbias", "vdda", "iref")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


def run_folder():
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        raise BenchError(f"no run folder '{name}'")
    return Path(name)


def load_table(path):
    """The columns of a file that the deck wrote with wrdata, refused when missing or empty."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    # an empty file is refused below rather than warned about
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.size == 0:
        raise BenchError(f"{path} holds no data")
    return data


def read_operating_point(path):
    """{row name: value} of the deck's vbias.txt, one value a line against the index."""
    data = load_table(path)
    if data.shape[1] != 2:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected the index and the value")
    if len(data) != len(ROWS):
        raise BenchError(f"{path}: {len(data)} rows, expected {len(ROWS)}")
    if not np.array_equal(data[:, 0], np.arange(len(ROWS))):
        raise BenchError(f"{path}: the index column is not 0 to {len(ROWS) - 1}")
    values = dict(zip(ROWS, (float(value) for value in data[:, 1])))
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}: {name} is {value:g}, expected a positive number")
    return values


def spice_value(word):
    match = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpfa])?[a-z]*", word, re.IGNORECASE)
    if not match:
        raise BenchError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines of a netlist with comments dropped and '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError("the netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text, names):
    """{name: [lines]} of the named subcircuits, each found exactly once."""
    wanted = {name.lower(): name for name in names}
    bodies = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {current} has no .ends")
            current = words[1] if len(words) > 1 else "(no name)"
            name = wanted.get(current.lower())
            if name in bodies:
                raise BenchError(f"the netlist holds subcircuit {name} twice")
            if name:
                bodies[name] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and wanted.get(current.lower()):
            bodies[wanted[current.lower()]].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    for name in names:
        if name not in bodies:
            raise BenchError(f"the netlist holds no subcircuit {name}")
    return bodies


def on_net(node, net=NET):
    node = node.upper()
    return node == net or node.startswith(net + "__")


def wiring_capacitance(text, cells=CELLS, net=NET, required=True):
    """Capacitance in F from every piece of the net to anything else, summed over the cells."""
    total = 0.0
    found = 0
    for cell, lines in subcircuits(text, cells).items():
        for line in lines:
            words = line.split()
            if not words[0].lower().startswith("c"):
                continue
            if len(words) != 4:
                raise BenchError(f"{cell}: can't read the capacitor line '{line}'")
            value = spice_value(words[3])
            if not math.isfinite(value) or value < 0:
                raise BenchError(f"{cell}: capacitor {words[0]} is {words[3]}")
            if on_net(words[1], net) != on_net(words[2], net):
                total += value
                found += 1
    if found == 0 and required:
        raise BenchError(f"no capacitor on {net} in {', '.join(cells)}")
    return total


def read_wiring(folder):
    """The line's wiring, and the wiring inside one unit and one capacitor, in F."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    wiring = {"line": wiring_capacitance(text)}
    for name, (cell, net) in OWN.items():
        wiring[name] = wiring_capacitance(text, (cell,), net, required=False)
    return wiring


def line_capacitance(wiring, point):
    unit = point["c_unit"] - wiring["unit"]
    decap = point["c_decap"] - wiring["decap"]
    if unit <= 0 or decap <= 0:
        raise BenchError(f"the AC loads ({point['c_unit']:g}, {point['c_decap']:g} F) are not above their own wiring")
    return wiring["line"] + DECAPS * decap + GATE_LOADS * unit


def figures(wiring, point):
    capacitance = line_capacitance(wiring, point)
    model = point["gm"] / (2 * math.pi * capacitance)
    return {
        "vbias_wiring_pf": wiring["line"] * 1e12,
        "vbias_c_pf": capacitance * 1e12,
        "vbias_gm_us": point["gm"] * 1e6,
        "vbias_corner_model_khz": model / 1e3,
        "vbias_corner_ratio": model / point["corner_ac"],
    }


def report(values):
    """Print every figure, or none if one of them is not a number."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = run_folder()
    # the sources deck leaves the corner out of mismatch samples; the rows read matched runs
    if "--matched-only" in sys.argv[1:] and os.environ.get("SIGNOFF_SEED", ""):
        print("vbias: mismatch sample, no corner figures", file=sys.stderr)
        return
    point = read_operating_point(folder / "vbias.txt")
    report(figures(read_wiring(folder), point))


def cli(entry=main, tag="vbias"):
    try:
        entry()
    except BenchError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    cli()

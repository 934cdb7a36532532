#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import time
import tomllib
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "descriptions" / "dac10.toml"
LEF = ROOT / "views" / "lef" / "unit_source.lef"
REPORT = ROOT / "characterisation" / "feed_network.txt"
KIT_TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"
UNIT_MACRO = "unit_source"

# planned floorplan of dac10_sources, um
BLOCK_UNITS = (2, 8)
BINARY_SPARE = (1, 4)
RAIL_H_UM = 0.29
RAIL_Y_UM = 0.475
VIA_X_UM = 1.2
VIA1_CUTS = 1
VIA2_CUTS = 1
DUMMY_UNITS = 1
RING_GAP_UM = 0.0
RING_W_UM = 1.3
BUS_GAP_UM = 5.885

# feed_strap copy
FAULT_STRAP_W_UM = 0.14
FAULT_VIA1_CUTS = 1
FAULT_VIA2_CUTS = 1

# magic extract entries
METAL1 = "(allm1)/metal1"
METAL3 = "(allm3)/metal3"
VIA1 = "m2c"
VIA2 = "m3c"

GM_OVER_I = 1.65
CLEAN_LIMIT_PCT = 0.05
FAULT_LIMIT_PCT = 0.2

# mesh
STRAP_LANES = 2
BUS_ROWS = 10
BUS_CELL_UM = 3.7

EDGE_UM = 1e-6


class FeedError(Exception):
    pass


# description

@dataclass
class Geometry:
    pitch: tuple
    grid: int
    lsb_slot: tuple
    unit_current_a: float
    strap_w: float
    bus_w: float

    @property
    def columns(self):
        return self.grid * BLOCK_UNITS[0]

    @property
    def rows(self):
        return self.grid * BLOCK_UNITS[1]

    @property
    def block_w(self):
        return self.pitch[0] * BLOCK_UNITS[0]

    @property
    def width(self):
        return self.pitch[0] * self.columns

    @property
    def height(self):
        return self.pitch[1] * self.rows

    @property
    def ring_x(self):
        return DUMMY_UNITS * self.pitch[0] + RING_GAP_UM + RING_W_UM / 2

    @property
    def ring_y(self):
        return DUMMY_UNITS * self.pitch[1] + RING_GAP_UM + RING_W_UM / 2

    @property
    def bus_x(self):
        reach = DUMMY_UNITS * self.pitch[0] + RING_GAP_UM + RING_W_UM
        return -reach, self.width + reach

    @property
    def bus_y(self):
        bottom = self.height + BUS_GAP_UM
        return bottom, bottom + self.bus_w

    def rail_y(self, row):
        return row * self.pitch[1] + RAIL_Y_UM

    def strap_x(self, column):
        centre = (column + 0.5) * self.block_w
        return centre - self.strap_w / 2, centre + self.strap_w / 2


def positive(value, key, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FeedError(f"{path}: {key} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise FeedError(f"{path}: {key} is {value}, not a positive length or current")
    return float(value)


def lookup(table, key, path):
    value = table
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise FeedError(f"{path}: {key} is missing")
        value = value[part]
    return value


def read_description(path):
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"description not found: {path}")
    try:
        text = path.read_text()
        table = tomllib.loads(text)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FeedError(f"{path}: {error}") from None

    unary_bits = lookup(table, "unary_bits", path)
    if isinstance(unary_bits, bool) or not isinstance(unary_bits, int):
        raise FeedError(f"{path}: unary_bits is not a whole number")
    if unary_bits < 2 or unary_bits % 2:
        raise FeedError(f"{path}: {unary_bits} unary bits don't fill a square grid of blocks")
    grid = 2 ** (unary_bits // 2)

    block = lookup(table, "matrix.block", path)
    if block != list(BLOCK_UNITS):
        raise FeedError(f"{path}: matrix.block {block}: the network is drawn for blocks of 2 x 8 units")

    slot = lookup(table, "matrix.lsb_slot", path)
    if (not isinstance(slot, list) or len(slot) != 2
            or not all(isinstance(k, int) and not isinstance(k, bool) for k in slot)):
        raise FeedError(f"{path}: matrix.lsb_slot is not a [column, row] pair")
    if not all(0 <= k < grid for k in slot):
        raise FeedError(f"{path}: matrix.lsb_slot {slot} is off the {grid} x {grid} grid")

    return {
        "grid": grid,
        "lsb_slot": tuple(slot),
        "unit_current_a": positive(lookup(table, "unit_current_ua", path), "unit_current_ua",
                                   path) * 1e-6,
        "strap_w": positive(lookup(table, "feed.strap_w_um", path), "feed.strap_w_um", path),
        "bus_w": positive(lookup(table, "feed.bus_w_um", path), "feed.bus_w_um", path),
    }


def read_unit_size(path, macro=UNIT_MACRO):
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"unit LEF not found: {path}")
    text = path.read_text()
    body = re.search(rf"^\s*MACRO\s+{macro}\s*$(.*?)^\s*END\s+{macro}\s*$", text, re.M | re.S)
    if body is None:
        raise FeedError(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body.group(1), re.M)
    if size is None:
        raise FeedError(f"{path}: MACRO {macro} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise FeedError(f"{path}: unreadable SIZE {size.group(1)} BY {size.group(2)}") from None
    if not (math.isfinite(width) and math.isfinite(height)) or width <= 0 or height <= 0:
        raise FeedError(f"{path}: SIZE {width} BY {height}")
    return width, height


def geometry_from(description, pitch):
    geometry = Geometry(pitch=pitch, **description)
    if geometry.strap_w >= geometry.block_w:
        raise FeedError(f"straps of {geometry.strap_w} um overlap on block columns of "
                        f"{geometry.block_w:.3f} um")
    for offset in (VIA_X_UM, VIA_X_UM + pitch[0]):
        left, right = geometry.strap_x(0)
        if not left < offset < right:
            raise FeedError(f"the via stack at {offset:.3f} um in the block column is outside "
                            f"the strap ({left:.3f} to {right:.3f} um)")
    return geometry


# magic tech file

def strip_comment(line):
    return line.split("#", 1)[0].strip()


def variant_names(field):
    names = [name.strip() for name in field.split(",")]
    if not names or not all(re.fullmatch(r"\(\w*\)", name) for name in names):
        raise FeedError(f"unreadable variant list {field!r}")
    return [name[1:-1] for name in names]


def read_extract_styles(path):
    """Every resist and contact entry of the extract section, per style and variant."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"tech file not found: {path}")
    lines = path.read_text(errors="replace").splitlines()

    start = next((k for k, line in enumerate(lines) if strip_comment(line) == "extract"), None)
    if start is None:
        raise FeedError(f"{path}: no extract section")

    styles = {}
    order = []
    style = None
    active = []
    for number in range(start + 1, len(lines)):
        line = strip_comment(lines[number])
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number + 1}"
        if fields[0] == "end" and len(fields) == 1:
            break
        if fields[0] == "style":
            if len(fields) == 2:
                variants = [""]
            elif len(fields) == 4 and fields[2] == "variants":
                variants = variant_names(fields[3])
            else:
                raise FeedError(f"{where}: unreadable style line {line!r}")
            style = fields[1]
            if style in styles:
                raise FeedError(f"{where}: extract style {style} given twice")
            styles[style] = {variant: {} for variant in variants}
            order.append(style)
            active = variants
            continue
        if fields[0] == "variants":
            if style is None or len(fields) != 2:
                raise FeedError(f"{where}: unreadable variants line {line!r}")
            if fields[1] == "*":
                active = list(styles[style])
                continue
            active = variant_names(fields[1])
            unknown = [name for name in active if name not in styles[style]]
            if unknown:
                raise FeedError(f"{where}: variants {unknown} are not declared by style {style}")
            continue
        if fields[0] in ("resist", "contact"):
            if style is None:
                raise FeedError(f"{where}: {fields[0]} before any extract style")
            if len(fields) < 3:
                raise FeedError(f"{where}: unreadable {fields[0]} line {line!r}")
            try:
                value = float(fields[2])
            except ValueError:
                if fields[2] == "None":
                    continue
                raise FeedError(f"{where}: unreadable value in {line!r}") from None
            keys = [fields[1]] if fields[0] == "resist" else fields[1].split(",")
            for variant in active:
                for key in keys:
                    found = styles[style][variant].setdefault((fields[0], key), [])
                    found.append((value, number + 1))
    else:
        raise FeedError(f"{path}: extract section has no end")

    if not order:
        raise FeedError(f"{path}: extract section has no style")
    return styles, order


def nominal_style(styles, order):
    """Magic's default: the first style of the extract section in its first variant."""
    style = order[0]
    variant = next(iter(styles[style]))
    return f"{style}({variant})", styles[style][variant]


def entry(values, kind, key, style, path):
    found = values.get((kind, key), [])
    if not found:
        raise FeedError(f"{path}: extract style {style} has no {kind} {key}")
    if len(found) > 1:
        lines = ", ".join(str(line) for _, line in found)
        raise FeedError(f"{path}: extract style {style} gives {kind} {key} more than once "
                        f"(lines {lines})")
    value, line = found[0]
    if not math.isfinite(value) or value <= 0:
        raise FeedError(f"{path}:{line}: {kind} {key} is {value}")
    return value / 1000.0


def same_values(values, sheets):
    for kind, key, name in (("resist", METAL1, "metal1"), ("resist", METAL3, "metal3"),
                            ("contact", VIA1, "via1"), ("contact", VIA2, "via2")):
        found = values.get((kind, key), [])
        if len(found) != 1 or found[0][0] / 1000.0 != sheets[name]:
            return False
    return True


def read_sheets(path):
    styles, order = read_extract_styles(path)
    style, values = nominal_style(styles, order)
    sheets = {
        "style": style,
        "metal1": entry(values, "resist", METAL1, style, path),
        "metal3": entry(values, "resist", METAL3, style, path),
        "via1": entry(values, "contact", VIA1, style, path),
        "via2": entry(values, "contact", VIA2, style, path),
    }
    others = [(f"{name}({variant})", styles[name][variant]) for name in order
              for variant in styles[name] if f"{name}({variant})" != style]
    sheets["alike"] = [name for name, other in others if same_values(other, sheets)]
    sheets["unlike"] = [name for name, other in others if not same_values(other, sheets)]
    return sheets


def kit_tech():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FeedError("PDK_ROOT is not set and no --tech was given")
    return Path(pdk) / KIT_TECH


# network

class Network:
    def __init__(self):
        self.names = ["pin"]
        self.first = []
        self.second = []
        self.siemens = []
        self.loads = {}

    @property
    def size(self):
        return len(self.names)

    def node(self, name):
        self.names.append(name)
        return len(self.names) - 1

    def resistor(self, a, b, ohms):
        if a == b or not (0 <= a < self.size and 0 <= b < self.size):
            raise FeedError(f"resistor between nodes {a} and {b} of {self.size}")
        if not math.isfinite(ohms) or ohms <= 0:
            raise FeedError(f"resistor of {ohms} ohm between {self.names[a]} and {self.names[b]}")
        self.first.append(a)
        self.second.append(b)
        self.siemens.append(1.0 / ohms)

    def load(self, node, amps):
        self.loads[node] = self.loads.get(node, 0.0) + amps

    def unreached(self):
        neighbours = [[] for _ in range(self.size)]
        for a, b in zip(self.first, self.second):
            neighbours[a].append(b)
            neighbours[b].append(a)
        seen = [False] * self.size
        seen[0] = True
        queue = deque([0])
        while queue:
            for other in neighbours[queue.popleft()]:
                if not seen[other]:
                    seen[other] = True
                    queue.append(other)
        return [self.names[k] for k in range(self.size) if not seen[k]]

    def solve(self):
        """Drop below the pin at every node, in volts, for the loads drawn out of the nodes."""
        lost = self.unreached()
        if lost:
            raise FeedError(f"{len(lost)} nodes have no path to the pin, first {lost[0]}")

        count = self.size - 1
        a = np.array(self.first) - 1
        b = np.array(self.second) - 1
        g = np.array(self.siemens)
        matrix = np.zeros((count, count))
        for p, q in ((a, a), (b, b)):
            keep = p >= 0
            np.add.at(matrix, (p[keep], q[keep]), g[keep])
        for p, q in ((a, b), (b, a)):
            keep = (p >= 0) & (q >= 0)
            np.add.at(matrix, (p[keep], q[keep]), -g[keep])

        drawn = np.zeros(count)
        for node, amps in self.loads.items():
            if node == 0:
                raise FeedError("a load on the pin itself")
            drawn[node - 1] += amps

        drops = np.linalg.solve(matrix, drawn)
        if not np.all(np.isfinite(drops)):
            raise FeedError("the network solve gave non-finite drops")
        return np.concatenate(([0.0], drops))


def chain(network, points, sheet, width):
    """A strip of one metal through points (position along it, node), in order."""
    for (x0, n0), (x1, n1) in zip(points, points[1:]):
        length = x1 - x0
        if length <= 0:
            raise FeedError(f"strip points out of order at {x0:.4f} and {x1:.4f} um")
        network.resistor(n0, n1, sheet * length / width)


def bus_edges(geometry, lanes):
    left, right = geometry.bus_x
    points = {round(left, 6), round(right, 6)}
    for column in range(geometry.grid):
        x0, x1 = geometry.strap_x(column)
        for lane in range(lanes + 1):
            points.add(round(x0 + (x1 - x0) * lane / lanes, 6))
    points = sorted(points)
    edges = [points[0]]
    for x0, x1 in zip(points, points[1:]):
        pieces = max(1, math.ceil((x1 - x0) / BUS_CELL_UM - 1e-9))
        edges += [x0 + (x1 - x0) * k / pieces for k in range(1, pieces + 1)]
    return np.array(edges)


@dataclass
class Model:
    network: Network
    geometry: Geometry
    source: np.ndarray
    current: np.ndarray
    straps: np.ndarray = None


def fault_strap_length(geometry):
    # from the bus down to the n-well ring's outer edge; the strap hops over the substrate
    # ring, whose met1 it must not touch, and its short met2 piece is counted as met1
    ring_outer = DUMMY_UNITS * geometry.pitch[1] + RING_GAP_UM + RING_W_UM
    return BUS_GAP_UM - ring_outer


def build(geometry, sheets, fault=False, lanes=STRAP_LANES, bus_rows=BUS_ROWS):
    network = Network()
    columns, rows = geometry.columns, geometry.rows
    px, py = geometry.pitch
    m1, m3 = sheets["metal1"], sheets["metal3"]

    # unit loads
    current = np.full((columns, rows), geometry.unit_current_a)
    spare_column = geometry.lsb_slot[0] * BLOCK_UNITS[0] + BINARY_SPARE[0]
    spare_row = geometry.lsb_slot[1] * BLOCK_UNITS[1] + BINARY_SPARE[1]
    current[spare_column, spare_row] = 0.0

    # n-well ring loop
    ring_left = [network.node(f"ring left row {r}") for r in range(rows)]
    ring_right = [network.node(f"ring right row {r}") for r in range(rows)]
    corners = {name: network.node(f"ring {name}")
               for name in ("bottom left", "bottom right", "top left", "top right")}
    bottom, top = -geometry.ring_y, geometry.height + geometry.ring_y
    for side, name in ((ring_left, "left"), (ring_right, "right")):
        points = ([(bottom, corners[f"bottom {name}"])]
                  + [(geometry.rail_y(r), side[r]) for r in range(rows)]
                  + [(top, corners[f"top {name}"])])
        chain(network, points, m1, RING_W_UM)
    across = geometry.width + 2 * geometry.ring_x
    network.resistor(corners["bottom left"], corners["bottom right"], m1 * across / RING_W_UM)
    ring_top = network.node("ring top middle")
    for name in ("left", "right"):
        network.resistor(corners[f"top {name}"], ring_top, m1 * (across / 2) / RING_W_UM)

    # unit rails
    source = np.zeros((columns, rows), dtype=int)
    via = np.zeros((columns, rows), dtype=int)
    feed_x = geometry.width / 2
    for r in range(rows):
        points = [(-geometry.ring_x, ring_left[r])]
        for c in range(columns):
            via[c, r] = network.node(f"rail row {r} via {c}")
            source[c, r] = network.node(f"rail row {r} unit {c}")
            points += [(c * px + VIA_X_UM, via[c, r]), ((c + 0.5) * px, source[c, r])]
            network.load(source[c, r], current[c, r])
        points.append((geometry.width + geometry.ring_x, ring_right[r]))
        chain(network, points, m1, RAIL_H_UM)

    # met3 bus
    edges = bus_edges(geometry, lanes)
    centres_x = (edges[:-1] + edges[1:]) / 2
    widths_x = np.diff(edges)
    bus_bottom, _ = geometry.bus_y
    cell_h = geometry.bus_w / bus_rows
    centres_y = bus_bottom + cell_h * (np.arange(bus_rows) + 0.5)
    bus = np.array([[network.node(f"bus x {x:.3f} y {y:.3f}") for y in centres_y]
                    for x in centres_x])
    for i in range(len(centres_x)):
        for j in range(bus_rows):
            if i + 1 < len(centres_x):
                network.resistor(bus[i, j], bus[i + 1, j],
                                 m3 * (centres_x[i + 1] - centres_x[i]) / cell_h)
            if j + 1 < bus_rows:
                network.resistor(bus[i, j], bus[i, j + 1], m3 * cell_h / widths_x[i])

    # the pin is a point, so the drop next to it depends on the bus cell that it lands in;
    # that part is common to every cell and moves the largest drop, not the spread
    touching = [i for i in range(len(centres_x))
                if edges[i] - EDGE_UM <= feed_x <= edges[i + 1] + EDGE_UM]
    for i in touching:
        network.resistor(0, bus[i, -1], m3 * (cell_h / 2) / widths_x[i])

    straps = None
    if fault:
        under = [i for i in range(len(centres_x)) if edges[i] - EDGE_UM <= feed_x <= edges[i + 1]]
        stack = network.node("fault strap top")
        network.resistor(bus[under[0], 0], stack,
                         sheets["via2"] / FAULT_VIA2_CUTS + sheets["via1"] / FAULT_VIA1_CUTS)
        network.resistor(stack, ring_top, m1 * fault_strap_length(geometry) / FAULT_STRAP_W_UM)
    else:
        straps = np.zeros((geometry.grid, lanes, rows), dtype=int)
        lane_w = geometry.strap_w / lanes
        stack = sheets["via1"] / VIA1_CUTS + sheets["via2"] / VIA2_CUTS
        rise = bus_bottom - geometry.rail_y(rows - 1) + cell_h / 2
        for column in range(geometry.grid):
            x0, _ = geometry.strap_x(column)
            for lane in range(lanes):
                for r in range(rows):
                    straps[column, lane, r] = network.node(f"strap {column} lane {lane} row {r}")
                points = [(geometry.rail_y(r), straps[column, lane, r]) for r in range(rows)]
                chain(network, points, m3, lane_w)
                left = x0 + lane * lane_w
                meeting = [i for i in range(len(centres_x))
                           if edges[i] >= left - EDGE_UM and edges[i + 1] <= left + lane_w + EDGE_UM]
                if abs(sum(widths_x[i] for i in meeting) - lane_w) > EDGE_UM:
                    raise FeedError(f"strap {column} lane {lane} does not meet whole bus cells")
                for i in meeting:
                    network.resistor(straps[column, lane, rows - 1], bus[i, 0],
                                     m3 * rise / widths_x[i])
            for lane in range(lanes - 1):
                for r in range(rows):
                    network.resistor(straps[column, lane, r], straps[column, lane + 1, r],
                                     m3 * lane_w / py)

        # via stacks, rail to strap
        for c in range(columns):
            column = c // BLOCK_UNITS[0]
            x0, _ = geometry.strap_x(column)
            lane = int((c * px + VIA_X_UM - x0) // lane_w)
            for r in range(rows):
                network.resistor(via[c, r], straps[column, lane, r], stack)

    return Model(network, geometry, source, current, straps)


# figures

def cell_currents(model, drops, gm_over_i=GM_OVER_I):
    """Current of each unary cell by slot, every unit moved by gm/I times its source drop."""
    geometry = model.geometry
    moved = model.current * (1.0 - gm_over_i * drops[model.source])
    cells = {}
    for row in range(geometry.grid):
        for column in range(geometry.grid):
            if (column, row) == geometry.lsb_slot:
                continue
            c0, r0 = column * BLOCK_UNITS[0], row * BLOCK_UNITS[1]
            cells[(column, row)] = float(moved[c0:c0 + BLOCK_UNITS[0], r0:r0 + BLOCK_UNITS[1]].sum())
    return cells


def spread(cells):
    """(max - min) / mean in percent, with the best and the worst fed cell."""
    if len(cells) < 2:
        raise FeedError(f"spread needs at least two cells, got {len(cells)}")
    values = np.array(list(cells.values()))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FeedError("a cell current is not finite and positive")
    best = max(cells, key=lambda slot: (cells[slot], slot))
    worst = min(cells, key=lambda slot: (cells[slot], slot))
    pct = (cells[best] - cells[worst]) / float(np.mean(values)) * 100.0
    return pct, best, worst


def judge(case, spread_pct):
    """True when the case meets its requirement: clean below its limit, the fault copy above."""
    if not math.isfinite(spread_pct):
        return False
    if case == "clean":
        return spread_pct < CLEAN_LIMIT_PCT
    if case == "feed_strap":
        return spread_pct > FAULT_LIMIT_PCT
    raise FeedError(f"no requirement for case {case}")


def strap_drop(model, drops, column):
    """Drop along one strap from the top unit row to the bottom one, over its lanes."""
    top = drops[model.straps[column, :, -1]].mean()
    bottom = drops[model.straps[column, :, 0]].mean()
    return float(bottom - top)


def strap_closed_form(model, sheets, column):
    """I R / 2 of a uniformly loaded strip, fed at the top row, over the same length."""
    geometry = model.geometry
    c0 = column * BLOCK_UNITS[0]
    amps = float(model.current[c0:c0 + BLOCK_UNITS[0], :].sum())
    ohms = sheets["metal3"] * (geometry.rows - 1) * geometry.pitch[1] / geometry.strap_w
    return amps * ohms / 2


def analyse(geometry, sheets, case, **mesh):
    model = build(geometry, sheets, fault=(case == "feed_strap"), **mesh)
    drops = model.network.solve()
    cells = cell_currents(model, drops)
    pct, best, worst = spread(cells)
    units = drops[model.source]
    drawing = np.where(model.current > 0, units, -np.inf)
    where = np.unravel_index(int(np.argmax(drawing)), drawing.shape)
    return {
        "case": case,
        "model": model,
        "drops": drops,
        "cells": cells,
        "spread_pct": pct,
        "best": best,
        "worst": worst,
        "max_drop_v": float(drawing[where]),
        "max_drop_unit": (int(where[0]), int(where[1])),
        "passes": judge(case, pct),
    }


# report

def unit_place(unit):
    column, row = unit
    slot = (column // BLOCK_UNITS[0], row // BLOCK_UNITS[1])
    index = (row % BLOCK_UNITS[1]) * BLOCK_UNITS[0] + column % BLOCK_UNITS[0]
    return f"unit {index} of block [{slot[0]}, {slot[1]}]"


def cell_map(result):
    geometry = result["model"].geometry
    cells = result["cells"]
    mean = float(np.mean(list(cells.values())))
    lines = []
    for row in reversed(range(geometry.grid)):
        entries = []
        for column in range(geometry.grid):
            if (column, row) == geometry.lsb_slot:
                entries.append(f"{'binary':>8}")
            else:
                entries.append(f"{(cells[(column, row)] / mean - 1) * 1e6:8.1f}")
        lines.append(f"  row {row}" + "".join(entries))
    return lines


def report_lines(description_path, lef_path, tech_path, geometry, sheets, results):
    clean, fault = results
    limits = {"clean": ("below", CLEAN_LIMIT_PCT), "feed_strap": ("above", FAULT_LIMIT_PCT)}
    px, py = geometry.pitch
    lines = [
        f"# written by characterisation/feed_network.py from {shown(description_path)}, "
        "not to be edited",
        "",
        f"unit pitch {px:.3f} by {py:.3f} um, from {shown(lef_path)}",
        f"matrix {geometry.grid} x {geometry.grid} blocks of {BLOCK_UNITS[0]} by {BLOCK_UNITS[1]}"
        f" units, {geometry.columns} columns by {geometry.rows} rows, "
        f"{geometry.width:.2f} by {geometry.height:.2f} um, binary block at "
        f"[{geometry.lsb_slot[0]}, {geometry.lsb_slot[1]}]",
        f"unit current {geometry.unit_current_a * 1e6:.3f} uA, the binary block's spare draws none",
        f"met3 straps {geometry.strap_w:.2f} um wide, met3 bus {geometry.bus_w:.2f} um tall "
        f"with its bottom edge {BUS_GAP_UM:.2f} um above the matrix",
        f"met1 unit rails {RAIL_H_UM:.2f} um, met1 n-well ring {RING_W_UM:.2f} um, "
        f"via stacks of {VIA1_CUTS} via1 and {VIA2_CUTS} via2 cuts",
        f"feed_strap copy: one met1 strap {FAULT_STRAP_W_UM:.2f} um wide and "
        f"{fault_strap_length(geometry):.2f} um long from the bus's middle onto the n-well ring, "
        f"{FAULT_VIA2_CUTS} via2 and {FAULT_VIA1_CUTS} via1",
        "",
        f"magic extract style {sheets['style']} of {tech_path.name}, the nominal one "
        "(default variant of the first style)",
        f"  {listed(sheets['alike'])} hold the same values, and {listed(sheets['unlike'])} "
        "hold others, which are not used",
        f"  metal1 {METAL1}: {sheets['metal1'] * 1000:.0f} mohm per square",
        f"  metal3 {METAL3}: {sheets['metal3'] * 1000:.0f} mohm per square",
        f"  via1 contact {VIA1}: {sheets['via1'] * 1000:.0f} mohm per cut",
        f"  via2 contact {VIA2}: {sheets['via2'] * 1000:.0f} mohm per cut",
        f"gm/I {GM_OVER_I:.2f} /V",
        "",
        "The model leaves out the li and mcon path inside each unit, which is the same for "
        "every unit, the met2 landings of the via stacks, the n-well, the rails of the dummy "
        "rows, and the change of each unit's current acting back on the drop.",
    ]
    for result in (clean, fault):
        direction, limit = limits[result["case"]]
        cells = result["cells"]
        mean = float(np.mean(list(cells.values())))
        best, worst = result["best"], result["worst"]
        lines += [
            "",
            f"{result['case']}: {result['model'].network.size} nodes",
            f"  largest source drop {result['max_drop_v'] * 1e3:.4f} mV at "
            f"{unit_place(result['max_drop_unit'])}",
            f"  spread {result['spread_pct']:.4f} % of the mean unary cell current, "
            f"required {direction} {limit} %: {'PASS' if result['passes'] else 'FAIL'}",
            f"  best fed cell [{best[0]}, {best[1]}] {cells[best] * 1e6:.5f} uA, "
            f"worst fed cell [{worst[0]}, {worst[1]}] {cells[worst] * 1e6:.5f} uA, "
            f"mean {mean * 1e6:.5f} uA",
            "  cell current from the mean in ppm, top row first, columns 0 to "
            f"{geometry.grid - 1}",
        ]
        lines += cell_map(result)
    return lines


def listed(names):
    if not names:
        return "no other variant"
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description="resistor network of the VDDA feed of the "
                                                 "source matrix")
    parser.add_argument("description", nargs="?", type=Path, default=DESCRIPTION)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--lef", type=Path, default=LEF)
    parser.add_argument("--tech", type=Path, help="magic tech file, default the kit's")
    arguments = parser.parse_args(argv)

    try:
        started = time.monotonic()
        description = read_description(arguments.description)
        pitch = read_unit_size(arguments.lef)
        tech = arguments.tech or kit_tech()
        sheets = read_sheets(tech)
        geometry = geometry_from(description, pitch)

        results = [analyse(geometry, sheets, case) for case in ("clean", "feed_strap")]
        lines = report_lines(arguments.description, arguments.lef, tech, geometry, sheets,
                             results)
        text = "\n".join(lines) + "\n"
        arguments.out.write_text(text)
        print(text, end="")
        print(f"feed_network: wrote {arguments.out} in {time.monotonic() - started:.1f} s")
    except FeedError as error:
        print(f"feed_network: error: {error}", file=sys.stderr)
        return 2

    failed = [result["case"] for result in results if not result["passes"]]
    if failed:
        print(f"feed_network: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
VIA_X_UM = 1.2
VIA1_CUTS = 1
VIA2_CUTS = 1
DUMMY_UNITS = 1
RING_W_UM = 1.3
RINGS_UM = 3.255
BUS_GAP_UM = 0.5
PIN_H_UM = 1.0

# source contact of a unit
SOURCE_MCONS = 1
SOURCE_LICONS = 1

# well tie under the pin
TIE_VIA2_CUTS = 1
TIE_RISER_W_UM = 0.28
TIE_VIA1_CUTS = 1
TIE_STRAP_W_UM = 0.14
TIE_STRAP_UM = 0.66

# magic extract entries
ENTRIES = (
    ("metal1", "resist", "(allm1)/metal1", "mohm per square"),
    ("metal2", "resist", "(allm2)/metal2", "mohm per square"),
    ("metal3", "resist", "(allm3)/metal3", "mohm per square"),
    ("li", "resist", "(allli)/locali", "mohm per square"),
    ("via1", "contact", "m2c", "mohm per cut"),
    ("via2", "contact", "m3c", "mohm per cut"),
    ("mcon", "contact", "mcon", "mohm per cut"),
    ("licon", "contact", "mvpdc", "mohm per cut"),
)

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


# unit

@dataclass(frozen=True)
class Unit:
    pitch: tuple
    rail: tuple
    well_rail: tuple
    strap: tuple
    contact_y: float

    @property
    def rail_h(self):
        return self.rail[1] - self.rail[0]

    @property
    def rail_y(self):
        return (self.rail[0] + self.rail[1]) / 2

    @property
    def well_h(self):
        return self.well_rail[1] - self.well_rail[0]

    @property
    def well_y(self):
        return (self.well_rail[0] + self.well_rail[1]) / 2

    @property
    def source_x(self):
        return (self.strap[0] + self.strap[2]) / 2

    @property
    def li_w(self):
        return self.strap[2] - self.strap[0]

    @property
    def li_length(self):
        return self.contact_y - self.rail_y


LEF_STATEMENT = re.compile(r"\b(?:LAYER\s+(\S+)\s*;|RECT\s+([^;]*);)")


def lef_rects(text, path, where):
    """(layer, (x0, y0, x1, y1)) of every RECT in a PORT or OBS body."""
    rects = []
    layer = None
    for match in LEF_STATEMENT.finditer(text):
        if match.group(1):
            layer = match.group(1)
            continue
        words = match.group(2).split()
        unreadable = f"{path}: unreadable RECT {' '.join(words)!r} in {where}"
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            raise FeedError(unreadable) from None
        if layer is None or len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise FeedError(unreadable)
        x0, y0, x1, y1 = values
        rects.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    return rects


def lef_macro(path, macro):
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"LEF not found: {path}")
    text = path.read_text(errors="replace")
    body = re.search(rf"^\s*MACRO\s+{macro}\s*$(.*?)^\s*END\s+{macro}\s*$", text, re.M | re.S)
    if body is None:
        raise FeedError(f"{path}: no MACRO {macro}")
    return body.group(1)


def lef_size(body, path, macro):
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if size is None:
        raise FeedError(f"{path}: MACRO {macro} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise FeedError(f"{path}: unreadable SIZE {size.group(1)} BY {size.group(2)}") from None
    if not (math.isfinite(width) and math.isfinite(height)) or width <= 0 or height <= 0:
        raise FeedError(f"{path}: SIZE {width} BY {height}")
    return width, height


def lef_pin(body, name, layer, path):
    """The one rectangle of a pin on a layer."""
    pin = re.search(rf"^\s*PIN\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", body, re.M | re.S)
    if pin is None:
        raise FeedError(f"{path}: no PIN {name}")
    rects = [rect for on, rect in lef_rects(pin.group(1), path, f"PIN {name}") if on == layer]
    if len(rects) != 1:
        raise FeedError(f"{path}: PIN {name} has {len(rects)} {layer} rectangles, expected one")
    return rects[0]


def lef_obstructions(body, layer, path):
    found = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S)
    if found is None:
        return []
    return [rect for on, rect in lef_rects(found.group(1), path, "OBS") if on == layer]


def read_unit(path, macro=UNIT_MACRO):
    """Pitch, rails and source contact of the unit from its LEF."""
    path = Path(path)
    body = lef_macro(path, macro)
    pitch = lef_size(body, path, macro)

    rails = {}
    for name in ("VDDA", "VWELL"):
        x0, y0, x1, y1 = lef_pin(body, name, "met1", path)
        if x0 > 0 or x1 < pitch[0]:
            raise FeedError(f"{path}: PIN {name} does not run across the unit ({x0} to {x1} um)")
        rails[name] = (y0, y1)

    # the li from the source rail up to the source contact, and the contact's own li
    rail_y = sum(rails["VDDA"]) / 2
    li = lef_obstructions(body, "li1", path)
    straps = [r for r in li if r[1] < rail_y < r[3]]
    if len(straps) != 1:
        raise FeedError(f"{path}: {len(straps)} li1 obstructions cross the VDDA pin, expected one")
    strap = straps[0]
    contacts = [r for r in li if r != strap and (r[0], r[2]) == (strap[0], strap[2])
                and r[1] >= rails["VDDA"][1] and r[3] <= strap[3]]
    if len(contacts) != 1:
        raise FeedError(f"{path}: {len(contacts)} source contacts on the li1 from the VDDA pin, "
                        "expected one")

    return Unit(pitch=pitch, rail=rails["VDDA"], well_rail=rails["VWELL"], strap=strap,
                contact_y=(contacts[0][1] + contacts[0][3]) / 2)


# description

@dataclass
class Geometry:
    unit: Unit
    grid: int
    lsb_slot: tuple
    unit_current_a: float
    strap_w: float
    bus_w: float

    @property
    def pitch(self):
        return self.unit.pitch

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
        return DUMMY_UNITS * self.pitch[0] + RING_W_UM / 2

    @property
    def ring_y(self):
        return DUMMY_UNITS * self.pitch[1] + RING_W_UM / 2

    @property
    def rings_x(self):
        return DUMMY_UNITS * self.pitch[0] + RINGS_UM

    @property
    def rings_y(self):
        return DUMMY_UNITS * self.pitch[1] + RINGS_UM

    @property
    def bus_x(self):
        return -self.rings_x, self.width + self.rings_x

    @property
    def bus_y(self):
        bottom = self.height + self.rings_y + BUS_GAP_UM
        return bottom, bottom + self.bus_w

    @property
    def pin(self):
        return self.width / 2, self.bus_y[1] - PIN_H_UM / 2

    @property
    def riser_um(self):
        """met2 of the well tie, from its via1 up to its via2 under the pin."""
        via1 = self.height + DUMMY_UNITS * self.pitch[1] + RING_W_UM + TIE_STRAP_UM
        return self.pin[1] - via1

    def rail_y(self, row):
        return row * self.pitch[1] + self.unit.rail_y

    def well_y(self, row):
        return row * self.pitch[1] + self.unit.well_y

    def contact(self, column, row):
        return (column * self.pitch[0] + self.unit.source_x,
                row * self.pitch[1] + self.unit.contact_y)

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


def geometry_from(description, unit):
    geometry = Geometry(unit=unit, **description)
    pitch = unit.pitch
    if geometry.strap_w >= geometry.block_w:
        raise FeedError(f"straps of {geometry.strap_w} um overlap on block columns of "
                        f"{geometry.block_w:.3f} um")
    for offset in (VIA_X_UM, VIA_X_UM + pitch[0]):
        left, right = geometry.strap_x(0)
        if not left < offset < right:
            raise FeedError(f"the via stack at {offset:.3f} um in the block column is outside "
                            f"the strap ({left:.3f} to {right:.3f} um)")
    if not 0 < unit.source_x < pitch[0] or abs(unit.source_x - VIA_X_UM) < EDGE_UM:
        raise FeedError(f"the source mcon at {unit.source_x:.3f} um does not fit beside the via "
                        f"stack at {VIA_X_UM:.3f} um in a unit of {pitch[0]:.3f} um")
    if unit.li_length <= 0 or unit.well_y == unit.rail_y:
        raise FeedError("the source contact must lie above the VDDA rail, and the VWELL rail apart "
                        "from it")
    if geometry.riser_um <= 0:
        raise FeedError(f"the well tie's via1 lies above its via2 ({geometry.riser_um:.3f} um)")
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
    for name, kind, key, _ in ENTRIES:
        found = values.get((kind, key), [])
        if len(found) != 1 or found[0][0] / 1000.0 != sheets[name]:
            return False
    return True


def read_sheets(path):
    styles, order = read_extract_styles(path)
    style, values = nominal_style(styles, order)
    sheets = {"style": style}
    for name, kind, key, _ in ENTRIES:
        sheets[name] = entry(values, kind, key, style, path)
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


def tie_ohms(geometry, sheets):
    """Pin to the n-well ring's met1 through the well tie, in series."""
    return {
        "via2": sheets["via2"] / TIE_VIA2_CUTS,
        "met2": sheets["metal2"] * geometry.riser_um / TIE_RISER_W_UM,
        "via1": sheets["via1"] / TIE_VIA1_CUTS,
        "met1": sheets["metal1"] * TIE_STRAP_UM / TIE_STRAP_W_UM,
    }


def ring_loop(network, geometry, sheet, heights):
    """The n-well ring's met1 along its centre line, with a node on each side at every height,
    and the node at the middle of its top side."""
    left = {y: network.node(f"ring left y {y:.3f}") for y in heights}
    right = {y: network.node(f"ring right y {y:.3f}") for y in heights}
    corners = {name: network.node(f"ring {name}")
               for name in ("bottom left", "bottom right", "top left", "top right")}
    bottom, top = -geometry.ring_y, geometry.height + geometry.ring_y
    for side, name in ((left, "left"), (right, "right")):
        points = ([(bottom, corners[f"bottom {name}"])]
                  + [(y, side[y]) for y in sorted(side)]
                  + [(top, corners[f"top {name}"])])
        chain(network, points, sheet, RING_W_UM)
    across = geometry.width + 2 * geometry.ring_x
    network.resistor(corners["bottom left"], corners["bottom right"], sheet * across / RING_W_UM)
    middle = network.node("ring top middle")
    for name in ("left", "right"):
        network.resistor(corners[f"top {name}"], middle, sheet * (across / 2) / RING_W_UM)
    return left, right, middle


def build(geometry, sheets, fault=False, lanes=STRAP_LANES, bus_rows=BUS_ROWS):
    network = Network()
    columns, rows = geometry.columns, geometry.rows
    px, py = geometry.pitch
    unit = geometry.unit
    m1, m3 = sheets["metal1"], sheets["metal3"]

    # unit loads
    current = np.full((columns, rows), geometry.unit_current_a)
    spare_column = geometry.lsb_slot[0] * BLOCK_UNITS[0] + BINARY_SPARE[0]
    spare_row = geometry.lsb_slot[1] * BLOCK_UNITS[1] + BINARY_SPARE[1]
    current[spare_column, spare_row] = 0.0

    # unit rails, a node under each source mcon and, with the straps, each via stack
    source = np.zeros((columns, rows), dtype=int)
    via = np.zeros((columns, rows), dtype=int)
    rails = []
    for r in range(rows):
        points = []
        for c in range(columns):
            source[c, r] = network.node(f"rail row {r} unit {c}")
            network.load(source[c, r], current[c, r])
            points.append((c * px + unit.source_x, source[c, r]))
            if not fault:
                via[c, r] = network.node(f"rail row {r} via {c}")
                points.append((c * px + VIA_X_UM, via[c, r]))
        rails.append(points)

    if fault:
        build_fault_feed(network, geometry, sheets, rails)
        return Model(network, geometry, source, current)

    for points in rails:
        chain(network, sorted(points), m1, unit.rail_h)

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
    feed_x = geometry.pin[0]
    touching = [i for i in range(len(centres_x))
                if edges[i] - EDGE_UM <= feed_x <= edges[i + 1] + EDGE_UM]
    for i in touching:
        network.resistor(0, bus[i, -1], m3 * (cell_h / 2) / widths_x[i])

    # straps
    straps = np.zeros((geometry.grid, lanes, rows), dtype=int)
    lane_w = geometry.strap_w / lanes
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
    stack = sheets["via1"] / VIA1_CUTS + sheets["via2"] / VIA2_CUTS
    for c in range(columns):
        column = c // BLOCK_UNITS[0]
        x0, _ = geometry.strap_x(column)
        lane = int((c * px + VIA_X_UM - x0) // lane_w)
        for r in range(rows):
            network.resistor(via[c, r], straps[column, lane, r], stack)

    return Model(network, geometry, source, current, straps)


def build_fault_feed(network, geometry, sheets, rails):
    """feed_strap copy: each row's source rail runs through the dummies at its ends onto the
    n-well ring's met1, which the well tie feeds from the pin. The dummies' well-tie rails stop
    short of the ring there, so the well ties carry nothing."""
    px, _ = geometry.pitch
    unit = geometry.unit
    m1 = sheets["metal1"]

    heights = [geometry.rail_y(r) for r in range(len(rails))]
    left, right, middle = ring_loop(network, geometry, m1, heights)

    # rows through the side dummies' source rails
    reach = DUMMY_UNITS * px
    for r, points in enumerate(rails):
        rail_y = geometry.rail_y(r)
        ends = [(-reach, left[rail_y]), (geometry.width + reach, right[rail_y])]
        chain(network, sorted(points + ends), m1, unit.rail_h)

    # well tie, pin to ring
    ohms = tie_ohms(geometry, sheets)
    nodes = [0] + [network.node(f"tie below {name}") for name in list(ohms)[:-1]] + [middle]
    for (a, b), value in zip(zip(nodes, nodes[1:]), ohms.values()):
        network.resistor(a, b, value)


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


def unit_path_ohms(geometry, sheets):
    """A unit's own path from its source rail to its source diffusion."""
    unit = geometry.unit
    return {
        "mcon": sheets["mcon"] / SOURCE_MCONS,
        "li": sheets["li"] * unit.li_length / unit.li_w,
        "licon": sheets["licon"] / SOURCE_LICONS,
    }


def squared_distances(geometry):
    """Square of each unit's distance from its source contact to the pin's centre, in whole
    nanometres, so that equal distances compare equal."""
    pin_x, pin_y = geometry.pin
    squared = {}
    for column in range(geometry.columns):
        for row in range(geometry.rows):
            x, y = geometry.contact(column, row)
            dx, dy = round((x - pin_x) * 1000), round((y - pin_y) * 1000)
            squared[(column, row)] = dx * dx + dy * dy
    return squared


def four_units(squared, across=BLOCK_UNITS[0]):
    """The nearest and the farthest unit of the block column that holds the nearest unit, then
    of the one that holds the farthest; equal distances go to the lower column, then row."""
    if not squared:
        raise FeedError("no units to choose from")

    def nearest(unit):
        return squared[unit], unit

    def farthest(unit):
        return -squared[unit], unit

    columns = (min(squared, key=nearest)[0] // across, min(squared, key=farthest)[0] // across)
    if columns[0] == columns[1]:
        raise FeedError(f"the nearest and the farthest unit share block column {columns[0]}")
    picked = []
    for side, column in zip(("nearest", "farthest"), columns):
        members = [unit for unit in squared if unit[0] // across == column]
        picked.append((f"{side} column, nearest unit", min(members, key=nearest)))
        picked.append((f"{side} column, farthest unit", min(members, key=farthest)))
    return picked


def contact_drops(model, drops, sheets):
    """Drop below the pin at the source contact of the four units, rail and own path."""
    geometry = model.geometry
    own = sum(unit_path_ohms(geometry, sheets).values())
    squared = squared_distances(geometry)
    points = []
    for place, unit in four_units(squared):
        rail = float(drops[model.source[unit]])
        points.append({
            "place": place,
            "unit": unit,
            "at": geometry.contact(*unit),
            "distance_um": math.sqrt(squared[unit]) / 1000,
            "rail_v": rail,
            "contact_v": rail + own * float(model.current[unit]),
        })
    return points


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
        "points": contact_drops(model, drops, sheets) if case == "clean" else None,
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


def point_lines(geometry, sheets, points):
    pin_x, pin_y = geometry.pin
    path = unit_path_ohms(geometry, sheets)
    unit = geometry.unit
    amps = geometry.unit_current_a
    columns = (points[0]["unit"][0] // BLOCK_UNITS[0], points[2]["unit"][0] // BLOCK_UNITS[0])
    lines = [
        "",
        "four source contacts, clean: drop below the pin at the source rail under the unit's mcon "
        f"and at its source contact, {amps * 1e6:.3f} uA a unit",
        f"  by distance from the source contact to the VDDA pin's centre at ({pin_x:.3f}, "
        f"{pin_y:.3f}) um from the matrix's bottom left corner; equal distances go to the lower "
        "unit column, then the lower row",
        f"  nearest block column {columns[0]}, farthest block column {columns[1]}",
        f"  unit path: mcon {path['mcon']:.3f} ohm, li {path['li']:.3f} ohm ({unit.li_length:.3f} "
        f"um of {unit.li_w:.3f} um), licon {path['licon']:.3f} ohm, "
        f"{sum(path.values()) * amps * 1e3:.4f} mV",
        f"  {'place':<32}{'unit':<24}{'x (um)':>9}{'y (um)':>10}{'distance (um)':>15}"
        f"{'rail (mV)':>11}{'contact (mV)':>14}",
    ]
    for point in points:
        x, y = point["at"]
        lines.append(f"  {point['place']:<32}{unit_place(point['unit']):<24}{x:9.3f}{y:10.3f}"
                     f"{point['distance_um']:15.3f}{point['rail_v'] * 1e3:11.4f}"
                     f"{point['contact_v'] * 1e3:14.4f}")
    return lines


def report_lines(description_path, lef_path, tech_path, geometry, sheets, results):
    clean, fault = results
    limits = {"clean": ("below", CLEAN_LIMIT_PCT), "feed_strap": ("above", FAULT_LIMIT_PCT)}
    px, py = geometry.pitch
    unit = geometry.unit
    tie = tie_ohms(geometry, sheets)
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
        f"with its bottom edge {geometry.bus_y[0] - geometry.height:.2f} um above the matrix, "
        f"VDDA pin {PIN_H_UM:.2f} um tall at the middle of its top edge",
        f"met1 unit source rails {unit.rail_h:.2f} um at {unit.rail[0]:.3f} to {unit.rail[1]:.3f} "
        f"um and well-tie rails {unit.well_h:.2f} um at {unit.well_rail[0]:.3f} to "
        f"{unit.well_rail[1]:.3f} um in the unit, from its VDDA and VWELL pins",
        f"source contact {SOURCE_MCONS} mcon on the rail at x {unit.source_x:.3f} um, li "
        f"{unit.li_w:.3f} um wide up to {SOURCE_LICONS} licon at y {unit.contact_y:.3f} um",
        f"met1 n-well ring {RING_W_UM:.2f} um, via stacks of {VIA1_CUTS} via1 and {VIA2_CUTS} "
        f"via2 cuts at x {VIA_X_UM:.3f} um in the unit",
        "clean copy: the rows' source rails end at the matrix's edge; the well tie, the n-well "
        "ring and the well-tie rails meet VDDA only under the pin and carry no current, and are "
        "left out",
        "feed_strap copy: no straps and no via2 in the units; the rows' source rails run through "
        "the side dummies onto the n-well ring's met1, which the well tie feeds from "
        f"the pin through {TIE_VIA2_CUTS} via2, met2 {TIE_RISER_W_UM:.2f} um wide and "
        f"{geometry.riser_um:.3f} um long, {TIE_VIA1_CUTS} via1 and met1 {TIE_STRAP_W_UM:.2f} um "
        f"wide and {TIE_STRAP_UM:.2f} um long ({sum(tie.values()):.3f} ohm)",
        "",
        f"magic extract style {sheets['style']} of {tech_path.name}, the nominal one "
        "(default variant of the first style)",
        f"  {listed(sheets['alike'])} hold the same values, and {listed(sheets['unlike'])} "
        "hold others, which are not used",
    ]
    for name, kind, key, unit_name in ENTRIES:
        label = f"{name} {key}" if kind == "resist" else f"{name} contact {key}"
        lines.append(f"  {label}: {sheets[name] * 1000:.0f} {unit_name}")
    lines += [
        f"gm/I {GM_OVER_I:.2f} /V",
        "",
        "Each unit draws its current from the source rail under its mcon, and the spread and the "
        "largest drop are taken there; the unit's own path, alike in every unit, comes in only at "
        "the four source contacts. The model leaves out the n-well, the met2 pads of the via "
        "stacks, the rails of the dummy rows, which join the ring's two sides where the feed_strap "
        "copy feeds them alike, the met1 pad of the tie's via1, the spreading of current where a "
        "rail or the tie meets the ring's met1, and the change of each unit's current acting back "
        "on the drop.",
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
    lines += point_lines(geometry, sheets, clean["points"])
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
        unit = read_unit(arguments.lef)
        tech = arguments.tech or kit_tech()
        sheets = read_sheets(tech)
        geometry = geometry_from(description, unit)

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

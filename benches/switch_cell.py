#!/usr/bin/env python3
"""Figures of the switch_cell bench, from what its deck printed and wrote in $SIGNOFF_DIR."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

WEIGHTS = (16, 8, 4, 2, 1)
UNARY = 16
LEAST = 1
EDGES = ("rise", "fall")

# nets of the switch pair inside a switch cell, through which charge from S and SB reaches
# the outputs
PAIR_NETS = ("tail", "outp", "outn", "x2_xp", "x2_xn")

# measured transitions: from 0.5 ns before each clock edge to 0.5 ns before the next
WINDOWS = {"rise": (44.5e-9, 64.5e-9), "fall": (64.5e-9, 84.5e-9)}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def read_values(text):
    """{name: value} of the 'name = number' lines; a name printed twice must agree."""
    values = {}
    for match in re.finditer(rf"(?m)^(\w+)\s*=\s*(\S+)", text):
        name, word = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, word):
            continue
        value = float(word)
        if name in values and not math.isclose(values[name], value, rel_tol=1e-6, abs_tol=1e-12):
            raise BenchError(f"{name} printed as {values[name]} and as {value}")
        values[name] = value
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"the deck printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def read_columns(path, columns):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} does not hold {columns} finite columns")
    return data


def hand_charge_ps(tail, unit, weight, settled_ua, tail_v, window, supply):
    """Charge of a transition from the units alone, in ps of cell current.

    The units see VDDA minus the tail, and their current follows that Vsd along the
    unit's own DC curve. The charge that the rest of the cell stores comes back within
    the clock period, so the net charge is what the units give more or less than when settled.
    """
    time, volts = tail[:, 0], tail[:, 1]
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise BenchError("the tail waveform does not cover the transition window")
    vsd, current = unit[:, 0], unit[:, 1]
    if np.any(np.diff(vsd) <= 0):
        raise BenchError("the unit sweep is not in rising Vsd")
    low, high = supply - volts[inside].max(), supply - volts[inside].min()
    if low < vsd[0] or high > vsd[-1] or not vsd[0] <= supply - tail_v <= vsd[-1]:
        raise BenchError(f"the unit sweep ({vsd[0]} to {vsd[-1]} V) misses the tail's Vsd ({low:.3f} to {high:.3f} V)")
    settled = np.interp(supply - tail_v, vsd, current)
    extra = np.interp(supply - volts[inside], vsd, current) - settled
    charge = weight * np.trapezoid(extra, time[inside])
    return charge / (settled_ua * 1e-6) * 1e12


def gate_coupling(netlist, cell):
    """Capacitance from S and from SB to the pair's nets in the cell's extracted netlist, in F."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist)
    if not body:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    coupling = {"s": 0.0, "sb": 0.0}
    for line in body[0].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4 or not re.fullmatch(NUMBER, words[3]):
            raise BenchError(f"can't read the capacitor line '{line.strip()}'")
        nodes = {words[1].lower(), words[2].lower()}
        for gate in coupling:
            if gate in nodes and nodes - {gate} <= set(PAIR_NETS) and len(nodes) == 2:
                coupling[gate] += float(words[3])
    return coupling["s"], coupling["sb"]


def odd_charge(values, coupling, supply):
    """Half the difference of the one-unit cell's two edge charges, measured and from the hand model.

    SB rises on the fall edge of S, so SB's coupling to the pair's nets adds charge there and
    S's takes it away; on the rise edge the other way round.
    """
    measured = (need(values, f"transition_fall_ps{LEAST}") - need(values, f"transition_rise_ps{LEAST}")) / 2
    s_coupling, sb_coupling = coupling
    hand = supply * (sb_coupling - s_coupling) / (need(values, f"settled_ua{LEAST}") * 1e-6) * 1e12
    return measured, hand


def figures(values, tail=None, unit=None, supply=3.3, coupling=None):
    """Every figure of the bench, as (name, value) in print order."""
    out = []
    delays = {edge: {} for edge in EDGES}
    for weight in WEIGHTS:
        crossing = [need(values, f"cross_{edge}_v{weight}") for edge in EDGES]
        static = [need(values, f"static_{edge}_pct{weight}") for edge in EDGES]
        charge = [need(values, f"transition_{edge}_ps{weight}") for edge in EDGES]
        for edge in EDGES:
            delays[edge][weight] = need(values, f"delay_{edge}_ps{weight}")
        tail_mv = (need(values, f"tail_v{weight}") - need(values, f"tail_v{UNARY}")) * 1e3
        worst_charge = max(charge, key=abs)
        out += [
            (f"crossing_v_{weight}", max(crossing)),
            (f"static_pct_{weight}", min(static)),
            (f"transition_ps_{weight}", worst_charge),
            (f"tail_mv_{weight}", tail_mv),
            (f"delay_ps_{weight}", max(delays[edge][weight] for edge in EDGES)),
        ]
    # at a major carry the unary cells and the binary ones switch on opposite edges, so the
    # skew spans the delays of both
    every = [delay for edge in EDGES for delay in delays[edge].values()]
    out.append(("weight_skew_ps", max(every) - min(every)))

    # judged figures: one line for each weight
    for name in ("crossing_v", "static_pct", "transition_ps"):
        out += [(name, value) for key, value in out if key.startswith(name + "_")]

    if tail is not None and unit is not None:
        settled = need(values, f"settled_ua{UNARY}")
        tail_v = need(values, f"tail_v{UNARY}")
        # a coupling charge changes sign with the edge and leaves the mean of the two, which
        # the units' charge alone accounts for
        hands, measured = [], []
        for edge in EDGES:
            hand = hand_charge_ps(tail, unit, UNARY, settled, tail_v, WINDOWS[edge], supply)
            out.append((f"transition_hand_{edge}_ps", hand))
            hands.append(hand)
            measured.append(need(values, f"transition_{edge}_ps{UNARY}"))
        if sum(hands) == 0:
            raise BenchError("the hand estimate of the charge is exactly 0")
        out.append(("transition_ratio", sum(measured) / sum(hands)))

    if coupling is not None:
        measured, hand = odd_charge(values, coupling, supply)
        out += [("transition_odd_ps", measured), ("transition_odd_hand_ps", hand), ("transition_odd_error_ps", measured - hand)]
    return out


def main(argv):
    name = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        raise BenchError(f"no run folder '{name}'")
    folder = Path(name)
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    supply = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    values = read_values(log.read_text())
    tail = read_columns(folder / "tail16.txt", 2)
    unit = read_columns(folder / "unit.txt", 2)
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    coupling = gate_coupling(netlist.read_text(), f"switch_cell_{LEAST}")
    for name, value in figures(values, tail, unit, supply, coupling):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"switch_cell.py: {error}", file=sys.stderr)
        sys.exit(1)

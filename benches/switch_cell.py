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
EDGES = ("rise", "fall")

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


def figures(values, tail=None, unit=None, supply=3.3):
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
    skew = max(max(delays[edge].values()) - min(delays[edge].values()) for edge in EDGES)
    out.append(("weight_skew_ps", skew))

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
    return out


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise BenchError(f"no run folder {folder}")
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    supply = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    values = read_values(log.read_text())
    tail = read_columns(folder / "tail16.txt", 2)
    unit = read_columns(folder / "unit.txt", 2)
    for name, value in figures(values, tail, unit, supply):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"switch_cell.py: {error}", file=sys.stderr)
        sys.exit(1)

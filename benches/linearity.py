#!/usr/bin/env python3
"""Static linearity of the array from the cell currents that the sources bench wrote."""

import math
import os
import sys
from pathlib import Path

import numpy as np

UNARY_CELLS = 63
BINARY_BITS = 4
UNARY_WEIGHT = 1 << BINARY_BITS
CODES = (UNARY_CELLS + 1) * UNARY_WEIGHT
LIMIT_LSB = 1.0


class BenchError(Exception):
    pass


def read_cells(path):
    """Cell currents in amperes, T0 to T62 and then B0 to B3, from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected the index and the current")
    if len(data) != UNARY_CELLS + BINARY_BITS:
        raise BenchError(f"{path}: {len(data)} cells, expected {UNARY_CELLS + BINARY_BITS}")
    if not np.array_equal(data[:, 0], np.arange(len(data))):
        raise BenchError(f"{path}: the index column is not 0 to {len(data) - 1}")
    cells = data[:, 1]
    if not np.all(np.isfinite(cells)):
        raise BenchError(f"{path}: a cell current is not a number")
    if np.any(cells <= 0):
        raise BenchError(f"{path}: cell {int(np.argmin(cells))} carries {cells.min():g} A, not a current out of the array")
    return cells[:UNARY_CELLS], cells[UNARY_CELLS:]


def code_currents(unary, binary):
    """Output current of every code: the first code // 16 unary cells in sequence order and the
    binary cells of the low bits."""
    codes = np.arange(CODES)
    on = np.concatenate(([0.0], np.cumsum(unary)))
    low = np.array([sum(binary[bit] for bit in range(BINARY_BITS) if code >> bit & 1) for code in range(UNARY_WEIGHT)])
    return on[codes >> BINARY_BITS] + low[codes & (UNARY_WEIGHT - 1)]


def inl_dnl(currents):
    """Endpoint-fit INL of every code and DNL of every step, in LSB of the fitted line."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise BenchError("full scale is not above zero scale")
    inl = (currents - currents[0]) / lsb - np.arange(len(currents))
    dnl = np.diff(currents) / lsb - 1
    return inl, dnl


def largest(values):
    return float(np.max(np.abs(values)))


def passes(magnitude):
    return 1 if magnitude < LIMIT_LSB else 0


def figures(unary, binary, matched):
    inl, dnl = inl_dnl(code_currents(unary, binary))
    inl_max, dnl_max = largest(inl), largest(dnl)
    mean = float(np.mean(unary))
    result = {
        "inl_max_lsb": inl_max,
        "dnl_max_lsb": dnl_max,
        "inl_pass": passes(inl_max),
        "dnl_pass": passes(dnl_max),
        # a unary cell is 16 units, so its relative sigma is a quarter of the unit's
        "unit_sigma_pct": 4 * 100 * float(np.std(unary, ddof=1)) / mean,
        "unary_spread_pct": 100 * float(np.max(unary) - np.min(unary)) / mean,
    }
    if matched:
        result["inl_matched_lsb"] = inl_max
        result["dnl_matched_lsb"] = dnl_max
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")

    # signoff gives a seed to mismatch samples only
    matched = os.environ.get("SIGNOFF_SEED", "") == ""
    unary, binary = read_cells(Path(folder) / "cells.txt")
    for name, value in figures(unary, binary, matched).items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)

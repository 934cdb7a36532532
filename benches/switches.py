#!/usr/bin/env python3
"""Clock tree and cell skew of the switch block. signoff runs this once a corner with the
block's extracted netlist; it finds each latch's clock input and each cell's switch gates in
that netlist, writes the deck, runs ngspice and prints the figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "dac10_switches"
UNIT_SOURCE = Path(__file__).resolve().parent.parent / "cells" / "unit_source.spice"
OUTPUT_V = 0.51

# VBIAS and VCAS of the bias tile at each corner, vbias_v and vcas_v of the bias bench (bias.sp)
# on the extracted tile
VBIAS_V = {"tt": 0.98243, "ss_cold": 0.95413, "ff_hot": 1.02515}
VCAS_V = {"tt": 0.19166, "ss_cold": 0.18906, "ff_hot": 0.20411}

# two runs at 50 MHz, one for each direction of S, named by S's edge. Each starts with the clock
# low, the master open on D and the slave holding the S of the other level of D; D changes at
# 0.1 ns, S follows the clock's rising edge at 1 ns, and the clock falls again at 2.8 ns
RUNS = {"fall": (0.0, "{vdd}"), "rise": ("{vdd}", 0.0)}
CLOCK = "pulse(0 {vdd} 1n 200p 200p 1.6n 20n)"
EDGES = {run: ((1e-9, "rise"), (2.8e-9, "fall")) for run in RUNS}
CLOCK_EDGES = EDGES["fall"]
TRANSITION = 1e-9
RAMP = 200e-12
STOP = 4.2e-9
WINDOW = 1.4e-9

# largest internal step and tolerance, from the step study in the manual
MAX_STEP = 20e-12
RELTOL = 1e-3

# width of the latch's slave clock devices (latch.stack_w_um)
STACK_WIDTH = 4.0

TAIL = re.compile(r"(?i)^t([ub])(\d+)$")
SLOT = re.compile(r"(?i)^xs(\d+)_(\d+)_")


class BenchError(Exception):
    pass


def base(node):
    """The schematic net of an extracted node: the pieces of an "rc" net are NET__*."""
    return node.split("__")[0].lower()


def read_netlist(text):
    """Ports of the block's subcircuit and its devices as (nodes, model, width)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports = None
    devices = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports = [word for word in words[2:] if "=" not in word]
        elif words[0][0] in "Xx" and len(words) >= 6:
            width = next((float(w[2:]) for w in words[6:] if w.lower().startswith("w=")), None)
            if width is None:
                raise BenchError(f"device without a width: {line[:80]}")
            devices.append((words[1:5], words[5], width))
    if ports is None:
        raise BenchError(f"no subcircuit {CELL} in the netlist")
    if not devices:
        raise BenchError("no devices in the netlist")
    return ports, devices


def probes(devices):
    """Clock inputs of every latch and the switch gates of every cell that has a tail.

    A latch's clock inputs are the gates of its slave's two clock devices, the only NMOS of
    STACK_WIDTH on a clock net, grouped by the S or SB net on their drains; the dummies' nets
    have no names, so theirs are grouped by the pair that dummy_slaves finds. A cell's S and SB
    are the gates of the PMOS switches whose source is a tail pin.
    """
    gates = {}
    for (drain, gate, source, _), model, width in devices:
        if "pfet" not in model:
            continue
        tail = next((base(node) for node in (drain, source) if TAIL.match(base(node))), None)
        slot = SLOT.match(base(gate))
        if tail is None or slot is None:
            continue
        side = base(gate)[slot.end():]
        if side not in ("s", "sb"):
            continue
        cell = gates.setdefault(tail, {"slot": base(gate)[:slot.end()]})
        if cell.get(side, gate) != gate:
            raise BenchError(f"{tail}: two switch gates on {side}")
        cell[side] = gate
    for tail, cell in gates.items():
        if "s" not in cell or "sb" not in cell:
            raise BenchError(f"{tail}: switch gates not found")

    latch_of = {}
    for cell in gates.values():
        for side in ("s", "sb"):
            latch_of[cell["slot"] + side] = cell["slot"]
    for pair in dummy_slaves(devices):
        for net in pair:
            latch_of[net] = pair[0]
    clocks = {}
    for (drain, gate, source, _), model, width in devices:
        if "nfet" in model and math.isclose(width, STACK_WIDTH) and base(gate).startswith("clk"):
            latch = next((latch_of[base(n)] for n in (drain, source) if base(n) in latch_of), None)
            if latch is None:
                raise BenchError(f"clock device on {gate} belongs to no latch")
            clocks.setdefault(latch, []).append(gate)
    if not clocks:
        raise BenchError("no latch clock inputs")
    for latch, nodes in clocks.items():
        if len(nodes) != 2:
            raise BenchError(f"latch {latch}: {len(nodes)} clock devices")
    return sorted((latch, sorted(nodes)) for latch, nodes in clocks.items()), gates


def dummy_slaves(devices):
    """S and SB of every dummy, whose nets have no schematic names: the gates of the PMOS
    switches with source and body on VSS, paired by the slave's NMOS keepers (each one's drain
    on the other's gate). Which of a pair is S is not known; a dummy started the other way flips at the first edge."""
    switches = set()
    for (drain, gate, source, body), model, width in devices:
        if "pfet" in model and base(body) == "vss" and "vss" in (base(drain), base(source)) and base(gate) != "vcas":
            switches.add(base(gate))
    pairs = set()
    for (drain, gate, source, _), model, width in devices:
        if "nfet" in model and base(drain) in switches and base(gate) in switches and base(source) == "vss":
            pairs.add(tuple(sorted((base(drain), base(gate)))))
    return sorted(pairs)


def weight(tail):
    match = TAIL.match(tail)
    return 16 if match[1].lower() == "u" else 1 << int(match[2])


def deck(header, netlist, ports, clocks, gates, corner, max_step, reltol=RELTOL, dummies=(), run="fall"):
    if corner not in VCAS_V or corner not in VBIAS_V:
        raise BenchError(f"no VBIAS or VCAS for corner {corner}")
    nets = []
    for port in ports:
        name = port.lower()
        if TAIL.match(name):
            nets.append(name)
        elif re.fullmatch(r"[tb]\d+", name):
            nets.append("d")
        elif name == "vss":
            nets.append("0")
        else:
            nets.append(name)
    lines = [
        "switch block: clock arrival and edge at every latch, crossing of every cell",
        f".include {header}",
        f".include {netlist}",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "* stand-ins until dac10 exists: each tail fed by as many unit sources (the matrix's own",
        "* circuit, matched) as its cell's weight, on an ideal VBIAS at the bias tile's value at this",
        "* corner; VCAS likewise; outputs held at the full-scale voltage; every data pin on one source",
        f".include {UNIT_SOURCE}",
        f"Vbias vbias 0 {VBIAS_V[corner]}",
    ]
    for port in ports:
        if TAIL.match(port):
            lines.append(f"X{port.lower()} vdda vbias {port.lower()} vdda unit_source m={weight(port)}")
    lines += [
        f"Vcas vcas 0 {VCAS_V[corner]}",
        f"Voutp ioutp 0 {OUTPUT_V}",
        f"Voutn ioutn 0 {OUTPUT_V}",
        f"Vclk clk 0 {CLOCK}",
        f"Vd d 0 pwl(0 {RUNS[run][0]} 0.1n {RUNS[run][0]} 0.3n {RUNS[run][1]})",
        f"Xdut {' '.join(nets)} {CELL}",
    ]
    # every master starts on D (QM follows D), every slave holding the S of the other level of D;
    # the dummies' D is on VSS and their slaves start as in the fall run
    low, high = ("0", "{vdd}") if run == "fall" else ("{vdd}", "0")
    for cell in gates.values():
        slot = cell["slot"]
        lines.append(f".nodeset v(xdut.{slot}s)={high} v(xdut.{slot}sb)={low} "
                     f"v(xdut.{slot}x1_qm)={low} v(xdut.{slot}x1_qmb)={high}")
    for high_node, low_node in dummies:
        lines.append(f".nodeset v(xdut.{high_node})={{vdd}} v(xdut.{low_node})=0")
    saved = ["v(clk)"] + [f"v(xdut.{node})" for _, nodes in clocks for node in nodes]
    for cell in gates.values():
        saved += [f"v(xdut.{cell['s']})", f"v(xdut.{cell['sb']})"]
    lines += [
        f".options reltol={reltol:g} method=gear",
        ".save " + " ".join(saved),
        ".control",
        "op",
        "rusage time totiter",
        f"tran 1p {STOP:g} 0 {max_step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves_{run}.txt " + " ".join(saved),
        "rusage netloadtime netpreptime netparsetime time totiter trantime tranpoints",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(path):
    """Time and the named columns of a wrdata file with one time scale."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    with path.open() as stream:
        names = stream.readline().split()
        if len(names) < 2 or names[0] != "time":
            raise BenchError(f"{path}: no header of vector names")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return time, {name.lower(): data[:, i] for i, name in enumerate(names) if i > 0}


def crossing(time, wave, level, start, stop, rising):
    """First time in [start, stop] where the wave passes level in the given sense, by
    linear interpolation."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise BenchError(f"no points between {start:g} and {stop:g} s")
    for i, j in zip(inside[:-1], inside[1:]):
        a, b = wave[i] - level, wave[j] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return time[i] + (time[j] - time[i]) * a / (a - b)
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} between {start:g} and {stop:g} s")


def spread(values):
    return max(values) - min(values)


def figures(runs, clock_names, cells, vdd):
    """clock_skew_ps, clock_edge_ps, cell_skew_ps and each weight's latch delay, from the runs
    {name: (time, waves)}, one for each direction of S.

    A latch's arrival is the mean over its clock inputs, and every input's edge counts.
    Arrivals and edges are taken at every latch on both clock edges of both runs, crossings of
    S and SB in both runs in every cell that has a tail; cell skew is counted from the clock
    pin's own edge, so that it holds the tree's delay as well as the latch's, and each latch
    delay from the latch's own arrival.
    """
    values = {}
    skews, edges, delays, first = [], [], [], []
    latch = {}
    for run, (time, waves) in sorted(runs.items()):
        arrival = {}
        for edge_time, sense in EDGES[run]:
            rising = sense == "rise"
            window = (edge_time, edge_time + WINDOW)
            times = {}
            for key, names in clock_names:
                inputs = []
                for name in names:
                    wave = waves[name]
                    inputs.append(crossing(time, wave, vdd / 2, *window, rising))
                    low = crossing(time, wave, 0.2 * vdd if rising else 0.8 * vdd, *window, rising)
                    high = crossing(time, wave, 0.8 * vdd if rising else 0.2 * vdd, *window, rising)
                    edges.append(high - low)
                times[key] = np.mean(inputs)
            arrival[edge_time] = times
            skews.append(spread(list(times.values())))
        first.append(np.mean(list(arrival[TRANSITION].values())))

        window = (TRANSITION, TRANSITION + WINDOW)
        for tail, (s_name, sb_name, key) in cells.items():
            difference = waves[s_name] - waves[sb_name]
            cross = crossing(time, difference, 0.0, *window, run == "rise")
            delays.append(cross - TRANSITION - RAMP / 2)
            if key not in arrival[TRANSITION]:
                raise BenchError(f"{tail}: its latch {key} has no clock input")
            latch.setdefault((weight(tail), run), []).append(cross - arrival[TRANSITION][key])
    values["clock_skew_ps"] = max(skews) * 1e12
    values["clock_edge_ps"] = max(edges) * 1e12
    values["clock_delay_ps"] = (np.mean(first) - TRANSITION - RAMP / 2) * 1e12
    if len(runs) == len(RUNS):
        values["cell_skew_ps"] = spread(delays) * 1e12
    for (w, sense), times in sorted(latch.items()):
        values[f"latch_{sense}_ps{w}"] = np.mean(times) * 1e12
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--analyse", type=Path, help="only read the wrdata files of an earlier run in this folder")
    parser.add_argument("--runs", nargs="+", choices=sorted(RUNS), default=sorted(RUNS),
                        help="the clock figures need one run, cell_skew both")
    args = parser.parse_args(argv)
    try:
        netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
        header = Path(os.environ.get("SIGNOFF_HEADER", ""))
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
        corner = os.environ.get("SIGNOFF_CORNER", "")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise BenchError("SIGNOFF_VDD is not set")
        if not netlist.is_file() or not header.is_file():
            raise BenchError(f"netlist {netlist} or header {header} missing")
        ports, devices = read_netlist(netlist.read_text())
        clocks, gates = probes(devices)
        tails = [port for port in ports if TAIL.match(port)]
        if sorted(gates) != sorted(t.lower() for t in tails):
            raise BenchError(f"switch gates found for {len(gates)} of {len(tails)} tails")
        dummies = dummy_slaves(devices)
        if len(dummies) + len(gates) != len(clocks):
            raise BenchError(f"{len(clocks)} latches for {len(gates)} cells and {len(dummies)} dummies")
        for run in args.runs if args.analyse is None else ():
            (work / f"switches_{run}.sp").write_text(deck(header, netlist, ports, clocks, gates, corner,
                                                           args.max_step, args.reltol, dummies, run))
            result = subprocess.run(["ngspice", "-b", f"switches_{run}.sp"], cwd=work, capture_output=True, text=True)
            print(result.stdout)
            print(result.stderr)
            if result.returncode != 0 or re.search(r"(?mi)^\s*error", result.stdout + result.stderr):
                raise BenchError(f"ngspice failed on the {run} run with status {result.returncode}")
        folder = args.analyse or work
        runs = {run: read_waves(folder / f"waves_{run}.txt") for run in args.runs}
        clock_names = [(latch, [f"v(xdut.{node})".lower() for node in nodes]) for latch, nodes in clocks]
        cells = {tail: (f"v(xdut.{cell['s']})".lower(), f"v(xdut.{cell['sb']})".lower(), cell["slot"])
                 for tail, cell in gates.items()}
        for _, waves in runs.values():
            for name in [n for _, names in clock_names for n in names] + [n for c in cells.values() for n in c[:2]]:
                if name not in waves:
                    raise BenchError(f"{name} was not written")
        values = figures(runs, clock_names, cells, vdd)
    except BenchError as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    print(f"latches = {len(clocks)}")
    print(f"cells = {len(cells)}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

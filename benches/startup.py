#!/usr/bin/env python3
"""Settle time of the full-scale current after power-down release, held against the hand model."""

import math

import numpy as np

from vbias import BenchError, cli, line_capacitance, load_table, read_operating_point, read_wiring, report, run_folder

RELEASE = 1.0e-6
BAND = 1e-3
# the aid adds three copies of the reference to its own, both in the sink and in the replica
AID = 4
AID_MIN = 20e-6
# PD's edge moves the supply current for some tens of ns, so the window's end is looked for after it
EDGE_GUARD = 0.05e-6
HANDOVER_SPAN = 0.5e-6
# the aided state is read over this span before the window ends
AIDED_SPAN = 0.1e-6


def read_waveforms(path):
    """Time, full-scale current and the tile's supply current from the deck's startup.txt."""
    data = load_table(path)
    if data.shape[1] != 4:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected time, ifs, time, itile")
    if len(data) < 3:
        raise BenchError(f"{path}: {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not a number")
    time, ifs, other, itile = data.T
    if not np.array_equal(time, other):
        raise BenchError(f"{path}: the two time columns differ")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not rise from row to row")
    if time[0] > RELEASE or time[-1] <= RELEASE:
        raise BenchError(f"{path}: {time[0]:g} to {time[-1]:g} s does not span the release at {RELEASE:g} s")
    return time, ifs, itile


def read_final(path):
    """The full-scale current of the deck's operating point with PD low, from final.txt."""
    data = load_table(path)
    if data.shape != (1, 2) or data[0, 0] != 0:
        raise BenchError(f"{path}: expected one line, index 0 and the current")
    final = float(data[0, 1])
    if not math.isfinite(final) or final <= 0:
        raise BenchError(f"{path}: the final full-scale current is {final:g} A")
    return final


def deviation(ifs, final):
    return ifs / final - 1


def settle_time(time, ifs, final):
    """Time after release of the last exit from the band around the operating point's current."""
    after = time >= RELEASE
    time, error = time[after], deviation(ifs, final)[after]
    outside = np.abs(error) > BAND
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        raise BenchError(f"the full-scale current is {100 * error[-1]:.3g} % off its final value at the end of the run")
    edge = math.copysign(BAND, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - RELEASE


def aid_window(time, itile):
    """Time after release at which the tile's supply current falls back past the aid's midpoint."""
    after = time >= RELEASE
    peak, final = float(itile[after].max()), float(itile[-1])
    if peak - final < AID_MIN:
        raise BenchError(f"no aid seen: the tile's supply current rises only {(peak - final) * 1e6:.3g} uA over its final value")
    middle = (peak + final) / 2
    falls = (time[1:] > RELEASE + EDGE_GUARD) & (itile[:-1] >= middle) & (itile[1:] < middle)
    if not falls.any():
        raise BenchError("the tile's supply current never falls past the aid's midpoint after the release edge")
    index = int(np.flatnonzero(falls)[0])
    fraction = (itile[index] - middle) / (itile[index] - itile[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]) - RELEASE


def handover_step(time, ifs, final, window):
    """Largest deviation from the final current, in %, within the span after the window's end."""
    start = RELEASE + window
    if time[-1] < start + HANDOVER_SPAN:
        raise BenchError("the run ends before the hand-over span")
    inside = (time >= start) & (time <= start + HANDOVER_SPAN)
    if not inside.any():
        raise BenchError("no sample within the hand-over span")
    return 100 * float(np.max(np.abs(deviation(ifs, final)[inside])))


def aided_offset(time, ifs, final, window):
    """Largest deviation from the final current, in %, over the span before the window's end."""
    end = RELEASE + window
    inside = (time >= end - AIDED_SPAN) & (time <= end)
    if not inside.any():
        raise BenchError("no sample within the span before the window's end")
    return 100 * float(np.max(np.abs(deviation(ifs, final)[inside])))


def hand_model(window, handover_pct, capacitance, point, offset_pct=0.0):
    """Slew, aided settling and the unaided tail of VBIAS, times in s and deviations in %."""
    headroom = point["vdda"] - point["vbias"]
    if headroom <= 0:
        raise BenchError(f"VBIAS ({point['vbias']:g} V) is not below VDDA ({point['vdda']:g} V)")
    gm = point["gm"]
    unaided = capacitance / gm
    aided = capacitance / (AID * gm)
    slew = capacitance * headroom / (AID * point["iref"])
    aided_settle = slew + aided * math.log(1 / BAND)

    # the aid ends before VBIAS has settled, so the step left at its end decides
    if aided_settle <= window:
        step = handover_pct
    elif window < slew:
        step = 100.0
    else:
        step = max(handover_pct, 100 * math.exp(-(window - slew) / aided))
    if step > 100 * BAND:
        settle = window + unaided * math.log(step / (100 * BAND))
    elif offset_pct > 100 * BAND:
        # the aided state itself lies outside the band, so the current can't settle before the aid ends
        settle = max(window, aided_settle)
    else:
        settle = aided_settle
    return {"settle": settle, "unaided": unaided, "aided": aided, "slew": slew, "aided_settle": aided_settle}


def figures(time, ifs, itile, final, capacitance, point):
    settle = settle_time(time, ifs, final)
    window = aid_window(time, itile)
    handover = handover_step(time, ifs, final, window)
    offset = aided_offset(time, ifs, final, window)
    model = hand_model(window, handover, capacitance, point, offset)
    return {
        "ifs_ma": final * 1e3,
        "settle_us": settle * 1e6,
        "window_us": window * 1e6,
        "handover_pct": handover,
        "aided_offset_pct": offset,
        "settle_model_us": model["settle"] * 1e6,
        "settle_ratio": settle / model["settle"],
        "tau_us": model["unaided"] * 1e6,
        "slew_us": model["slew"] * 1e6,
    }


def main():
    folder = run_folder()
    time, ifs, itile = read_waveforms(folder / "startup.txt")
    final = read_final(folder / "final.txt")
    point = read_operating_point(folder / "vbias.txt")
    capacitance = line_capacitance(read_wiring(folder), point)
    report(figures(time, ifs, itile, final, capacitance, point))


if __name__ == "__main__":
    cli(main, "startup")

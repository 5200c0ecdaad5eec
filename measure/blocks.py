import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mac import TraceError, column, read_table  # noqa: E402,F401

NANO = 1e-9


def crossings(table, name, level, rising):
    """Times at which a trace passes level, linearly interpolated, in order."""
    time, signal = table["time"], column(table, name)
    above = signal > level
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        if above[i + 1] == rising:
            fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
            found.append(float(time[i] + fraction * (time[i + 1] - time[i])))
    return found


def edges(table, name, level, rising, count):
    found = crossings(table, name, level, rising)
    if len(found) < count:
        raise TraceError(f"{name} passes {level:.3g} V {'up' if rising else 'down'} {len(found)} times, not {count}")
    return found


def at(table, name, moment):
    time = table["time"]
    if not time[0] <= moment <= time[-1]:
        raise TraceError(f"{moment:.4g} s lies outside the trace")
    return float(np.interp(moment, time, column(table, name)))


def integral(table, name, start, end):
    """Trapezoidal integral of a trace from start to end, both interpolated."""
    time, signal = table["time"], column(table, name)
    if not time[0] <= start < end <= time[-1]:
        raise TraceError(f"window {start:.4g} to {end:.4g} s lies outside the trace")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def high(table, name):
    return float(np.max(column(table, name)))


def unit_bench(table, units=5, shares=3):
    """Node voltages around each share, and charges at the column share and the line step.

    Each share is read where the DAC nodes have left their select phase and not yet joined the
    accumulation node, and after it once every share switch has opened again.
    """
    logic = high(table, "charge_p")
    boost = high(table, "share_b")
    select_start = edges(table, "charge_p", 0.5 * logic, True, shares)
    select_end = edges(table, "charge_p", 0.5 * logic, False, shares)
    share_on_n = edges(table, "share_b", 0.1 * boost, True, shares)
    share_on_p = edges(table, "share_n", 0.9 * logic, False, shares)
    share_off_n = edges(table, "share_b", 0.1 * boost, False, shares)
    # share_n also rises once as the supply comes up
    share_off_p = [t for t in crossings(table, "share_n", 0.9 * logic, True) if t > share_on_p[0]]
    if len(share_off_p) < shares:
        raise TraceError(f"share_n rises {len(share_off_p)} times after the first share, not {shares}")
    column_on = edges(table, "column_b", 0.1 * boost, True, 1)[0]
    line = column(table, "line")
    line_low, line_high = float(line[np.searchsorted(table["time"], column_on)]), float(line[-1])
    if not line_high > line_low:
        raise TraceError("the line never steps up")
    step = edges(table, "line", 0.5 * (line_low + line_high), True, 1)[0]

    found = {"line": line_low, "line_step": line_high - line_low,
             "vcm": at(table, "vcm", column_on - 0.1 * NANO), "units": []}
    for u in range(units):
        before = [0.5 * (select_end[p] + min(share_on_n[p], share_on_p[p])) for p in range(shares)]
        after = [max(share_off_n[p], share_off_p[p]) + 0.5 * NANO for p in range(shares)]
        unit = {
            "reset": at(table, f"xacc{u}.acc", select_start[0]),
            "dac1": [at(table, f"d1_{u}", t) for t in before],
            "dac2": [at(table, f"d2_{u}", t) for t in before],
            "acc": [at(table, f"xacc{u}.acc", t) for t in after],
            "column": at(table, f"xacc{u}.acc", column_on - 0.1 * NANO),
            "pushed": integral(table, f"i(vprobe{u})", column_on - 0.2 * NANO, step - 0.1 * NANO),
            "load": -integral(table, f"i(vprobe{u})", step - 0.1 * NANO, float(table["time"][-1])) / (line_high - line_low),
        }
        found["units"].append(unit)
    return found


def fit_shares(units):
    """Least-squares a1, a2 and offset of acc' = acc + a1 (v1 - acc) + a2 (v2 - acc) + offset."""
    rows, targets = [], []
    for unit in units:
        previous = unit["reset"]
        for v1, v2, acc in zip(unit["dac1"], unit["dac2"], unit["acc"]):
            rows.append([v1 - previous, v2 - previous, 1.0])
            targets.append(acc - previous)
            previous = acc
    rows, targets = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    residual = float(np.sqrt(np.mean((rows @ solution - targets) ** 2)))
    return float(solution[0]), float(solution[1]), float(solution[2]), residual


def fit_column(units, line):
    """Slope (F) and intercept (C) of the pushed charge against the accumulation node over the line."""
    swing = np.array([unit["column"] - line for unit in units])
    pushed = np.array([unit["pushed"] for unit in units])
    if np.ptp(swing) <= 0:
        raise TraceError("the units leave no spread of accumulation voltages to fit")
    slope, intercept = np.polyfit(swing, pushed, 1)
    return float(slope), float(intercept)


def readout_bench(table, groups=6):
    """Charge of the half-LSB unit and of each group, and the top plate's capacitance.

    The half-LSB unit moves up first, then bits 0 to 4 are set and bit 5 is cleared, each in its
    own step, and last the line steps up.
    """
    logic = high(table, "dac5")
    moves = [edges(table, "dummy", 0.5 * logic, True, 1)[0]]
    moves += [edges(table, f"dac{k}", 0.5 * logic, True, 1)[0] for k in range(groups - 1)]
    moves += [edges(table, f"dac{groups - 1}", 0.5 * logic, False, 1)[0]]
    line = column(table, "line")
    line_low, line_high = float(line[np.searchsorted(table["time"], moves[-1])]), float(line[-1])
    if not line_high > line_low:
        raise TraceError("the line never steps up")
    moves.append(edges(table, "line", 0.5 * (line_low + line_high), True, 1)[0])
    if np.any(np.diff(moves) <= 0):
        raise TraceError("the readout steps are out of order")
    windows = [(start - 0.1 * NANO, end - 0.1 * NANO) for start, end in zip(moves, moves[1:])]
    pushed = [integral(table, "i(vprobe)", *window) for window in windows]
    groups_taken = np.array([-q for q in pushed[1:groups]] + [pushed[groups]])
    end = float(table["time"][-1])
    return {
        "half": pushed[0],
        "groups": groups_taken,
        "top": -integral(table, "i(vprobe)", moves[-1] - 0.1 * NANO, end) / (line_high - line_low),
        "reference": at(table, "vrefp", moves[0]) - at(table, "vcm", moves[0]),
    }


def comparator_bench(flat, stepped, read_after=1.8 * NANO):
    """Preamp gain at read_after past the input step, and the input's capacitance, step run less flat run."""
    start = edges(stepped, "autozero", 0.5 * high(stepped, "autozero"), False, 1)[0]
    difference = {name: column(stepped, name) - np.interp(stepped["time"], flat["time"], column(flat, name))
                  for name in ("inp", "xcomparator.amp_p", "xcomparator.amp_n", "i(vprobe)")}
    table = {"time": stepped["time"], **difference}
    final = float(difference["inp"][-1])
    if abs(final) <= 0:
        raise TraceError("the input never steps")
    step = edges(table, "inp", 0.5 * final, final > 0, 1)[0]
    if step <= start:
        raise TraceError("the input steps before the auto-zero opens")
    moment = step + read_after
    table["output"] = difference["xcomparator.amp_p"] - difference["xcomparator.amp_n"]
    moved = at(table, "inp", moment)
    return {
        "gain": at(table, "output", moment) / moved,
        "input": integral(table, "i(vprobe)", step - 0.2 * NANO, moment) / moved,
    }


NOISE = re.compile(r"^(line|unit)_noise_v\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def noise_log(text):
    """{'line': V rms, 'unit': V rms} from the echoed integrated output noise."""
    found = {name: float(value) for name, value in NOISE.findall(text)}
    if set(found) != {"line", "unit"} or not all(np.isfinite(v) and v > 0 for v in found.values()):
        raise TraceError(f"the noise log gives {found or 'nothing'}, not both integrated noises")
    return found


def column_bench(table, span):
    """Column gain of the transistors in codes per product unit, from the line before each search.

    The first operation's search takes bit 5 and sets bit 4, which moves the line down by group 4;
    the second's clears bit 5 and sets bit 4, up by group 5 less group 4. Their difference is group 5,
    32 LSB, and cancels any drift of the line over the cycle.
    """
    logic = high(table, "dummy")
    search = edges(table, "dummy", 0.5 * logic, True, 2)
    latch = edges(table, "latch", 0.5 * high(table, "latch"), True, 8)
    before = 0.15 * NANO
    line_plus = at(table, "line", search[0] - before)
    line_minus = at(table, "line", search[1] - before)
    step_first = at(table, "line", latch[1] - before) - at(table, "line", latch[0] - before)
    step_second = at(table, "line", latch[7] - before) - at(table, "line", latch[6] - before)
    if not step_first < 0 < step_second:
        raise TraceError(f"the searches stepped by {step_first:.4g} and {step_second:.4g} V, not down then up")
    lsb = (step_second - step_first) / 32
    return {"line_plus": line_plus, "line_minus": line_minus, "lsb": lsb,
            "gain": (line_plus - line_minus) / span / lsb}

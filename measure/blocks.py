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


def edges(table, name, level, rising, count, after=-np.inf):
    """The first count crossings after a given time."""
    found = [t for t in crossings(table, name, level, rising) if t > after]
    if len(found) < count:
        raise TraceError(f"{name} passes {level:.3g} V {'up' if rising else 'down'} {len(found)} times, not {count}")
    return found


def at(table, name, moment):
    time = table["time"]
    if not time[0] <= moment <= time[-1]:
        raise TraceError(f"{moment:.4g} s lies outside the trace")
    return float(np.interp(moment, time, column(table, name)))


# the testbenches' charge meters integrate a probe's current on 1 pF
METER = 1e-12


def moved(table, name, start, end):
    """Charge through a probe between two times, from its charge meter's trace."""
    return (at(table, name, end) - at(table, name, start)) * METER


def high(table, name):
    return float(np.max(column(table, name)))


def unit_bench(table, units=5, shares=3):
    """Node voltages around each share, and charges at the column share and the line step.

    Each share is read where the DAC nodes have left their select phase and not yet joined the
    accumulation node, and after it once every share switch has opened again.
    """
    logic = high(table, "charge_p")
    boost = high(table, "share_b")
    # the boosted lines and share_n also move as the supplies come up, before the first select
    select_start = edges(table, "charge_p", 0.5 * logic, True, shares)
    first = select_start[0]
    select_end = edges(table, "charge_p", 0.5 * logic, False, shares, first)
    share_on_n = edges(table, "share_b", 0.1 * boost, True, shares, first)
    share_on_p = edges(table, "share_n", 0.9 * logic, False, shares, first)
    share_off_n = edges(table, "share_b", 0.1 * boost, False, shares, first)
    share_off_p = edges(table, "share_n", 0.9 * logic, True, shares, first)
    column_on = min(edges(table, "column_b", 0.1 * boost, True, 1, first)[0],
                    edges(table, "column_n", 0.9 * logic, False, 1, first)[0])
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
            "pushed": moved(table, f"meter{u}", column_on - 0.2 * NANO, step - 0.1 * NANO),
            "load": -moved(table, f"meter{u}", step - 0.1 * NANO, float(table["time"][-1])) / (line_high - line_low),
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
    pushed = [moved(table, "meter", *window) for window in windows]
    groups_taken = np.array([-q for q in pushed[1:groups]] + [pushed[groups]])
    end = float(table["time"][-1])
    return {
        "half": pushed[0],
        "groups": groups_taken,
        "top": -moved(table, "meter", moves[-1] - 0.1 * NANO, end) / (line_high - line_low),
        "reference": at(table, "vrefp", moves[0]) - at(table, "vcm", moves[0]),
    }


def comparator_bench(flat, stepped, read_after=1.8 * NANO):
    """Preamp gain at read_after past the input step, and the input's capacitance, step run less flat run."""
    start = edges(stepped, "autozero", 0.5 * high(stepped, "autozero"), False, 1)[0]
    difference = {name: column(stepped, name) - np.interp(stepped["time"], flat["time"], column(flat, name))
                  for name in ("inp", "xcomparator.amp_p", "xcomparator.amp_n", "meter")}
    table = {"time": stepped["time"], **difference}
    final = float(difference["inp"][-1])
    if abs(final) <= 0:
        raise TraceError("the input never steps")
    step = edges(table, "inp", 0.5 * final, final > 0, 1)[0]
    if step <= start:
        raise TraceError("the input steps before the auto-zero opens")
    moment = step + read_after
    table["output"] = difference["xcomparator.amp_p"] - difference["xcomparator.amp_n"]
    swing = at(table, "inp", moment)
    return {
        "gain": at(table, "output", moment) / swing,
        "input": moved(table, "meter", step - 0.2 * NANO, moment) / swing,
    }


NOISE = re.compile(r"^(line|unit)_noise_v\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def noise_log(text):
    """{'line': V rms, 'unit': V rms} from the echoed integrated output noise."""
    found = {name: float(value) for name, value in NOISE.findall(text)}
    if set(found) != {"line", "unit"} or not all(np.isfinite(v) and v > 0 for v in found.values()):
        raise TraceError(f"the noise log gives {found or 'nothing'}, not both integrated noises")
    return found


def mean(table, name, start, end):
    """Time average of a trace from start to end."""
    time, signal = table["time"], column(table, name)
    if not time[0] <= start < end <= time[-1]:
        raise TraceError(f"window {start:.4g} to {end:.4g} s lies outside the trace")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (end - start))


def trial_code(table, moment, bits=6):
    """The SAR's trial code on the controller's dac lines at a moment."""
    level = 0.5 * high(table, "dac5")
    return sum(int(at(table, f"dac{k}", moment) > level) << k for k in range(bits))


def column_bench(table, span, ripple=2 * NANO, settle=1 * NANO, cycles=3):
    """Analog codes of the two operations and the column gain of the transistors between them.

    The line is read near the end of each search, a few cycles after its start, where it lies within
    a few LSB of VCM and the comparator's input is still linear: as its mean over one period of the
    references' ripple (half a clock cycle), from settle after the cycle's start, against the trial
    code of that cycle. The LSB on the line is the change over the next cycle of the first search
    divided by its change of code. The analog code is then the trial code plus the line in LSB,
    less the half LSB of the rounding unit.
    """
    search = edges(table, "dummy", 0.5 * high(table, "dummy"), True, 2)
    latch = edges(table, "latch", 0.5 * high(table, "latch"), True, 2)
    cycle = latch[1] - latch[0]

    def reading(start):
        return trial_code(table, start + settle), mean(table, "line", start + settle, start + settle + ripple)

    codes, lines = zip(*(reading(t + cycles * cycle) for t in search))
    next_code, next_line = reading(search[0] + (cycles + 1) * cycle)
    if next_code == codes[0]:
        raise TraceError("the first search kept its code over the cycle that gives the LSB")
    lsb = (lines[0] - next_line) / (next_code - codes[0])
    if not lsb > 0:
        raise TraceError(f"the line moved by {next_line - lines[0]:.4g} V for a code step of {next_code - codes[0]}")
    analog = [code + line / lsb - 0.5 for code, line in zip(codes, lines)]
    return {"analog_plus": analog[0], "analog_minus": analog[1], "lsb": lsb,
            "gain": (analog[0] - analog[1]) / span,
            "rail": at(table, "xcolumn.xlines.vbst", search[0])}

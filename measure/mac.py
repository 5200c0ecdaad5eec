#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import controller_power  # noqa: E402
import ngspice  # noqa: E402
import vectors  # noqa: E402

UNITS = 8
BITS = 3
CODE_BITS = 6
# The power row holds at typical and 250 MHz only, so only there is the routed controller
# simulated and power_mw printed; elsewhere the mac deck's column_power_mw stands alone.
POWER_CORNER = "tt"
POWER_FCLK_MHZ = 250.0
CYCLES = 16
# the clock found from the valid strobes must be the one named to this, relative
CLOCK_AGREEMENT = 0.01


class TraceError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by plain node name."""
    if not os.path.exists(path):
        raise TraceError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TraceError(f"{path}: {error}") from None
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    if not names or names[0] != "time" or data.shape[0] < 2 or data.shape[1] != len(names):
        raise TraceError(f"{path} has no time column or no rows")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise TraceError(f"{path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise TraceError(f"the trace has no {name}")
    return table[name]


def pulses(time, signal, threshold):
    """(start, end) of every interval in which signal is above threshold, in order."""
    high = signal > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = [time[i + 1] for i in edges if not high[i]]
    ends = [time[i + 1] for i in edges if high[i]]
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def level(table):
    """Logic threshold: half the high level of the valid strobe."""
    return 0.5 * float(np.max(column(table, "valid")))


def codes(table):
    """The code on code5..code0 in the middle of each valid pulse."""
    time, threshold = table["time"], level(table)
    found = []
    for start, end in pulses(time, column(table, "valid"), threshold):
        middle = 0.5 * (start + end)
        bits = [np.interp(middle, time, column(table, f"code{k}")) > threshold for k in range(CODE_BITS)]
        found.append(sum(int(bit) << k for k, bit in enumerate(bits)))
    return found


def count_pulses(table, name):
    return len(pulses(table["time"], column(table, name), level(table)))


def worst_error(found, ideal):
    if len(found) != len(ideal):
        raise TraceError(f"{len(found)} codes for {len(ideal)} operations")
    return max(abs(a - b) for a, b in zip(found, ideal))


def flipped_bits(table, guard=1e-9):
    """Bits whose stored value differs from the last value written, at the end of each operation.

    The end of an operation is the middle of its valid pulse. A sample within guard of a write
    pulse is skipped, and a bit never written yet is not judged.
    """
    time, threshold = table["time"], level(table)
    writes = pulses(time, column(table, "wwl"), threshold)
    flips = 0
    for start, end in pulses(time, column(table, "valid"), threshold):
        middle = 0.5 * (start + end)
        done = [w for w in writes if w[1] + guard < middle]
        if not done or any(w[0] - guard <= middle <= w[1] + guard for w in writes):
            continue
        written_at = done[-1][1] - guard
        for n in range(UNITS):
            for k in range(BITS):
                index = BITS * n + k
                wrote = np.interp(written_at, time, column(table, f"wbl{index}")) > threshold
                stored = np.interp(middle, time, column(table, f"q{n}_{k}")) > threshold
                flips += int(wrote != stored)
    return flips


def clock_mhz(environ, deck=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "mac.sp")):
    """The run's clock: the signoff parameter fclk_mhz where a row sets it, else the deck's own."""
    if "SIGNOFF_FCLK_MHZ" in environ:
        try:
            return float(environ["SIGNOFF_FCLK_MHZ"])
        except ValueError:
            raise TraceError(f"SIGNOFF_FCLK_MHZ = {environ['SIGNOFF_FCLK_MHZ']} is not a number") from None
    with open(deck) as handle:
        found = re.findall(r"(?im)^\.param\s+fclk_mhz\s*=\s*([0-9.]+)\s*$", handle.read())
    if len(found) != 1:
        raise TraceError(f"{deck} gives fclk_mhz {len(found)} times, not once")
    return float(found[0])


def strobe_mhz(table):
    """The clock seen in the trace: valid rises once an operation of CYCLES cycles."""
    rises = [start for start, _ in pulses(table["time"], column(table, "valid"), level(table))]
    if len(rises) < 2:
        raise TraceError("fewer than two valid pulses to time the clock by")
    return CYCLES / float(np.median(np.diff(rises))) / 1e6


def power_run(environ):
    """True at the power row's corner and clock, where the controller is simulated."""
    if "SIGNOFF_CORNER" not in environ:
        raise TraceError("SIGNOFF_CORNER is not set; run the bench with signoff sim")
    return environ["SIGNOFF_CORNER"] == POWER_CORNER and clock_mhz(environ) == POWER_FCLK_MHZ


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    arguments = argv[1:]
    with_controller = "--controller-power" in arguments
    arguments = [a for a in arguments if a != "--controller-power"]
    cases = arguments[0] if arguments else "tests/cases/mac_vectors.csv"
    table = read_table(os.path.join(folder, "mac.txt"))
    ideal = [vectors.ideal_code(vectors.product(w, x)) for _, w, x in vectors.read_cases(cases)]
    found = codes(table)
    for i, (a, b) in enumerate(zip(found, ideal)):
        print(f"code_{i} = {a}")
        print(f"ideal_{i} = {b}")
    print(f"operations = {len(found)}")
    print(f"worst_error_lsb = {worst_error(found, ideal)}")
    print(f"flipped_bits = {flipped_bits(table)}")
    print(f"undecided = {count_pulses(table, 'undecided')}")
    if with_controller:
        fclk = clock_mhz(os.environ)
        seen = strobe_mhz(table)
        if abs(seen / fclk - 1) > CLOCK_AGREEMENT:
            raise TraceError(f"the trace runs at {seen:.4g} MHz, not the {fclk:.4g} MHz of the run")
        if power_run(os.environ):
            column_mw = controller_power.column_power(os.path.join(folder, "run.log"))
            controller = controller_power.run(folder, table, found, read_table, codes)
            for name, value in controller.items():
                print(f"{name} = {value:.6g}")
            print(f"power_mw = {column_mw + controller['controller_power_mw']:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TraceError, vectors.CaseError, controller_power.ControllerError, ngspice.SimulationError,
            OSError) as error:
        sys.exit(f"mac.py: {error}")

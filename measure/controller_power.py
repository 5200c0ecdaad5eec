"""The routed controller's power on transistors, after a mac run at typical and 250 MHz.

measure/mac.py calls run() in the mac run's folder. It writes the column's decision line from
mac.txt as a PWL source, moved earlier by the difference between the two decks' reset lengths,
composes benches/controller_power.sp behind the mac run's own corner header with the kit's cells
and the routed netlist (build/controller/controller.spice, from measure/routed.py), runs ngspice,
checks that the controller returned the mac run's codes, and returns its power.
"""
import os
import re
from pathlib import Path

import numpy as np

import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "controller_power.sp"
MAC_DECK = ROOT / "benches" / "mac.sp"
NETLIST = ROOT / "build" / "controller" / "controller.spice"
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
# a decision sample is kept where the line moved by more than this since the last kept one
DECISION_STEP_V = 1e-4
# every figure comes from a measure, so a failed one fails the run too
FAILURE = re.compile(ngspice.FAILURE.pattern + r"|measure .* failed|failed!", re.M | re.I)
FIGURES = ("controller_core_mw", "controller_clock_buffer_mw", "operations_measured")


class ControllerError(RuntimeError):
    pass


def parameter(text, name, where):
    """A deck's .param NAME=NUMBER, given once."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
    if len(found) != 1:
        raise ControllerError(f"{where}: .param {name} is given {len(found)} times, not once")
    return float(found[0])


def header(run_deck):
    """The corner's lines of a signoff run deck: after its title, up to the cells."""
    path = Path(run_deck)
    if not path.is_file():
        raise ControllerError(f"{path} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            corner = lines[1:index]
            if not any(line.lower().startswith(".lib") for line in corner) or \
                    not any(line.lower().startswith(".temp") for line in corner):
                raise ControllerError(f"{path}: no model library or temperature before its cells")
            return corner
    raise ControllerError(f"{path}: no '.include cells.spice' line")


def decision_source(time, level, shift):
    """A PWL voltage source for the decision line, shift seconds earlier, from zero time on.

    A sample is kept where the line has moved by more than DECISION_STEP_V since the last kept
    one, together with the sample before it, so flat stretches keep their ends only.
    """
    time, level = np.asarray(time, float), np.asarray(level, float)
    moved = time - shift
    if moved[-1] <= 0:
        raise ControllerError("the decision trace ends before the controller deck starts")
    keep = [0]
    for i in range(1, len(moved)):
        if abs(level[i] - level[keep[-1]]) > DECISION_STEP_V:
            if keep[-1] != i - 1:
                keep.append(i - 1)
            keep.append(i)
    if keep[-1] != len(moved) - 1:
        keep.append(len(moved) - 1)
    points = [(0.0, float(np.interp(0.0, moved, level)))]
    points += [(moved[i], level[i]) for i in keep if moved[i] > 0]
    pairs = [f"{t:.6e} {v:.6f}" for t, v in points]
    lines = ["vdecision decision 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def instance_nodes(text, name):
    """The nodes of the deck's instance line of subcircuit name, without the instance."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == name:
            return [w.lower() for w in words[1:-1]]
    raise ControllerError(f"the deck has no instance of {name}")


def subcircuit_pins(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", joined)
    if match is None:
        raise ControllerError(f"the netlist has no subcircuit {name}")
    return [w.lower() for w in match[1].split() if "=" not in w]


def check_pins(deck_text, netlist_text):
    """The deck's controller instance must name the subcircuit's pins, supplies apart, in order."""
    nodes, pins = instance_nodes(deck_text, "controller"), subcircuit_pins(netlist_text, "controller")
    if len(nodes) != len(pins) or nodes[2:] != pins[2:] or [p.lower() for p in pins[:2]] != ["vdd", "vss"]:
        for index, (node, pin) in enumerate(zip(nodes, pins)):
            if index >= 2 and node != pin:
                raise ControllerError(f"controller pin {index} is {pin} in the netlist but {node} in the deck")
        raise ControllerError(f"the deck gives the controller {len(nodes)} nodes for {len(pins)} pins")


def compose(folder, corner_lines, pdk_root):
    """The controller deck as run: title, the mac run's corner, kit cells, netlist, then the body."""
    for path in (DECK, NETLIST):
        if not path.is_file():
            raise ControllerError(f"{path} is missing; run make all")
    kit = Path(pdk_root) / KIT_CELLS
    if not kit.is_file():
        raise ControllerError(f"{kit} is missing")
    deck = DECK.read_text()
    check_pins(deck, NETLIST.read_text())
    lines = deck.replace("$ROOT", str(ROOT)).splitlines()
    body = "\n".join(lines[1:])
    body = ngspice.link_images(body, folder)
    text = "\n".join([lines[0], *corner_lines, f".include {kit}", f".include {NETLIST}", body, ""])
    path = Path(folder) / "controller_power.sp"
    path.write_text(text)
    return path


def figures(text):
    """The deck's printed figures, in mW."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise ControllerError(f"the controller log prints {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ControllerError(f"{name} = {values[0]} is not a number") from None
        if not np.isfinite(found[name]) or found[name] <= 0:
            raise ControllerError(f"{name} = {values[0]}")
    return found


def column_power(run_log):
    """The column's power that the mac deck printed, in mW."""
    path = Path(run_log)
    if not path.is_file():
        raise ControllerError(f"{path} is missing")
    values = re.findall(r"(?m)^column_power_mw\s*=\s*(\S+)\s*$", path.read_text())
    if len(values) != 1:
        raise ControllerError(f"{path} prints column_power_mw {len(values)} times, not once")
    value = float(values[0])
    if not np.isfinite(value) or value <= 0:
        raise ControllerError(f"column_power_mw = {values[0]}")
    return value


def run(folder, table, codes, read_table, find_codes, environ=os.environ):
    """Simulate the controller after the mac run in folder, whose trace is table and codes codes.

    Returns the figures to print, in mW and seconds.
    """
    pdk_root = environ.get("PDK_ROOT")
    if not pdk_root:
        raise ControllerError("PDK_ROOT is not set")
    deck_text, mac_text = DECK.read_text(), MAC_DECK.read_text()
    period = 1e-6 / parameter(deck_text, "fclk_mhz", DECK)
    if parameter(mac_text, "fclk_mhz", MAC_DECK) != parameter(deck_text, "fclk_mhz", DECK):
        raise ControllerError("the controller deck and the mac deck have different clocks")
    shift = (parameter(mac_text, "reset_cycles", MAC_DECK) - parameter(deck_text, "reset_cycles", DECK)) * period
    if "decision" not in table:
        raise ControllerError("the mac trace has no decision line")
    Path(folder, "decision.spice").write_text(decision_source(table["time"], table["decision"], shift))
    deck = compose(folder, header(Path(folder) / "run.sp"), pdk_root)
    log, seconds = ngspice.simulate(deck, folder, FAILURE)
    found = figures(log)
    measured = int(found["operations_measured"])
    returned = find_codes(read_table(Path(folder) / "controller.txt"))
    if measured < 1 or returned[:measured] != codes[:measured] or len(returned) < measured:
        raise ControllerError(f"the routed controller returned codes {returned} where the column returned "
                              f"{codes[:measured]}")
    core, clock = found["controller_core_mw"], found["controller_clock_buffer_mw"]
    return {"controller_power_mw": core + clock, "controller_core_mw": core,
            "controller_clock_buffer_mw": clock, "controller_operations": measured,
            "controller_cpu_s": seconds}

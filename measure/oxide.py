#!/usr/bin/env python3
import os
import sys

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINAL_PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))


class OxideError(ValueError):
    pass


def read_raw(path):
    """Real vectors of an ngspice binary raw file, by lower-case name."""
    if not os.path.exists(path):
        raise OxideError(f"{path} is missing")
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise OxideError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
        names = [header[start + i].split()[1].lower() for i in range(count)]
    except (KeyError, ValueError, IndexError):
        raise OxideError(f"{path} has no readable variable list") from None
    if "complex" in fields.get("Flags", ""):
        raise OxideError(f"{path} holds complex data")
    body = data[marker + 8:]
    if len(body) < 8 * count * points or points < 2:
        raise OxideError(f"{path} is cut short")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """Subcircuit name -> (ports, body lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise OxideError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise OxideError(f"subckt {current[0]} has no .ends")
    return subckts


def instance(line):
    """Name, nodes and model of an X line."""
    words = [w for w in line.split() if "=" not in w]
    return words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()


def flatten(lines, subckts, prefix="", mapping=None):
    """Every MOS under the given lines as (hierarchical name, [drain, gate, source] nets)."""
    mapping = mapping or {}
    devices = []
    for line in lines:
        if not line[0] in "xX":
            continue
        name, nodes, model = instance(line)
        nets = [mapping.get(n, n if n in ("0", "gnd") else prefix + n) for n in nodes]
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise OxideError(f"{prefix}{name} has {len(nets)} terminals")
            devices.append((prefix + name + "#" + model, nets[:3]))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nets):
                raise OxideError(f"{prefix}{name} gives {len(nets)} nodes to {model} of {len(ports)} ports")
            devices += flatten(body, subckts, prefix + name + ".", dict(zip(ports, nets)))
    return devices


def voltage(waves, net):
    if net in ("0", "gnd"):
        return 0.0
    key = f"v({net})"
    if key in waves:
        return waves[key]
    if net in waves:
        return waves[net]
    raise OxideError(f"no waveform for {net}")


def stress(devices, waves):
    """Largest |V| across gate-source, gate-drain and drain-source of each device, worst first."""
    rows = []
    for name, nets in devices:
        levels = [voltage(waves, net) for net in nets]
        for pair, a, b in TERMINAL_PAIRS:
            rows.append((float(np.max(np.abs(np.asarray(levels[a] - levels[b])))), name, pair))
    if not rows:
        raise OxideError("no device to measure")
    rows.sort(reverse=True)
    return rows


def boosted_nets(devices, source, supplies, gates):
    """Nets reached from the boosted rail through device channels.

    The walk stops at supplies and references, and at the far side of an NMOS
    whose gate is one of the given gates or a driver's cascode bias,
    which bounds that side below the supply.
    """
    reached = {source}
    changed = True
    while changed:
        changed = False
        for name, (drain, gate, sink) in devices:
            for near, far in ((drain, sink), (sink, drain)):
                if near not in reached or far in reached or far in supplies:
                    continue
                if (gate in gates or gate.endswith(".cascode")) and "nmos" in name.split("#")[-1]:
                    continue
                reached.add(far)
                changed = True
    return reached


def on_boosted(devices, nets):
    """Devices with any terminal on one of the nets."""
    return [(name, terminals) for name, terminals in devices if set(terminals) & nets]


def main(folder, tops):
    deck = open(os.path.join(folder, "run.sp")).read()
    cells = open(os.path.join(folder, "cells.spice")).read()
    subckts = parse_subckts(cells + "\n" + deck)
    top = [line for line in logical_lines(deck) if line[0] in "xX" and
           (instance(line)[2] in tops or instance(line)[2] in MOS_MODELS)]
    devices = flatten(top, subckts)
    waves = read_raw(os.path.join(folder, "oxide.raw"))
    rows = stress(devices, waves)
    for value, name, pair in rows[:4]:
        print(f"any device: {name} {pair} {value:.4f} V")
    supplies = {"0", "vddd", "vdda", "vrefn", "vrefp", "vcm", "xrail.refp", "xrail.cm", "switch"}
    nets = boosted_nets(devices, "vbst", supplies, {"vddd", "vdda"})
    chosen = on_boosted(devices, nets)
    boosted_rows = stress(chosen, waves)
    for value, name, pair in boosted_rows[:8]:
        print(f"on a boosted node: {name} {pair} {value:.4f} V")
    print(f"devices = {len(devices)}")
    print(f"boosted_devices = {len(chosen)}")
    print(f"max_all_v = {rows[0][0]:.4f}")
    print(f"max_v = {boosted_rows[0][0]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"], ("boost_rail", "boost_driver"))
    except (OxideError, OSError, KeyError) as error:
        print(f"oxide: {error}", file=sys.stderr)
        sys.exit(1)

"""Draw an xschem leaf from a device list: one horizontal track a net, every pin wired to its track."""
import sys

from kit import HEADER, MOS_FORMAT, junction

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"
PITCH = 200
TRACK = 20


def mos(name, kind, d, g, s, b, w, reason, l=0.13):
    return dict(name=name, kind=kind, pins=dict(D=d, G=g, S=s, B=b), w=w, l=l, reason=reason)


def cap(name, kind, top, bottom, reason, w=None, c=None):
    return dict(name=name, kind=kind, pins=dict(c0=top, c1=bottom), w=w, c=c, reason=reason)



def pin_offsets(device):
    if device["kind"] in ("nmos", "pmos"):
        top, bottom = ("D", "S") if device["kind"] == "nmos" else ("S", "D")
        return {"G": (-20, 0, "left"), top: (20, -30, "up"), bottom: (20, 30, "down"), "B": (20, 0, "right")}
    return {"c0": (0, -30, "up"), "c1": (0, 30, "down")}


def draw(ports, inputs, devices, supply_high="vdd", supply_low="vss", note="", references=()):
    lines = list(HEADER)
    outputs = [net for net in ports if net not in inputs and net not in (supply_high, supply_low)
               and net not in references]
    signal_nets = []
    for device in devices:
        for net in device["pins"].values():
            if net not in signal_nets and net not in (supply_high, supply_low):
                signal_nets.append(net)
    signal_nets.sort(key=lambda net: (net not in inputs and net not in references, net in outputs))
    track_y = {net: -100 - TRACK * i for i, net in enumerate(signal_nets)}
    track_y[supply_high] = -100 - TRACK * (len(signal_nets) + 1)
    track_y[supply_low] = 160
    taps = {net: [] for net in track_y}
    wires = []

    for i, device in enumerate(devices):
        x = PITCH * (i + 1)
        for pin, (dx, dy, side) in pin_offsets(device).items():
            net = device["pins"][pin]
            px, py = x + dx, dy
            y = track_y[net]
            if side == "left":
                wires.append((px, py, px - 20, py))
                px -= 20
            elif side == "right":
                wires.append((px, py, px + 20, py))
                px += 20
            elif (side == "down") != (y > py):
                # a bottom pin to a track above, or a top pin to the low rail, jogs clear of the device
                step = 20 if side == "down" else -20
                wires.append((px, py, px, py + step))
                wires.append((px, py + step, px + 40, py + step))
                px, py = px + 40, py + step
            wires.append((px, py, px, y))
            taps[net].append(px)

        symbol = {"nmos": NMOS, "pmos": PMOS, "cmim": CMIM, "cpara": CPARA}[device["kind"]]
        if device["kind"] in ("nmos", "pmos"):
            model = "sg13_lv_" + device["kind"]
            attributes = (f"name={device['name']} l={device['l']}u w={device['w']:g}u ng=1 m=1 model={model} "
                          f"spiceprefix=X {junction(device['w'])} {MOS_FORMAT}")
        elif device["kind"] == "cmim":
            attributes = f"name={device['name']} model=cap_cmim w={device['w']:g}e-6 l={device['w']:g}e-6 m=1 spiceprefix=X"
        else:
            attributes = f"name={device['name']} model=cparasitic C={device['c']} spiceprefix=X"
        lines.append(f"C {{{symbol}}} {x} 0 0 0 {{{attributes}}}")
        lines.append(f"T {{{device['reason']}}} {x - 30} {50 + 16 * (i % 2)} 0 0 0.15 0.15 {{}}")

    left, right = 0, PITCH * (len(devices) + 1) + 40
    for net, y in track_y.items():
        xs = taps[net]
        start, end = min(xs), max(xs)
        if net in inputs or net in (supply_high, supply_low) or net in references:
            start = left
        if net in outputs:
            end = right
        wires.append((start, y, end, y))
        if net in inputs:
            lines.append(f"C {{ipin.sym}} {start} {y} 0 0 {{name=p{ports.index(net)} lab={net}}}")
        elif net in (supply_high, supply_low) or net in references:
            lines.append(f"C {{iopin.sym}} {start} {y} 0 0 {{name=p{ports.index(net)} lab={net}}}")
        elif net in outputs:
            lines.append(f"C {{iopin.sym}} {end} {y} 0 0 {{name=p{ports.index(net)} lab={net}}}")
        else:
            lines.append(f"C {{lab_pin.sym}} {start} {y} 0 0 {{name=l_{net} sig_type=std_logic lab={net}}}")

    # pins in port order come first, so the netlister keeps that order
    pin_lines = [line for line in lines if line.startswith("C {ipin") or line.startswith("C {iopin")]
    pin_lines.sort(key=lambda line: int(line.split("name=p")[1].split()[0]))
    body = [line for line in lines[6:] if line not in pin_lines]
    for x1, y1, x2, y2 in wires:
        if (x1, y1) != (x2, y2):
            body.append(f"N {x1} {y1} {x2} {y2} {{}}")
    if note:
        body.append(f"T {{{note}}} 0 {track_y[supply_high] - 60} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines[:6] + pin_lines + body) + "\n"


if __name__ == "__main__":
    sys.exit("import from a leaf's device list")

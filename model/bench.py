#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "measure"))
import blocks  # noqa: E402
import ngspice  # noqa: E402
import vectors  # noqa: E402
from model import column, kit  # noqa: E402

DECKS = ["unit", "readout", "comparator", "noise", "column"]
COLUMN_CASES = "tests/cases/model_column.csv"
INL_CASES = "tests/cases/model_vectors.csv"
MAC_CASES = "tests/cases/mac_vectors.csv"
DRAWS = 1000
SEED = 20241


class BenchError(RuntimeError):
    pass


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def expand(path, root, skip, seen=()):
    """The deck's lines with $ROOT filled in, its .include files read in, and the subcircuits that
    the netlist already defines taken out, so that the netlist's cells are simulated."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines, inside = [], None
    for line in path.read_text().replace("$ROOT", str(root)).split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() in skip:
            inside = words[1].lower()
            continue
        if inside:
            if first == ".ends":
                inside = None
            continue
        if first == ".include":
            other = Path(words[1].strip("'\""))
            if other not in seen:
                lines += expand(other, root, skip, (*seen, path))
            continue
        if first != ".end":
            lines.append(line)
    return lines


def deck(name, root, folder, header, netlist):
    """Title, the corner's header, the cells, then the plain deck's body."""
    body = expand(root / "benches" / f"model_{name}.sp", root, subcircuits(Path(netlist).read_text()))
    text = "\n".join(body[1:])
    text = ngspice.link_images(text, folder)
    path = folder / f"model_{name}.sp"
    path.write_text(f"{body[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{text}\n.end\n")
    return path


def unit_parameters(found):
    a1, a2, offset, residual = blocks.fit_shares(found["units"])
    cacc, pushed = blocks.fit_column(found["units"], found["line"])
    if not (0 < a1 < a2 < 1 and a1 + a2 < 1 and cacc > 0):
        raise BenchError(f"the unit fit gives shares {a1:.4g} and {a2:.4g} and Cacc {cacc:.4g} F")
    joined = cacc / (1 - a1 - a2)
    units = found["units"]

    def mean(values):
        return float(np.mean(values))

    unit = column.Unit(
        c1=a1 * joined, c2=a2 * joined, cacc=cacc, share_offset=offset,
        reset_level=mean([u["reset"] for u in units]),
        hold_level=(mean(units[3]["dac1"] + units[2]["dac1"]), mean(units[3]["dac2"] + units[1]["dac2"])),
        positive_level=(mean(units[0]["dac1"] + units[1]["dac1"]), mean(units[0]["dac2"] + units[2]["dac2"])),
        negative_level=(mean(units[4]["dac1"]), mean(units[4]["dac2"])),
        leakage=mean([u["column"] - u["acc"][-1] for u in units]),
        column_charge=pushed, line_load=mean([u["load"] for u in units]), vcm=found["line"])
    return unit, residual


def mismatch(root):
    """Relative sigma of every drawn MIM from the kit's mismatch model and the leaves' sizes."""
    coefficient = kit.cap_mismatch()
    area, edge = kit.mim_density()
    netlists = root / "build" / "netlist"

    def node(leaf, name):
        sizes = kit.mim_on(netlists / f"{leaf}.spice", name)
        return ([coefficient / np.sqrt(w * l) for w, l in sizes],
                [area * w * l + edge * 2 * (w + l) for w, l in sizes])

    (c1, c1_mim), (c2, c2_mim), (cacc, cacc_mim) = node("weight_dac", "dac1"), node("weight_dac", "dac2"), node("accumulator", "acc")
    readout = kit.mim_on(netlists / "readout_dac.spice", "top")
    if len(readout) != 2 ** column.CODE_BITS:
        raise BenchError(f"the readout DAC has {len(readout)} units on its top plate, not 64")
    w, l = readout[0]
    return (column.Mismatch(c1, c2, cacc, c1_mim, c2_mim, cacc_mim, coefficient / np.sqrt(w * l)),
            area * w * l + edge * 2 * (w + l))


def offsets(root, gain):
    """Comparator offset sigmas from the kit's threshold mismatch on the drawn pairs."""
    netlists = root / "build" / "netlist"
    nmos = kit.threshold_mismatch("nmos")
    latch = np.sqrt(2) * nmos / np.sqrt(kit.device_area(netlists / "latch.spice", "XM1"))
    preamp = np.sqrt(2) * nmos / np.sqrt(kit.device_area(netlists / "preamp.spice", "XM1"))
    return latch / gain, float(np.hypot(preamp, latch / gain))


def line_wire(root):
    match = re.search(r"(?im)^xwirecl\s+cl\s+\S+\s+cparasitic\s+c=(\S+)", (root / "spice" / "column.spice").read_text())
    if not match:
        raise BenchError("spice/column.spice has no wire load on cl")
    return kit.number(match[1])


def cases(path):
    return vectors.read_cases(path)


def main():
    root = Path.cwd()
    try:
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench with signoff sim") from None
    folder.mkdir(parents=True, exist_ok=True)

    logs, cpu = {}, {}
    for name in DECKS:
        logs[name], cpu[name] = ngspice.simulate(deck(name, root, folder, header, netlist), folder)

    read = blocks.read_table
    unit, residual = unit_parameters(blocks.unit_bench(read(folder / "model_unit.txt")))
    found = blocks.readout_bench(read(folder / "model_readout.txt"))
    drawn, unit_mim = mismatch(root)
    readout = column.Readout(found["groups"], found["half"], found["top"], unit_mim, found["reference"])
    amplifier = blocks.comparator_bench(read(folder / "model_comparator_flat.txt"), read(folder / "model_comparator_step.txt"))
    if not amplifier["gain"] > 1:
        raise BenchError(f"the preamp gain is {amplifier['gain']:.4g}")
    offset, raw = offsets(root, amplifier["gain"])
    comparator = column.Comparator(amplifier["gain"], amplifier["input"], offset, raw)
    noise = blocks.noise_log(logs["noise"])
    model = column.Column(unit, readout, comparator, column.Noise(noise["unit"], noise["line"]), line_wire(root))

    plus, minus = cases(root / COLUMN_CASES)
    span = vectors.product(plus[1], plus[2]) - vectors.product(minus[1], minus[2])
    transistors = blocks.column_bench(read(folder / "model_column.txt"), span)
    gain = column.column_gain(model, plus[1:], minus[1:])
    inl_cases, mac_cases = cases(root / INL_CASES), cases(root / MAC_CASES)
    codes = column.draw(model, drawn, mac_cases, DRAWS, SEED)

    figures = {
        "gain_error_pct": abs(gain / transistors["gain"] - 1) * 100,
        "gain_deviation_pct": (gain / transistors["gain"] - 1) * 100,
        "gain_model": gain,
        "gain_transistors": transistors["gain"],
        "inl_lsb": column.inl(model, inl_cases),
        "analog_error_lsb": column.analog_error(model, inl_cases + mac_cases),
        "mismatch_yield_pct": 100 * column.yield_within(codes, mac_cases),
        "share_c1": unit.c1 / (unit.c1 + unit.c2 + unit.cacc),
        "share_c2": unit.c2 / (unit.c1 + unit.c2 + unit.cacc),
        "share_fit_residual_mv": residual * 1e3,
        "cacc_ff": unit.cacc * 1e15,
        "lsb_charge_fc": model.lsb_charge * 1e15,
        "line_capacitance_ff": model.line_capacitance * 1e15,
        "analog_plus_transistors": transistors["analog_plus"],
        "analog_minus_transistors": transistors["analog_minus"],
        "analog_plus_model": column.analog_code(model, plus[1], plus[2]),
        "analog_minus_model": column.analog_code(model, minus[1], minus[2]),
        "line_lsb_transistors_mv": transistors["lsb"] * 1e3,
        "rail_at_search_v": transistors["rail"],
        "line_lsb_model_mv": model.lsb_charge / model.line_capacitance * 1e3,
        "preamp_gain": comparator.gain,
        "offset_sigma_estimate_mv": offset * 1e3,
        "raw_offset_sigma_estimate_mv": raw * 1e3,
        "unit_noise_estimate_uv": noise["unit"] * 1e6,
        "line_noise_estimate_uv": noise["line"] * 1e6,
        **{f"cpu_{name}_s": seconds for name, seconds in cpu.items()},
        "cpu_s": sum(cpu.values()),
    }
    for index, (_, weights, activations) in enumerate(mac_cases):
        figures[f"code_{index}"] = column.code(model, weights, activations)

    # per-vector codes for the datasheet's plots
    with open(folder / "model_codes.csv", "w") as handle:
        handle.write("cases,index,product,analog,code\n")
        for name, chosen in (("inl", inl_cases), ("mac", mac_cases)):
            for index, (_, weights, activations) in enumerate(chosen):
                handle.write(f"{name},{index},{vectors.product(weights, activations)},"
                             f"{column.analog_code(model, weights, activations):.6f},"
                             f"{column.code(model, weights, activations)}\n")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, blocks.TraceError, kit.KitError, vectors.CaseError, OSError,
            ValueError) as error:
        sys.exit(f"model bench: {error}")

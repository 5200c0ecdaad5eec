#!/usr/bin/env python3
import csv
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ["column", "comparator", "readout_dac"]
MAC_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot", "tt_fclk_mhz_400"]
MODEL_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]

# what each row's bench simulates
SOURCES = {
    "mac_typical": "schematic, extracted comparator and readout DAC",
    "mac_corners": "schematic, extracted comparator and readout DAC",
    "mac_400mhz": "schematic, extracted comparator and readout DAC",
    "mac_weights": "schematic, extracted comparator and readout DAC",
    "recovery_typical": "schematic, extracted comparator and readout DAC",
    "recovery_corners": "schematic, extracted comparator and readout DAC",
    "comparator_memory": "extracted comparator",
    "power": "schematic, extracted comparator and readout DAC; routed controller on transistors",
    "retention": "schematic, extracted comparator and readout DAC",
    "hold_leakage": "schematic, extracted comparator and readout DAC",
    "settle_residual": "schematic, extracted comparator and readout DAC",
    "settle_zero_offset": "schematic, extracted comparator and readout DAC",
    "offset_az": "extracted comparator",
    "offset_raw": "extracted comparator, schematic latch",
    "readback": "schematic",
    "boost_startup": "schematic",
    "boost_oxide": "schematic",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "model_gain": "model against schematic",
    "model_inl": "model",
    "flow_routing": "routed netlist",
    "flow_setup": "routed netlist",
    "flow_hold": "routed netlist",
    "flow_derate": "routed netlist",
    "decision_delay": "extracted",
    "dac_steps": "extracted",
}


def rows(config):
    path = Path("signoff") / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    specs = list(data.get("spec", []))
    for name in [data["include"]] if "include" in data else []:
        specs += tomllib.loads(Path(name).read_text()).get("spec", [])
    return {spec["name"]: spec for spec in specs}


def values(config, build):
    path = Path(build) / "signoff" / config / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"missing {path}: run signoff run signoff/{config}.toml first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def number(value):
    return f"{float(value):.4g}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"<= {number(spec['max'])}")
    return ", ".join(parts) or "none"


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return number(min(margins)) if margins else ""


def table(entries):
    return simple_table(["Row", "Limit", "Unit", "Where", "Result", "Margin", "Simulated on"], entries)


def printed(log, names):
    text = log.read_text() if log.is_file() else ""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if match is None:
            raise SystemExit(f"{log}: no {name}")
        found[name] = float(match.group(1))
    return found


def simple_table(header, entries):
    cells = [header] + entries
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in entries]
    lines.append(rule)
    return "\n".join(lines)


def power_table(spec):
    entries = []
    names = ["vdda_w", "vddd_w", "refp_w", "refn_w", "cm_w", "column_power_mw"]
    for corner in MAC_CORNERS:
        found = printed(spec / "mac" / corner / "run.log", names)
        entries.append([corner.replace("_fclk_mhz_400", " at 400 MHz")]
                       + [f"{abs(found[name]) * 1e6:.1f}" for name in names[:5]]
                       + [f"{found['column_power_mw'] * 1e3:.1f}"])
    return simple_table(["Corner", "VDDA", "VDDD", "VREFP", "VREFN", "VCM", "Column"], entries)


def ip_power_table(spec):
    names = ["controller_core_mw", "controller_clock_buffer_mw", "controller_power_mw", "power_mw"]
    found = printed(spec / "mac" / "tt" / "post.log", names)
    column = printed(spec / "mac" / "tt" / "run.log", ["column_power_mw"])["column_power_mw"]
    entries = [["column", f"{column * 1e3:.1f}"],
               ["controller, its supply", f"{found['controller_core_mw'] * 1e3:.1f}"],
               ["controller, its clock input buffer", f"{found['controller_clock_buffer_mw'] * 1e3:.1f}"],
               ["IP", f"{found['power_mw'] * 1e3:.1f}"]]
    return simple_table(["Part", "Power uW"], entries)


def model_table(spec):
    entries = []
    names = ["gain_error_pct", "gain_model", "gain_transistors", "inl_lsb", "analog_error_lsb",
             "mismatch_yield_pct", "offset_sigma_estimate_mv", "unit_noise_estimate_uv",
             "line_noise_estimate_uv", "cpu_s"]
    for corner in MODEL_CORNERS:
        found = printed(spec / "model" / corner / "command.log", names)
        entries.append([corner, f"{found['gain_error_pct']:.2f}", f"{found['gain_model']:.4f}",
                        f"{found['gain_transistors']:.4f}", f"{found['inl_lsb']:.2f}",
                        f"{found['analog_error_lsb']:.2f}", f"{found['mismatch_yield_pct']:.1f}",
                        f"{found['offset_sigma_estimate_mv']:.2f}", f"{found['unit_noise_estimate_uv']:.0f}",
                        f"{found['line_noise_estimate_uv']:.0f}", f"{found['cpu_s']:.0f}"])
    return simple_table(["Corner", "Gain error %", "Model gain", "Transistor gain", "INL LSB",
                         "Worst error LSB", "Yield %", "Offset mV", "Unit noise uV", "Line noise uV",
                         "CPU s"], entries)


def main(build, output):
    entries = []
    for config in CONFIGS:
        specs = rows(config)
        measured = values(config, build)
        seen = set()
        for record in measured:
            spec = specs.get(record["row"])
            if spec is None:
                raise SystemExit(f"{config}: row {record['row']} is in no configuration")
            seen.add(spec["name"])
            value = float(record["value"])
            name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
            entries.append([name, limit(spec), record["unit"], record["where"], number(value),
                            margin(spec, value), SOURCES.get(spec["name"], record["netlist"])])
        for name, spec in specs.items():
            if name not in seen:
                entries.append([name + (" (stretch)" if spec.get("stretch") else ""), limit(spec),
                                spec.get("unit", ""), "", "not measured", "",
                                SOURCES.get(name, "")])
    spec = Path(build) / "signoff" / "column" / "spec"
    text = (f".. generated by doc/results.py from the outputs of the last signoff run under {build}/signoff\n\n"
            + table(entries) + "\n\n"
            + "Power in continuous operation by source, in uW, from the mac testbench:\n\n"
            + power_table(spec) + "\n\n"
            + "Power of the IP at tt and 250 MHz, the column from the mac testbench and the routed controller\n"
            + "on transistors from its power deck, which the same run's measure/mac.py ran:\n\n"
            + ip_power_table(spec) + "\n\n"
            + "Model testbench at each corner (offset and noise are estimates):\n\n"
            + model_table(spec) + "\n")
    Path(output).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py BUILD_FOLDER OUTPUT.rst")
    main(sys.argv[1], sys.argv[2])

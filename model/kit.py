import os
import re
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class KitError(ValueError):
    pass


def models_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)\w*", text.strip().lower())
    if not match:
        raise KitError(f"not a number: {text!r}")
    return float(match[1]) * SCALES[match[2]]


def _find(path, pattern, what):
    if not path.exists():
        raise KitError(f"{path} is missing, so {what} is unknown")
    match = re.search(pattern, path.read_text(errors="replace"), re.M)
    if not match:
        raise KitError(f"{path} does not give {what}")
    return number(match[1])


def cap_mismatch():
    """Relative sigma of a cap_cmim times the square root of its area in um2.

    The kit's mismatch capacitor model scales each cap_cmim by 1 + (N(1, s) - 1) / sqrt(area).
    """
    return _find(models_folder() / "capacitors_mod_mismatch.lib",
                 r"^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", "the cap_cmim mismatch")


def threshold_mismatch(kind):
    """Sigma of one device's threshold times sqrt(W L), in V um, for kind nmos or pmos."""
    return _find(models_folder() / "sg13g2_moslv_mismatch.lib",
                 rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", f"the sg13_lv {kind} threshold mismatch")


def mim_density():
    """(area F/um2, perimeter F/um) of cap_cmim at the typical corner."""
    area = _find(models_folder() / "cornerCAP.lib", r"^\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)\s*$", "the cap_cmim density")
    edge = _find(models_folder() / "capacitors_mod_mismatch.lib", r"cmim_core\s+C\s*\(.*CJSW=([0-9.eE+-]+)", "the cap_cmim edge density")
    return area, edge


def devices(path):
    """{instance: (nodes, {parameter: value})} of a flat xschem netlist."""
    path = Path(path)
    if not path.exists():
        raise KitError(f"{path} is missing; run make all")
    found = {}
    for line in path.read_text().split("\n"):
        if not line or line[0] in "*.+":
            continue
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = number(value)
        found[words[0].lower()] = (nodes, parameters)
    return found


def mim_on(path, node):
    """(w, l) in um of each cap_cmim whose top plate is node."""
    sizes = [(p["w"] * 1e6, p["l"] * 1e6) for nodes, p in devices(path).values()
             if nodes[-1] == "cap_cmim" and nodes[0] == node]
    if not sizes:
        raise KitError(f"{path} has no cap_cmim on {node}")
    return sizes


def device_area(path, name):
    """W L in um2 of one MOS of a netlist."""
    table = devices(path)
    if name.lower() not in table:
        raise KitError(f"{path} has no device {name}")
    parameters = table[name.lower()][1]
    return parameters["w"] * parameters["l"] * 1e12

#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from results import printed

FIGURE = dict(figsize=(4.8, 3.2), dpi=100)


def figure(log, name):
    return printed(log, [name])[name]


def offset_histogram(spec, output):
    plt.figure(**FIGURE)
    for corner in ("ss_cold", "ff_hot"):
        logs = sorted(spec.glob(f"offset/{corner}_sample_*/run.log"))
        if len(logs) != 30:
            raise SystemExit(f"{spec}/offset: {len(logs)} samples at {corner}, expected 30")
        offsets = np.array([figure(log, "offset_az_mv") for log in logs])
        plt.hist(offsets, bins=np.linspace(-2, 2, 21), histtype="step", linewidth=1.5,
                 label=f"{corner}, sigma {offsets.std(ddof=1):.2f} mV")
    plt.xlabel("offset after auto-zero (mV)")
    plt.ylabel("samples")
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def model_codes(spec):
    path = spec / "model" / "tt" / "model_codes.csv"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    table = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    if table.size == 0:
        raise SystemExit(f"{path} is empty")
    return table


def mac_codes(spec, cases):
    log = spec / "mac" / "tt" / "post.log"
    if not log.is_file():
        raise SystemExit(f"missing {log}")
    rows = [line.split(",") for line in cases.read_text().splitlines() if line and not line.startswith(("#", "op"))]
    products = [sum(int(w) * int(x) for w, x in zip(row[1:9], row[9:17])) for row in rows]
    codes = [figure(log, f"code_{index}") for index in range(len(rows))]
    return np.array(products), np.array(codes)


def codes_against_product(spec, cases, output):
    table = model_codes(spec)
    products, codes = mac_codes(spec, cases)
    inl = table[table["cases"] == "inl"]
    order = np.argsort(inl["product"])
    span = np.arange(-168, 169)
    ideal = np.clip(32 + np.round(32 * span / 168), 0, 63)
    plt.figure(**FIGURE)
    plt.step(span, ideal, where="mid", color="0.7", linewidth=1, label="ideal code")
    plt.plot(inl["product"][order], np.clip(inl["analog"][order], -0.5, 63.5), color="C0", linewidth=1,
             label="model before rounding, tt")
    plt.plot(products, codes, "o", color="C3", markersize=5, label="transistors, mac testbench, tt")
    plt.xlabel("dot product D")
    plt.ylabel("code")
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def model_inl(spec, output):
    inl = model_codes(spec)
    inl = inl[inl["cases"] == "inl"]
    products = inl["product"].astype(float)
    slope, intercept = np.polyfit(products, inl["analog"], 1)
    order = np.argsort(products)
    plt.figure(**FIGURE)
    plt.plot(products[order], (inl["analog"] - (slope * products + intercept))[order], "o", markersize=3)
    plt.axhline(0, color="0.7", linewidth=1)
    plt.xlabel("dot product D")
    plt.ylabel("INL of the model at tt (LSB)")
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def main(build, folder):
    spec = Path(build) / "signoff" / "column" / "spec"
    folder = Path(folder)
    offset_histogram(spec, folder / "offset_histogram.png")
    codes_against_product(spec, Path("tests/cases/mac_vectors.csv"), folder / "codes.png")
    model_inl(spec, folder / "model_inl.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py BUILD_FOLDER DOC_FOLDER")
    main(sys.argv[1], sys.argv[2])

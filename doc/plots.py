#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FIGURE = dict(figsize=(4.8, 3.2), dpi=100)


def figure(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", log.read_text())
    if match is None:
        raise SystemExit(f"{log}: no {name}")
    return float(match.group(1))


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


def main(build, folder):
    spec = Path(build) / "signoff" / "column" / "spec"
    folder = Path(folder)
    offset_histogram(spec, folder / "offset_histogram.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py BUILD_FOLDER DOC_FOLDER")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

LIMIT_DB = 30.0
FIGURE = re.compile(r"^rejection_db\s*=\s*(\S+)\s*$", re.M)


def samples(folder):
    found = {}
    for run in folder.glob("*_sample_*"):
        number = int(run.name.rsplit("_", 1)[1])
        log = run / "post.log"
        match = FIGURE.search(log.read_text()) if log.exists() else None
        if match is None:
            raise SystemExit(f"{log} holds no rejection_db: sample {number} did not finish")
        found[number] = float(match[1])
    if not found:
        raise SystemExit(f"{folder} holds no sample runs")
    return dict(sorted(found.items()))


def plot(figures, path):
    values = list(figures.values())
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.hist(values, bins=range(int(min(values)) - 1, int(max(values)) + 3), color="tab:blue", edgecolor="white")
    axes.axvline(LIMIT_DB, color="tab:red", linestyle="--", label=f"limit {LIMIT_DB:.0f} dB")
    axes.set_xlabel("LO rejection below the -22 dBm wanted sideband (dB)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"LO leakage, {len(values)} mismatch samples at tt (extracted core)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the lo_leakage folder of a run, e.g. build/signoff/balix.sim.lo_leakage/spec/lo_leakage")
    parser.add_argument("png", type=Path)
    options = parser.parse_args(argv)

    figures = samples(options.folder)
    for number, value in figures.items():
        print(f"sample {number:2d}  {value:6.1f} dB")
    worst = min(figures, key=figures.get)
    print(f"worst: sample {worst}, {figures[worst]:.1f} dB; {sum(v < LIMIT_DB for v in figures.values())} under {LIMIT_DB:.0f} dB")
    plot(figures, options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

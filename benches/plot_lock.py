#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from karvel.edges import phase_errors  # noqa: E402

REFERENCE_PERIOD = 20e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="loop.npz written by the loop bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    run = np.load(args.run)
    times, error = phase_errors(run["reference"], run["feedback"], REFERENCE_PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(run["time"] * 1e6, run["control"], lw=0.6, label="control")
    top.plot(run["time"] * 1e6, run["integral"], lw=0.8, label="integral (C1)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(times * 1e6, error * 1e9, ".-", ms=2, lw=0.6)
    bottom.axhline(0.1, color="grey", lw=0.5, ls="--")
    bottom.axhline(-0.1, color="grey", lw=0.5, ls="--")
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a full-circuit run (make plots after make track and make overlap)."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def tracking(waves, corner, path):
    grid, w = measure.resample(waves, measure.WINDOW, 0.5e-9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(grid * 1e6, 2 * w["v(venv)"], label="2 x VENV")
    top.plot(grid * 1e6, w["v(vout)"], label="VOUT", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="upper right")
    bottom.plot(grid * 1e6, 1e3 * w["i(vla)"], label="amplifier", linewidth=0.8)
    bottom.plot(grid * 1e6, 1e3 * w["i(vl1)"], label="phase 1", linewidth=0.8)
    bottom.plot(grid * 1e6, 1e3 * w["i(vl2)"], label="phase 2", linewidth=0.8)
    bottom.set_ylabel("mA")
    bottom.set_xlabel("us")
    bottom.legend(loc="upper right")
    top.set_title(f"track bench, extracted core, {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def overlap(waves, corner, path):
    grid, w = measure.resample(waves, (measure.WINDOW[1] - 1e-6, measure.WINDOW[1]), 0.2e-9)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.0), sharex=True)
    axes[0].plot(grid * 1e6, w["v(xdut.c1)"])
    axes[0].set_ylabel("C1 (V)")
    axes[1].plot(grid * 1e6, w["v(xdut.c2)"])
    axes[1].set_ylabel("C2 (V)")
    axes[2].plot(grid * 1e6, 1e3 * w["i(vl1)"], label="phase 1")
    axes[2].plot(grid * 1e6, 1e3 * w["i(vl2)"], label="phase 2")
    axes[2].set_ylabel("mA")
    axes[2].set_xlabel("us")
    axes[2].legend(loc="upper right")
    axes[0].set_title(f"overlap bench, 3.2 V output, extracted core, {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


PLOTS = {"track": tracking, "overlap": overlap}


def main():
    parser = argparse.ArgumentParser(description="datasheet plot of a full-circuit run")
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("record", help="the bench's .dat file")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    PLOTS[args.bench](measure.load(args.record), args.corner, args.output)


if __name__ == "__main__":
    main()

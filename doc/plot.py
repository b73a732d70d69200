#!/usr/bin/env python3
"""Datasheet plots from the records that the full-circuit, pm and replica_sweep benches write."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import replica_sweep  # noqa: E402

# amplifier current of each no-load copy of the pm bench with lashare 0
NO_LOAD_COPIES = {"tb1": "-5 mA", "tb2": "0 mA", "tb3": "5 mA", "tb4": "20 mA"}
LOOP_BAND_HZ = (100e3, 1e9)


def tracking(waves, corner, condition, path):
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


def overlap(waves, corner, condition, path):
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


def loop_gain(vectors, corner, condition, path):
    frequency = vectors["frequency"]
    band = (frequency >= LOOP_BAND_HZ[0]) & (frequency <= LOOP_BAND_HZ[1])
    copies = {"ta": "50 ohm, 200 pF"}
    copies.update({name: f"200 pF, {current}" for name, current in NO_LOAD_COPIES.items()})
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for name, label in copies.items():
        values = loop.vector(vectors, name)
        phase = np.degrees(np.unwrap(np.angle(values)))
        result, crossing, reason = loop.margin(frequency, values)
        text = f"{label}: {result:.1f} deg at {crossing / 1e6:.1f} MHz" if not reason else f"{label}: {reason}"
        width = 1.4 if name == "ta" else 0.8
        line, = top.semilogx(frequency[band], 20 * np.log10(np.abs(values[band])), linewidth=width)
        bottom.semilogx(frequency[band], phase[band], linewidth=width, color=line.get_color(), label=text)
        if not reason:
            top.plot(crossing, 0, "o", color=line.get_color(), markersize=4)
            bottom.plot(crossing, result - 180, "o", color=line.get_color(), markersize=4)
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.axhline(-180, color="black", linewidth=0.5)
    figure.legend(loc="lower center", ncol=2, fontsize=7, title="phase margin at crossover", title_fontsize=7)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("Hz")
    top.set_title(f"pm bench, extracted core, {corner}, {condition}" if condition else f"pm bench, extracted core, {corner}")
    figure.tight_layout(rect=(0, 0.16, 1, 1))
    figure.savefig(path, dpi=80)


def replica_error(curves, corner, condition, path):
    figure, (sink, source) = plt.subplots(1, 2, figsize=(6.4, 4.0), gridspec_kw={"width_ratios": [1, 3]})
    for vout, (current, error) in sorted(curves.items()):
        current, error = replica_sweep.usable(current, error)
        for axes, side in ((sink, current < 0), (source, current > 0)):
            axes.plot(current[side], error[side], marker=".", label=f"VOUT {vout:g} V")
    for axes in (sink, source):
        axes.axhline(0, color="black", linewidth=0.5)
    figure.supxlabel("amplifier output current (mA)", fontsize=10)
    sink.set_ylabel("ratio error (%)")
    sink.set_title("sinking", fontsize=9)
    source.set_title("sourcing", fontsize=9)
    source.legend(loc="best", fontsize=8)
    figure.suptitle(f"replica_sweep bench, extracted core, {corner}" + (f", {condition}" if condition else ""), fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def ofdm(waves, corner, condition, path):
    # ten microseconds of the measured record, past the model's settling
    grid, w = measure.resample(waves, (10e-6, 20e-6), 1e-9)
    target = 2 * w["venv"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(grid * 1e6, target, label="2 x VENV")
    top.plot(grid * 1e6, w["vout"], label="VOUT", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="upper right")
    bottom.plot(grid * 1e6, 1e3 * (w["vout"] - target), linewidth=0.8)
    bottom.set_ylabel("VOUT - 2 VENV (mV)")
    bottom.set_xlabel("us")
    title = f"model bench, model, {corner}"
    top.set_title(f"{title}, {condition}" if condition else title)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


PLOTS = {"track": (measure.load, tracking), "overlap": (measure.load, overlap),
         "loop": (loop.load, loop_gain), "replica": (replica_sweep.load, replica_error),
         "ofdm": (measure.load, ofdm)}


def main():
    parser = argparse.ArgumentParser(description="datasheet plot of a run's record")
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("record", help="the bench's .dat file")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--condition", default="", help="the run's parameters, for the title")
    args = parser.parse_args()
    read, draw = PLOTS[args.bench]
    draw(read(args.record), args.corner, args.condition, args.output)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Output noise figures of the noise bench, from the spectra and integrated parts that its deck writes."""
import argparse
import math
import os
import sys

import numpy as np

import measure

SPOT_HZ = {"noise_1mhz_nv": 1e6, "noise_10mhz_nv": 10e6, "noise_30mhz_nv": 30e6}
BAND_HZ = (1e6, 30e6)

# the integral of the spectrum and ngspice's own total must agree to this fraction
TOTAL_TOLERANCE = 0.02

# generators inside the kit's poly resistor models
POLY_BODIES = (".rbody", ".rhead")


class NoiseError(Exception):
    pass


def load_spectrum(path):
    """Frequency and output noise density of a wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = measure.read_table(path, NoiseError)
    if header[:2] != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: the header does not start with frequency and onoise_spectrum")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise NoiseError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError(f"{path}: a density is negative, zero or not a number")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not rise from above zero")
    return frequency, density


def load_parts(path):
    """Integrated noise of every generator, one row under the names of the noise2 plot."""
    header, data = measure.read_table(path, NoiseError)
    if data.shape != (1, len(header)):
        raise NoiseError(f"{path}: expected one row of {len(header)} values")
    values = data[0]
    parts = dict(zip(header, values))
    if "onoise_total" not in parts:
        raise NoiseError(f"{path}: no onoise_total")
    return parts


def spot(frequency, density, target):
    if not frequency[0] * (1 - 1e-9) <= target <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, density))


def band_rms(frequency, density, band=BAND_HZ):
    """RMS over the band, from the power density on the sweep's own points."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    power = np.interp(grid, frequency, density ** 2)
    return math.sqrt(float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def device_totals(parts):
    """The output part of each device. A part whose name is another device part's name plus a
    suffix (.id, _thermal and so on) is one of that device's generators and is left out."""
    names = {name for name in parts if name.startswith("onoise_total") and name != "onoise_total"}
    totals = {}
    for name in names:
        parents = {name.rsplit(separator, 1)[0] for separator in "._"} - {name}
        if not parents & names:
            totals[name] = parts[name]
    return totals


def check_parts(parts):
    """Every generator is a number and none is negative, the devices add up to the total, and
    the poly resistors make noise. Returns the poly resistors' share of the output power in percent."""
    for name, value in parts.items():
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} reads {value}, so a device gives negative noise")
    total = parts["onoise_total"]
    if total <= 0:
        raise NoiseError("the output noise total is zero")
    totals = device_totals(parts)
    power = sum(value ** 2 for value in totals.values())
    if abs(power / total ** 2 - 1) > TOTAL_TOLERANCE:
        raise NoiseError(f"the devices add up to {100 * power / total ** 2:.1f}% of the total power")
    poly = sum(value ** 2 for name, value in totals.items() if name.endswith(POLY_BODIES))
    if poly <= 0:
        raise NoiseError("the poly resistors make no noise")
    return 100 * poly / total ** 2


def noise_figures(frequency, density, parts):
    figures = {name: 1e9 * spot(frequency, density, target) for name, target in SPOT_HZ.items()}
    rms = band_rms(frequency, density)
    total = parts["onoise_total"]
    if abs(rms / total - 1) > TOTAL_TOLERANCE:
        raise NoiseError(f"the spectrum integrates to {rms:.4g} V and ngspice's total reads {total:.4g} V")
    figures["noise_rms_uv"] = 1e6 * rms
    figures["poly_share_pct"] = check_parts(parts)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="output noise figures of the noise bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", ""))
    args = parser.parse_args(argv)

    def compute():
        folder = measure.run_folder(args.dir, NoiseError)
        frequency, density = load_spectrum(os.path.join(folder, "noise.dat"))
        return noise_figures(frequency, density, load_parts(os.path.join(folder, "noise_parts.dat")))

    return measure.report("noise.py", compute, NoiseError)

if __name__ == "__main__":
    sys.exit(main())

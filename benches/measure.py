#!/usr/bin/env python3
"""Figures of the full-circuit benches, from the waveforms that each deck writes."""
import argparse
import math
import os
import sys

import numpy as np

# two envelope cycles after the supply ramp, EN at 1 us and 2 us of settling
WINDOW = (3e-6, 5e-6)
STEP = 0.1e-9
ENVELOPE_HZ = 1e6
ENVELOPE_HARMONICS = 5
LOAD_OHM = 50.0


class MeasureError(Exception):
    pass


def read_table(path, error=MeasureError):
    """Lower-case vector names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as failure:
            raise error(f"{path}: unreadable line ({failure})")
    return header, data


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = read_table(path)
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def resample(waves, window=WINDOW, step=STEP):
    """Put every vector on one uniform grid over the window, so that means are plain means."""
    time = waves["time"]
    start, stop = window
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not the window {start:g} to {stop:g} s")
    grid = np.arange(start, stop, step)
    return grid, {name: np.interp(grid, time, values) for name, values in waves.items() if name != "time"}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveform file")


def peak_abs(values):
    return float(np.max(np.abs(values)))


def harmonic_fit(grid, values, frequency=ENVELOPE_HZ, harmonics=ENVELOPE_HARMONICS):
    """Least-squares fit of DC and the envelope's harmonics, and its coefficients (DC, then sin and cos)."""
    columns = [np.ones_like(grid)]
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * frequency * grid
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.stack(columns, axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return basis @ coefficients, coefficients


def harmonic_residue(grid, values, frequency=ENVELOPE_HZ, harmonics=ENVELOPE_HARMONICS):
    """What is left of a signal after a least-squares fit of DC and the envelope's harmonics."""
    return values - harmonic_fit(grid, values, frequency, harmonics)[0]


def high_fraction(values, threshold):
    return float(np.mean(values > threshold))


def both_high_fraction(first, second, threshold):
    return float(np.mean((first > threshold) & (second > threshold)))


def rising_edges(values, low, high):
    """Count rising crossings of high that follow a visit below low (hysteresis against ringing)."""
    if low >= high:
        raise MeasureError("the lower edge threshold must lie below the upper one")
    count = 0
    armed = values[0] < low
    for value in values:
        if armed and value > high:
            count += 1
            armed = False
        elif value < low:
            armed = True
    return count


def supply_power(volts, amps):
    """Mean power delivered by a source whose current ngspice reports into its positive pin."""
    return float(-np.mean(volts * amps))


def switching_mhz(grid, nodes, supply):
    edges = sum(rising_edges(node, 0.3 * supply, 0.7 * supply) for node in nodes)
    return edges / (grid[-1] - grid[0] + (grid[1] - grid[0])) / 1e6


def track_figures(waves):
    grid, w = resample(waves)
    vout, venv = vector(w, "v(vout)"), vector(w, "v(venv)")
    error = vout - 2 * venv
    supply = float(np.mean(vector(w, "v(vddh_src)")))
    power_in = supply_power(vector(w, "v(vddh_src)"), vector(w, "i(vddh)")) + supply_power(
        vector(w, "v(vddl_src)"), vector(w, "i(vddl)"))
    power_load = float(np.mean(vout ** 2) / LOAD_OHM)
    if power_in <= 0:
        raise MeasureError(f"supply power {power_in:g} W is not positive")
    phase_ripple = harmonic_residue(grid, vector(w, "i(vl1)") + vector(w, "i(vl2)"))
    la_ripple = harmonic_residue(grid, vector(w, "i(vla)"))
    if np.sqrt(np.mean(phase_ripple ** 2)) < 1e-5:
        raise MeasureError("the phase currents carry no ripple, so the phases did not switch")
    returned = -float(np.dot(la_ripple, phase_ripple) / np.dot(phase_ripple, phase_ripple))
    envelope_error, coefficients = harmonic_fit(grid, error)
    fundamental = coefficients[0] + coefficients[1] * np.sin(2 * math.pi * ENVELOPE_HZ * grid) + \
        coefficients[2] * np.cos(2 * math.pi * ENVELOPE_HZ * grid)
    first, second = vector(w, "i(vl1)"), vector(w, "i(vl2)")
    return {
        "error_peak_mv": 1e3 * peak_abs(error),
        "efficiency_pct": 100 * power_load / power_in,
        "ripple_mv": 1e3 * peak_abs(harmonic_residue(grid, error)),
        "fsw_mhz": switching_mhz(grid, [vector(w, "v(sw1)"), vector(w, "v(sw2)")], supply),
        "la_peak_ma": 1e3 * peak_abs(vector(w, "i(vla)")),
        "ripple_returned_pct": 100 * returned,
        "load_mw": 1e3 * power_load,
        "lag_mv": 1e3 * float(np.hypot(coefficients[1], coefficients[2])),
        "offset_mv": 1e3 * float(coefficients[0]),
        "envelope_error_mv": 1e3 * peak_abs(envelope_error),
        "harmonics_mv": 1e3 * peak_abs(envelope_error - fundamental),
        "phase_gap_peak_ma": 1e3 * peak_abs(first - second),
        "phase_min_ma": 1e3 * float(min(np.min(first), np.min(second))),
    }


def quiescent_figures(waves):
    grid, w = resample(waves)
    supply = float(np.mean(vector(w, "v(vddh_src)")))
    current = -(np.mean(vector(w, "i(vddh)")) + np.mean(vector(w, "i(vddl)")))
    return {
        "iq_ma": 1e3 * float(current),
        "fsw_mhz": switching_mhz(grid, [vector(w, "v(sw1)"), vector(w, "v(sw2)")], supply),
        "la_mean_ma": 1e3 * float(np.mean(vector(w, "i(vla)"))),
        "vout_v": float(np.mean(vector(w, "v(vout)"))),
    }


def overlap_figures(waves):
    grid, w = resample(waves)
    logic = float(np.mean(vector(w, "v(vddl_src)")))
    first, second = vector(w, "v(xdut.c1)"), vector(w, "v(xdut.c2)")
    return {
        "both_on_pct": 100 * both_high_fraction(first, second, logic / 2),
        "duty1_pct": 100 * high_fraction(first, logic / 2),
        "duty2_pct": 100 * high_fraction(second, logic / 2),
        "vout_v": float(np.mean(vector(w, "v(vout)"))),
        "fsw_mhz": switching_mhz(grid, [vector(w, "v(sw1)"), vector(w, "v(sw2)")],
                                 float(np.mean(vector(w, "v(vddh_src)")))),
    }


# the last 1 us of each 1.5 us step of the dcstep deck, once the phases have settled
STEPS = [(3.5e-6 + 1.5e-6 * step, 4.5e-6 + 1.5e-6 * step) for step in range(6)]


def dcstep_figures(waves):
    """Worst phase current and slowest switching over the held steps of a DC output sweep."""
    peaks, rates = [], []
    for window in STEPS:
        grid, w = resample(waves, window)
        supply = float(np.mean(vector(w, "v(vddh_src)")))
        peaks.append(max(peak_abs(vector(w, "i(vl1)")), peak_abs(vector(w, "i(vl2)"))))
        rates.append(switching_mhz(grid, [vector(w, "v(sw1)"), vector(w, "v(sw2)")], supply))
    figures = {"phase_peak_ma": 1e3 * max(peaks), "fsw_min_mhz": min(rates)}
    for step, (peak, rate) in enumerate(zip(peaks, rates)):
        figures[f"step{step}_phase_peak_ma"] = 1e3 * peak
        figures[f"step{step}_fsw_mhz"] = rate
    return figures


def ramp_figures(waves):
    """Amplifier and phase current peaks while the output ramps slowly through VDDH/2."""
    grid, w = resample(waves, (3.5e-6, 11e-6))
    return {
        "la_peak_ma": 1e3 * peak_abs(vector(w, "i(vla)")),
        "phase_peak_ma": 1e3 * max(peak_abs(vector(w, "i(vl1)")), peak_abs(vector(w, "i(vl2)"))),
        "error_peak_mv": 1e3 * peak_abs(vector(w, "v(vout)") - 2 * vector(w, "v(venv)")),
    }


BENCHES = {"track": track_figures, "quiescent": quiescent_figures, "overlap": overlap_figures,
           "dcstep": dcstep_figures, "ramp": ramp_figures}


def run_folder(path, error=MeasureError):
    """The run folder of a post script, which signoff names in SIGNOFF_DIR."""
    if not path:
        raise error("no run folder: give --dir or set SIGNOFF_DIR")
    return path


def report(program, compute, error=MeasureError):
    """Print the figures that compute returns as signoff reads them, or the reason it failed. Returns the exit code."""
    try:
        figures = compute()
    except error as failure:
        print(f"{program}: {failure}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a full-circuit bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", ""))
    args = parser.parse_args(argv)
    return report("measure.py", lambda: BENCHES[args.bench](load(os.path.join(run_folder(args.dir), f"{args.bench}.dat"))))


if __name__ == "__main__":
    sys.exit(main())

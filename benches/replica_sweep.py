#!/usr/bin/env python3
"""Replica ratio error over the amplifier output current, from the sweep that replica_sweep.sp writes."""
import argparse
import os
import sys

import numpy as np

import measure

# Near zero current the ratio has no meaning (the divider current alone flows), so points
# closer to zero than this are left out of the figures and the curves.
MIN_CURRENT_MA = 2.5

COLUMNS = ("ila", "vnominal", "err")


class SweepError(Exception):
    pass


def load(path):
    """Curves of ratio error in percent against amplifier current in mA, keyed by nominal VOUT."""
    header, data = measure.read_table(path, SweepError)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SweepError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: a value is not finite")
    current = 1e3 * data[:, header.index("ila")]
    level = data[:, header.index("vnominal")]
    error = data[:, header.index("err")]
    curves = {}
    for vout in np.unique(level):
        inside = level == vout
        if np.count_nonzero(inside) < 2 or np.any(np.diff(current[inside]) <= 0):
            raise SweepError(f"{path}: the current does not rise at VOUT {vout:g} V")
        curves[float(vout)] = (current[inside], error[inside])
    return curves


def usable(current, error, floor=MIN_CURRENT_MA):
    keep = np.abs(current) >= floor
    return current[keep], error[keep]


def sweep_figures(curves):
    """Lowest and highest ratio error while the amplifier sources and while it sinks, over all levels."""
    figures = {}
    for side, sign in (("source", 1), ("sink", -1)):
        values = []
        for current, error in curves.values():
            current, error = usable(current, error)
            values.extend(error[sign * current > 0])
        if not values:
            raise SweepError(f"no point where the amplifier {side}s more than {MIN_CURRENT_MA:g} mA")
        figures[f"{side}_error_min_pct"] = float(min(values))
        figures[f"{side}_error_max_pct"] = float(max(values))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="replica ratio error over the amplifier current")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", ""))
    args = parser.parse_args(argv)
    return measure.report("replica_sweep.py", lambda: sweep_figures(load(os.path.join(
        measure.run_folder(args.dir, SweepError), "replica_sweep.dat"))), SweepError)

if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Loop-gain figures of the ac benches, from the complex vectors that each deck writes."""
import argparse
import math
import os
import sys

import numpy as np

# a stable loop under negative feedback starts near 0 degrees
LF_PHASE_LIMIT_DEG = 45.0
DIVIDER_BAND_HZ = (0.1e6, 3e6)


class LoopError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file of an ac run, written with wr_singlescale and wr_vecnames.

    wrdata writes each complex vector as two columns under one name, real part first.
    """
    if not os.path.isfile(path):
        raise LoopError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise LoopError(f"{path}: unreadable line ({error})")
    if len(header) < 3 or header[0] != "frequency" or len(header) % 2 != 1:
        raise LoopError(f"{path}: the header is not frequency and pairs of columns")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise LoopError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequency does not rise from above zero")
    vectors = {"frequency": frequency}
    for column in range(1, len(header), 2):
        name = header[column].lower()
        if header[column + 1].lower() != name:
            raise LoopError(f"{path}: columns {column} and {column + 1} are not one complex vector")
        vectors[name] = data[:, column] + 1j * data[:, column + 1]
    return vectors


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise LoopError(f"no vector {name} in the file")


def log_interp(frequency, values, target):
    """Value at target, linear in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise LoopError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(target), np.log(frequency), values))


def wrap(degrees):
    """An angle brought into -180 to 180 degrees."""
    return (degrees + 180.0) % 360.0 - 180.0


def downward_crossings(magnitude):
    """Indices of the first point below unity after each point at or above it."""
    return np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0] + 1


def margin(frequency, loop):
    """Phase margin and unity-gain frequency of a loop gain T, with the reason where there is none.

    The phase at the lowest frequency must lie near 0 degrees. The margin is read at every downward
    unity crossing, because a resonance can lift the gain above unity again past the first one, and
    the lowest counts. Each is 180 degrees plus the phase at the crossing taken within -180 to 180,
    the angle between T and -1, and must lie between 0 and 180 degrees; otherwise the margin is 0
    and the reason says why. The phase is not unwrapped from the lowest frequency, because a loop
    whose opened return ratio has a right-half-plane pole pair below the crossover (a sharp
    resonance across which the phase rises by 180 degrees) would read 360 degrees too much.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.angle(loop))
    low = float(phase[0])
    if abs(low) > LF_PHASE_LIMIT_DEG:
        return 0.0, 0.0, f"the loop starts at {low:.1f} degrees, so it is not a negative-feedback loop"
    if magnitude[0] <= 1:
        return 0.0, 0.0, "the loop gain is below unity at the lowest frequency"
    downward = downward_crossings(magnitude)
    if downward.size == 0:
        return 0.0, 0.0, "the loop gain never falls below unity"
    worst = None
    for k in downward:
        gains = np.log(magnitude[k - 1:k + 1])
        x = gains[0] / (gains[0] - gains[1])
        logs = np.log(frequency[k - 1:k + 1])
        crossing = math.exp(logs[0] + x * (logs[1] - logs[0]))
        result = 180.0 + wrap(phase[k - 1] + x * wrap(phase[k] - phase[k - 1]))
        if worst is None or result < worst[0]:
            worst = (float(result), crossing)
    result, crossing = worst
    if not 0 < result < 180:
        return 0.0, crossing, f"the margin reads {result:.1f} degrees, outside 0 to 180"
    return result, crossing, ""


def resonance_gain(frequency, loop):
    """Highest peak of the loop-gain magnitude past the first downward unity crossing, or None
    where the magnitude only falls from there. Above 1 the loop crosses unity again, and margin()
    reads that crossing too."""
    magnitude = np.abs(loop)
    downward = downward_crossings(magnitude)
    if downward.size == 0:
        return None
    tail = magnitude[downward[0]:]
    rising = np.nonzero(np.diff(tail) > 0)[0]
    if rising.size == 0:
        return None
    return float(np.max(tail[rising[0]:]))


def divider_flatness(frequency, ratio, band=DIVIDER_BAND_HZ):
    """Worst gain error in percent and worst phase in degrees of a ratio meant to be 1 over a band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise LoopError("the sweep has too few points in the divider band")
    gain = 100 * np.max(np.abs(np.abs(ratio[inside]) - 1))
    phase = np.max(np.abs(np.degrees(np.angle(ratio[inside]))))
    return float(gain), float(phase)


def pm_figures(vectors):
    """Amplifier loop into the full load (ta) and at 200 pF alone (tb, or tb1, tb2 and so on at
    several amplifier currents, of which the lowest margin counts), its output impedance and divider."""
    frequency = vectors["frequency"]
    loaded = vector(vectors, "ta")
    figures, reasons = {}, []
    figures["pm_deg"], crossing, reason = margin(frequency, loaded)
    figures["ugf_mhz"] = crossing / 1e6
    reasons.append(reason)
    unloaded = sorted(name for name in vectors if name == "tb" or (name[:2] == "tb" and name[2:].isdigit()))
    if not unloaded:
        raise LoopError("no vector tb in the file")
    worst = None
    for name in unloaded:
        result, crossing, reason = margin(frequency, vectors[name])
        if reason:
            reasons.append(f"{name}: {reason}")
        if worst is None or result < worst[0]:
            worst = (result, crossing)
    figures["pm_noload_deg"], figures["ugf_noload_mhz"] = worst[0], worst[1] / 1e6
    figures["gain_1mhz"] = math.exp(log_interp(frequency, np.log(np.abs(loaded)), 1e6))
    figures["zout_8mhz_ohm"] = math.exp(log_interp(frequency, np.log(np.abs(vector(vectors, "zo"))), 8e6))
    figures["div_gain_err_pct"], figures["div_phase_deg"] = divider_flatness(
        frequency, 2 * vector(vectors, "div"))
    return figures, [reason for reason in reasons if reason]


def pm_sink_figures(vectors):
    """Amplifier loop into the full load while the amplifier sinks current (ta), with the peak of
    its gain past the first crossing where there is one."""
    frequency = vectors["frequency"]
    loaded = vector(vectors, "ta")
    figures = {}
    figures["pm_deg"], crossing, reason = margin(frequency, loaded)
    figures["ugf_mhz"] = crossing / 1e6
    peak = resonance_gain(frequency, loaded)
    if peak is not None:
        figures["resonance_gain"] = peak
    return figures, [reason] if reason else []


def replica_pm_figures(vectors):
    """The lower margin of the drain loops of the PMOS (tp) and NMOS (tn) replicas."""
    frequency = vectors["frequency"]
    figures, reasons = {}, []
    for name in ("tp", "tn"):
        figures[f"pm_{name}_deg"], crossing, reason = margin(frequency, vector(vectors, name))
        figures[f"ugf_{name}_mhz"] = crossing / 1e6
        if reason:
            reasons.append(f"{name}: {reason}")
    figures["pm_deg"] = min(figures["pm_tp_deg"], figures["pm_tn_deg"])
    return figures, reasons


BENCHES = {"pm": pm_figures, "pm_sink": pm_sink_figures, "replica_pm": replica_pm_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop-gain figures of an ac bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", ""))
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise LoopError("no run folder: give --dir or set SIGNOFF_DIR")
        figures, reasons = BENCHES[args.bench](load(os.path.join(args.dir, f"{args.bench}.dat")))
    except LoopError as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 2
    for reason in reasons:
        print(f"loop.py: {reason}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

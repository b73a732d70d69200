"""Figures of the model row, from the model's and the transistors' waveforms."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, load  # noqa: E402,F401

GAIN = 2.0


def window(waves, start, stop, step, names):
    """The named vectors on a uniform grid from start to stop, so that means are plain means."""
    time = waves.get("time")
    if time is None:
        raise MeasureError("no time vector")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:g} to {stop:g} s")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    try:
        return [np.interp(grid, time, waves[name.lower()]) for name in names]
    except KeyError as missing:
        raise MeasureError(f"no vector {missing} in the waveforms")


def _pair(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size == 0 or first.shape != second.shape:
        raise MeasureError("the vectors are empty or of unequal length")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a value is not finite")
    return first, second


def peak_error(vout, venv):
    """Largest |VOUT - 2 VENV|, in volts."""
    vout, venv = _pair(vout, venv)
    return float(np.max(np.abs(vout - GAIN * venv)))


def rms_error_pct(vout, venv):
    """RMS of VOUT - 2 VENV over the RMS of the target 2 VENV, in percent."""
    vout, venv = _pair(vout, venv)
    target = np.sqrt(np.mean((GAIN * venv) ** 2))
    if not target > 0:
        raise MeasureError("the envelope is zero")
    return float(100 * np.sqrt(np.mean((vout - GAIN * venv) ** 2)) / target)


def linear_share_pct(vout, i_la, load_ohm):
    """Power that the linear amplifier sources, over the power of the resistive load, in percent.

    Sunk current does not count against sourced current: the amplifier dissipates in both
    directions, so VOUT x I_LA would let them cancel.
    """
    vout, i_la = _pair(vout, i_la)
    if not load_ohm > 0:
        raise MeasureError("the load resistance must be positive")
    load = np.mean(vout ** 2) / load_ohm
    if not load > 0:
        raise MeasureError("the load takes no power")
    return float(100 * np.mean(vout * np.maximum(i_la, 0.0)) / load)


def papr_db(samples):
    """Peak to average power of an envelope, 10 log10(max e^2 / mean e^2)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasureError("the envelope is empty or not finite")
    power = np.mean(samples ** 2)
    if not power > 0:
        raise MeasureError("the envelope has no power")
    return float(10 * np.log10(np.max(samples ** 2) / power))


def agreement_pct(model, transistor):
    """100 x |model / transistor - 1| of one figure."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or not transistor > 0:
        raise MeasureError(f"no agreement of {model!r} with a transistor figure of {transistor!r}")
    return float(100 * abs(model / transistor - 1))

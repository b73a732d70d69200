"""Envelopes that drive the model: the 1 MHz sine of the track bench and an OFDM-like record."""
import numpy as np

from figures import MeasureError, papr_db

LOW = 0.25
HIGH = 1.8


def sine(step, stop, offset=1.025, amplitude=0.775, frequency=1e6):
    """The envelope source of benches/track.sp, sin(1.025 0.775 1meg)."""
    time = np.arange(0.0, stop + step / 2, step)
    return offset + amplitude * np.sin(2 * np.pi * frequency * time)


def baseband(bandwidth, duration, step, seed):
    """Complex baseband of equal tones at random phases over the bandwidth, periodic in the duration."""
    if not (bandwidth > 0 and duration > 0 and 0 < step < 1 / bandwidth):
        raise MeasureError("the record needs a positive bandwidth and duration and a step well inside the band")
    count = int(round(duration / step))
    spacing = 1 / (count * step)
    tones = np.arange(-int(bandwidth / 2 / spacing), int(bandwidth / 2 / spacing) + 1)
    spectrum = np.zeros(count, dtype=complex)
    spectrum[tones % count] = np.exp(2j * np.pi * np.random.default_rng(seed).random(tones.size))
    return np.fft.ifft(spectrum) * count


def shaped(magnitude, papr, low=0.5, high=8.0):
    """The magnitude raised to the power that gives the PAPR asked for.

    A record of tens of microseconds holds too few independent peaks to reach a PAPR of 12 dB, so
    the magnitude is expanded as |x|^k. That keeps the times of the peaks and puts more time near
    the floor, as a signal of higher crest factor does. PAPR rises monotonically with k.
    """
    if papr_db(magnitude) > papr:
        raise MeasureError(f"the record already has {papr_db(magnitude):.2f} dB, above {papr} dB")
    if papr_db(magnitude ** high) < papr:
        raise MeasureError(f"no exponent up to {high} reaches {papr} dB")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if papr_db(magnitude ** middle) < papr else (low, middle)
    return magnitude ** ((low + high) / 2)


def mapped(envelope, low=LOW, high=HIGH):
    """Linear map of the envelope from zero to its peak onto low to high volts."""
    peak = np.max(envelope)
    if not peak > 0:
        raise MeasureError("the envelope has no positive peak")
    return low + (high - low) * envelope / peak


def ofdm(bandwidth, duration, step, seed, papr=12.0):
    """OFDM-like envelope in volts, with the PAPR of its unmapped magnitude as asked."""
    return mapped(shaped(np.abs(baseband(bandwidth, duration, step, seed)), papr))


def write(samples, step, path):
    with open(path, "w") as handle:
        handle.write(f"{step:.9g}\n")
        handle.write("\n".join(f"{value:.9g}" for value in samples))
        handle.write("\n")

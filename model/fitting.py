"""Fits of the block runs to the equations of the chip-level model."""
import numpy as np


class FitError(Exception):
    pass


def levenberg(residual, start, iterations=300):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    x = np.asarray(start, dtype=float)
    r = residual(x)
    cost, damping = r @ r, 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = np.zeros_like(x)
            step[k] = 1e-6 * max(1.0, abs(x[k]))
            jacobian[:, k] = (residual(x + step) - r) / step[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            trial = x + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            r_trial = residual(trial)
            if r_trial @ r_trial < cost:
                break
            damping *= 4
            if damping > 1e12:
                return x, np.sqrt(cost / r.size)
        improvement = (cost - r_trial @ r_trial) / cost
        x, r, cost, damping = trial, r_trial, r_trial @ r_trial, damping / 3
        if improvement < 1e-10:
            break
    return x, np.sqrt(cost / r.size)


def _relative(model, measured):
    error = (model - measured) / np.abs(measured)
    return np.concatenate([error.real, error.imag])


def admittance(s, r1, l1, r2, l2, r3, l3, rg, lg):
    """Closed-loop output admittance: the loop branch L_eq, two damped branches and a fast one."""
    return 1 / (r1 + s * l1) + 1 / (r2 + s * l2) + 1 / (r3 + s * l3) + 1 / (rg + s * lg)


def source(s, tz1, tp1, tz2, tp2, delay):
    """Closed-loop source per volt of envelope, unity at dc: two lead-lag pairs and a delay."""
    return (1 + s * tz1) / (1 + s * tp1) * (1 + s * tz2) / (1 + s * tp2) * np.exp(-s * delay)


def fit_admittance(frequency, y, band=(1e5, 60e6)):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    s, y = 2j * np.pi * frequency[inside], y[inside]
    if inside.sum() < 12:
        raise FitError("too few points of the output admittance in the fitted band")

    # loop branch from the lowest frequency, the others from a few starting corners
    l1 = abs(1 / (s[0] * y[0]))
    best = None
    for middle in (1e6, 3e6):
        for upper in (10e6, 40e6):
            start = np.log([2 * np.pi * 1e4 * l1, l1, 20.0, 20.0 / (2 * np.pi * middle), 60.0,
                            60.0 / (2 * np.pi * upper), 100.0, 100.0 / (2 * np.pi * 100e6)])
            logs, error = levenberg(lambda x: _relative(admittance(s, *np.exp(x)), y), start)
            if best is None or error < best[1]:
                best = (logs, error)
    values = np.exp(best[0])

    # the three damped branches are interchangeable, so they are named in falling time constant
    branches = sorted(values[2:].reshape(3, 2).tolist(), key=lambda branch: -branch[1] / branch[0])
    values = [*values[:2], *(value for branch in branches for value in branch)]
    names = ["la_r1", "la_l1", "la_r2", "la_l2", "la_r3", "la_l3", "la_rg", "la_lg"]
    return dict(zip(names, values)), best[1]


def fit_source(frequency, vth, band=(1e5, 30e6)):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    s, vth = 2j * np.pi * frequency[inside], vth[inside]
    if inside.sum() < 12:
        raise FitError("too few points of the closed-loop source in the fitted band")

    # one fast pair and one slow pair, from a few starting corners
    best = None
    for tp1 in (10e-9, 30e-9, 60e-9):
        for tp2 in (50e-9, 100e-9, 200e-9, 400e-9):
            start = np.log([abs(vth[0]), 0.75 * tp1, tp1, 1.1 * tp2, tp2, 1e-9])
            logs, error = levenberg(lambda x: _relative(np.exp(x[0]) * source(s, *np.exp(x[1:])), vth), start)
            if best is None or error < best[1]:
                best = (logs, error)
    logs, error = best
    names = ["la_tz1", "la_tp1", "la_tz2", "la_tp2", "la_delay"]
    return dict(zip(names, np.exp(logs[1:]))), np.exp(logs[0]), error


def feedforward(s, g, tau, tz1, tp1, tz2, tp2):
    """Norton current per volt of switch node: a pole and two lead-lag pairs."""
    return g / (1 + s * tau) * (1 + s * tz1) / (1 + s * tp1) * (1 + s * tz2) / (1 + s * tp2)


def fit_feedforward(frequency, current, band=(1e6, 30e6)):
    """Feed-forward Norton current from its low-frequency level and corner, then a few starting pairs.

    The band starts at 1 MHz, the lowest switching frequency of a phase, because below it the loop
    absorbs the feed-forward current and the Norton estimate turns with the loop's own doublet.
    """
    inside = (frequency >= band[0]) & (frequency <= band[1])
    s, current = 2j * np.pi * frequency[inside], current[inside]
    if inside.sum() < 12:
        raise FitError("too few points of the feed-forward transfer in the fitted band")
    sign = np.sign(current[0].real) or -1.0
    level = abs(current[0])
    below = np.nonzero(np.abs(current) < level / np.sqrt(2))[0]
    corner = frequency[inside][below[0]] if below.size else frequency[inside][-1]
    tau = 1 / (2 * np.pi * corner)

    best = None
    for first, second in ((5e-9, 3e-9), (3e-9, 5e-9), (20e-9, 10e-9), (10e-9, 20e-9)):
        for ratio in (0.3, 1.0, 3.0):
            for tp1 in (5e-9, 20e-9, 60e-9):
                start = np.log([level, tau, ratio * tp1, tp1, first, second])
                logs, error = levenberg(lambda x: _relative(sign * feedforward(s, *np.exp(x)), current), start)
                if best is None or error < best[1]:
                    best = (logs, error)
    values = np.exp(best[0])
    names = ["la_ff_tau", "la_ff_tz1", "la_ff_tp1", "la_ff_tz2", "la_ff_tp2"]
    return {"la_ff_g": float(sign * values[0]), **dict(zip(names, map(float, values[1:])))}, best[1]


def amplifier(ac, dc, worst=0.05):
    """Amplifier parameters from its three ac runs (envelope, output current, switch node) and its dc sweep."""
    try:
        frequency = ac["frequency"]
        v1, i1 = ac["vr1"] + 1j * ac["vi1"], ac["ir1"] + 1j * ac["ii1"]
        v2, i2 = ac["vr2"] + 1j * ac["vi2"], ac["ir2"] + 1j * ac["ii2"]
        v3, i3 = ac["vr3"] + 1j * ac["vi3"], ac["ir3"] + 1j * ac["ii3"]
        venv, vout = dc["v-sweep"], dc["vo"]
    except KeyError as missing:
        raise FitError(f"the amplifier runs lack the vector {missing}")

    # the injected ac current leaves the output, so the amplifier sources it
    impedance = -v2 / i2
    thevenin = v1 + i1 * impedance
    norton = i3 + v3 / impedance

    p, errors = {}, {}
    fitted, errors["admittance"] = fit_admittance(frequency, 1 / impedance)
    p.update(fitted)
    fitted, gain_ac, errors["source"] = fit_source(frequency, thevenin)
    p.update(fitted)
    fitted, errors["feedforward"] = fit_feedforward(frequency, norton)
    p.update(fitted)
    bad = {name: error for name, error in errors.items() if not error <= worst}
    if bad:
        raise FitError("poor fit of the amplifier: " + ", ".join(f"{name} {100 * e:.0f}% rms" for name, e in bad.items()))

    # The ac gain at the lowest frequency can differ a little from the dc gain, so the model takes
    # the ac gain and an offset that makes it exact at dc in the middle of the envelope range.
    gain, offset = np.polyfit(venv, vout, 1)
    middle = (venv[0] + venv[-1]) / 2
    p.update(la_gain=gain_ac, la_offset=offset + (gain - gain_ac) * middle, la_gain_dc=gain,
             la_fit_error=max(errors.values()))
    return p


def sensor_shape(s, tz, w0, zeta, delay):
    """Replica sensor dynamics, unity at dc: a zero, a resonant pair and a delay."""
    return (1 + s * tz) / (1 + 2 * zeta * s / w0 + (s / w0) ** 2) * np.exp(-s * delay)


def fit_sensor_shape(frequency, h, band=(1e5, 30e6)):
    # Above 30 MHz VISNS has fallen below 0.4 of its low-frequency gain and turns through a
    # notch that no second-order form follows, so the band stops there.
    inside = (frequency >= band[0]) & (frequency <= band[1])
    s, h = 2j * np.pi * frequency[inside], h[inside] / abs(h[0])
    if inside.sum() < 8:
        raise FitError("too few points of the sensor transfer in the fitted band")
    peak = frequency[inside][np.argmax(np.abs(h))]

    def unpack(x):
        return x[0] * 1e-9, np.exp(x[1]), np.exp(x[2]), np.exp(x[3])

    start = [0.0, np.log(2 * np.pi * max(peak, 1e6) * 1.5), np.log(0.5), np.log(2e-9)]
    x, error = levenberg(lambda x: _relative(sensor_shape(s, *unpack(x)), h), start)
    return dict(zip(["rs_tz", "rs_w0", "rs_zeta", "rs_delay"], unpack(x))), error


def sensor(dc, ac=None, span=(-15e-3, 30e-3), worst=0.15):
    """VISNS = V0 + gain I_LA over the linear span, the levels where it clips, and its dynamics."""
    try:
        current, visns = dc["ila"], dc["vis"]
    except KeyError as missing:
        raise FitError(f"the sensor run lacks the vector {missing}")
    inside = (current >= span[0]) & (current <= span[1])
    if inside.sum() < 10:
        raise FitError("the sensor sweep does not cover its linear span")
    gain, v0 = np.polyfit(current[inside], visns[inside], 1)
    if gain <= 0:
        raise FitError("VISNS does not rise with the amplifier current")
    p = {"rs_v0": v0, "rs_gain": gain, "rs_vmax": float(np.max(visns)), "rs_vmin": float(np.min(visns))}
    if ac is not None:
        try:
            h = (ac["hr2"] + 1j * ac["hi2"]) / (ac["ir2"] + 1j * ac["ii2"])
        except KeyError as missing:
            raise FitError(f"the sensor run lacks the vector {missing}")
        shape, error = fit_sensor_shape(ac["frequency"], h)
        if not error <= worst:
            raise FitError(f"poor fit of the sensor dynamics, {100 * error:.0f}% rms")
        p.update(shape)
    return p

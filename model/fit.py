"""Fits of the event model's parameters to block bench results."""
import math
import re

import numpy as np
from scipy import optimize

import culspike_model as model

OTA_SPAN = 0.6
OTA_STEP = 0.005
GM_SPAN = 0.015
DECAY_FROM = 30e-6


class FitError(Exception):
    pass


def ota_table(sweeps):
    """(x - u grid, u levels, current into vg in A) from {u: (x - u, current in A)}."""
    if not sweeps:
        raise FitError("no OTA sweep")
    grid = np.round(np.arange(-OTA_SPAN, OTA_SPAN + OTA_STEP / 2, OTA_STEP), 6)
    levels = np.array(sorted(sweeps))
    rows = []
    for u in levels:
        d, current = (np.asarray(v, dtype=float) for v in sweeps[u])
        if len(d) != len(current) or len(d) < 10:
            raise FitError(f"OTA sweep at u = {u:g} V has {len(d)} points")
        if np.any(np.diff(d) <= 0):
            raise FitError(f"OTA sweep at u = {u:g} V does not rise in x - u")
        if d[0] > -OTA_SPAN + 1e-6 or d[-1] < OTA_SPAN - 1e-6:
            raise FitError(f"OTA sweep at u = {u:g} V covers {d[0]:g} to {d[-1]:g} V, not +-{OTA_SPAN:g}")
        if not np.all(np.isfinite(current)):
            raise FitError(f"OTA sweep at u = {u:g} V holds a current that is not a number")
        rows.append(np.interp(grid, d, current))
    return grid, levels, np.array(rows)


def resting_point(d, current):
    """Vm, the one rising zero of the current, and gm, its slope fitted over +-15 mV."""
    d = np.asarray(d, dtype=float)
    current = np.asarray(current, dtype=float)
    rising = np.nonzero((current[:-1] <= 0) & (current[1:] > 0))[0]
    falling = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if len(rising) != 1 or len(falling):
        raise FitError(f"the OTA current has {len(rising)} rising and {len(falling)} falling zeros, not one rising")
    k = rising[0]
    vm = d[k] - current[k] * (d[k + 1] - d[k]) / (current[k + 1] - current[k])
    near = np.abs(d - vm) <= GM_SPAN + 1e-9
    if np.count_nonzero(near) < 3:
        raise FitError("too few points of the OTA sweep near its zero")
    gm = np.polyfit(d[near], current[near], 1)[0]
    if gm <= 0:
        raise FitError("the OTA's slope at its zero is not positive")
    return float(vm), float(gm)


def level_row(levels, currents, u):
    """The sweep taken at u, within 1 mV."""
    found = np.nonzero(np.abs(np.asarray(levels) - u) < 1e-3)[0]
    if len(found) != 1:
        raise FitError(f"no OTA sweep at u = {u:g} V")
    return currents[found[0]]


def leak_decay(t, jump, c, tau_p, level, d, levels, currents, i_vg):
    """The model's threshold at times t (from the packet) after a jump from rest at a fixed u."""
    params = model.Parameters(v0=0.0, c=c, ota_d=d, ota_u=levels, ota_i=currents, tau_p=tau_p,
                              i_vg=i_vg, trip_rise=1e3, trip_fall=-1e3)
    stimulus = model.Stimulus(level=level, tone=0.0, burst=0.0)
    rest = model.resting_threshold(params, level)
    step = min(1e-6, float(t[-1]) / 2000)
    run = model.simulate(params, stimulus, t_end=float(t[-1]) + 2 * step, step=step, x0=rest + jump,
                         i0=-i_vg, trace_every=1)
    x = np.interp(t, run.trace[:, 0], run.trace[:, 1])
    return x - rest


def two_exponentials(t, y):
    """y = a (t1 exp(-t/t1) - t2 exp(-t/t2)) / (t1 - t2), t1 > t2: the linear
    leak loop's answer to a jump at t = 0. Returns a, t1, t2."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    early = slice(0, len(t) // 4 + 2)
    if len(t) < 10 or np.any(y[early] <= 0):
        raise FitError("the decay is not above its final level")
    slope, intercept = np.polyfit(t[early], np.log(y[early]), 1)
    if slope >= 0:
        raise FitError("the threshold does not decay")
    guess = [math.log(y[0]), math.log(-0.5 / slope), math.log(-0.1 / slope)]

    def shape(q):
        a, t1, t2 = math.exp(q[0]), math.exp(q[1]), math.exp(q[2])
        if abs(t1 - t2) < 1e-3 * t1:
            t2 = t1 * (1 - 1e-3)
        return a * (t1 * np.exp(-t / t1) - t2 * np.exp(-t / t2)) / (t1 - t2)

    found = optimize.least_squares(lambda q: (shape(q) - y) / y[0], guess, method="lm")
    a, t1, t2 = np.exp(found.x)
    if t2 > t1:
        t1, t2 = t2, t1
    return float(a), float(t1), float(t2)


def leak_loop(t, x, t_mid, x_final, d, levels, currents, i_vg, level=0.9):
    """Fit the jump, C and tau_p of the model to a decay x(t) after a packet at
    t_mid, from 30 us after it on, against the OTA's measured current.
    Returns jump, c, tau_p."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    keep = t >= t_mid + DECAY_FROM
    age = t[keep] - t_mid
    if len(age) < 50:
        raise FitError("too few points after the packet")
    grid = np.linspace(age[0], age[-1], 400)
    y = np.interp(grid, age, x[keep] - x_final)
    a, t1, t2 = two_exponentials(grid, y)
    _, gm = resting_point(d, level_row(levels, currents, level))
    guess = [math.log(a), math.log(gm * (t1 + t2)), math.log(t1 * t2 / (t1 + t2))]

    def error(q):
        jump, c, tau_p = np.exp(q)
        return (leak_decay(grid, jump, c, tau_p, level, d, levels, currents, i_vg) - y) / a

    found = optimize.least_squares(error, guess, x_scale=0.1, diff_step=1e-3, max_nfev=200)
    if not found.success:
        raise FitError(f"the leak loop fit did not converge: {found.message}")
    jump, c, tau_p = np.exp(found.x)
    misfit = float(np.sqrt(np.mean(found.fun ** 2)))
    if misfit > 0.05:
        raise FitError(f"the leak loop fit misses the decay by {misfit:.3f} of the jump (rms)")
    return float(jump), float(c), float(tau_p)


def packet_overshoot(t, x, t_rise, t_fall, settled):
    """How far x rises above its settled level while the packet moves (ph2)."""
    t = np.asarray(t, dtype=float)
    inside = (t >= t_rise) & (t <= t_fall)
    if np.count_nonzero(inside) < 3 or t_fall <= t_rise:
        raise FitError("too few points inside ph2")
    return max(0.0, float(np.max(np.asarray(x, dtype=float)[inside]) - settled))


def vg_current(d, levels, currents, margin, level=0.9):
    """The current into vg besides the OTA's that holds x - u at margin."""
    row = level_row(levels, currents, level)
    if not d[0] <= margin <= d[-1]:
        raise FitError(f"resting margin {margin:g} V lies outside the OTA sweep")
    return -float(np.interp(margin, d, row))


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def printed_figures(text, names):
    """The last value printed as 'name = number' for each of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise FitError(f"{match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"not printed: {' '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"not a finite number: {' '.join(bad)}")
    return found


def worst_difference(model_counts, transistor_counts):
    """Largest |model - transistors| over windows given in the same order."""
    if len(model_counts) != len(transistor_counts) or not model_counts:
        raise FitError("model and transistor counts cover different windows")
    return max(abs(int(a) - int(b)) for a, b in zip(model_counts, transistor_counts))

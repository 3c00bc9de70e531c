"""Reading ngspice wrdata output and the measures every culspike bench shares."""
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for number, line in enumerate(f, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(v) for v in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    missing = [c for c in columns if c not in header]
    if missing:
        raise MeasureError(f"{path}: columns missing: {' '.join(missing)}")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, header.index(name)] for name in columns}


def crossings(t, v, level, rising):
    """Interpolated times where v crosses level upward (rising) or downward."""
    above = v > level
    times = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[i + 1]) != rising:
            continue
        frac = (level - v[i]) / (v[i + 1] - v[i])
        times.append(float(t[i] + frac * (t[i + 1] - t[i])))
    return times


def check_window(t, t0, t1):
    """A window [t0, t1] must lie inside the run and be of positive length."""
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9) or t1 <= t0:
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the run")


def count_spikes(t, spike, vdd, t0, t1):
    """Rising edges of spike through vdd/2 in [t0, t1)."""
    check_window(t, t0, t1)
    return sum(1 for r in crossings(t, spike, vdd / 2, True) if t0 <= r < t1)


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1]: the trapezoid integral over the
    simulator's own points, ends interpolated, divided by t1 - t0. Resampling on
    a grid would weight the dense points around each switching edge."""
    check_window(t, t0, t1)
    t1 = min(t1, float(t[-1]))
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vs, ts) / (t1 - t0))


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise MeasureError("SIGNOFF_VDD is not set: run under signoff") from None
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number") from None


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def longest_inside(t, v, lo, hi, t0=0.0):
    """Longest continuous stay of v strictly between lo and hi from t0 on, with v
    linear between points, so that a step that jumps the band counts its own
    share of time."""
    if not lo < hi:
        raise MeasureError(f"band {lo:g} to {hi:g} is empty")
    check_window(t, t0, t[-1])
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    steps = np.nonzero(t[1:] > t0)[0]
    ta = np.maximum(t[steps], t0)
    tb = t[steps + 1]
    va = np.interp(ta, t, v)
    vb = v[steps + 1]

    # the share [a, b] of each step inside the band
    flat = va == vb
    slope = np.where(flat, 1.0, vb - va)
    s_lo = (lo - va) / slope
    s_hi = (hi - va) / slope
    a = np.where(flat, np.where((va > lo) & (va < hi), 0.0, 1.0),
                 np.maximum(0.0, np.minimum(s_lo, s_hi)))
    b = np.where(flat, np.where((va > lo) & (va < hi), 1.0, 0.0),
                 np.minimum(1.0, np.maximum(s_lo, s_hi)))
    inside = a < b
    if not np.any(inside):
        return 0.0

    # a stay runs on across a point where one step leaves the band at its end
    # and the next enters it at its start
    reaches_end = inside & (b >= 1.0)
    carried = np.concatenate(([False], reaches_end[:-1])) & inside & (a <= 0.0)
    stay = np.cumsum(inside & ~carried)
    length = (b - a) * (tb - ta)
    return float(np.max(np.bincount(stay[inside], weights=length[inside])))


def settle_time(t, v, band):
    """Last time that v leaves band of its final value; the run's start if never."""
    final = float(v[-1])
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return float(t[0])
    i = outside[-1]
    level = final + band if v[i] > final else final - band
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + frac * (t[i + 1] - t[i]))


def flag_errors(t, flag, level, edges, allowed, end, settle):
    """Window edges at which a logic flag leaves its expected sequence.

    edges[k] is the time of window edge k and allowed[k] the set of states
    (0, 1) that the flag may hold from settle after it until edges[k + 1], or
    until end after the last edge. Edge k counts one error if the flag, read
    against level at edges[k] + settle, holds a state outside allowed[k]; if it
    crosses level between edges[k] + settle and the next edge; or if it crosses
    level more than once within settle of edges[k]. Crossings before the first
    edge count against the first edge, whose state must then hold from the
    record's start."""
    return sum(flag_edge_errors(t, flag, level, edges, allowed, end, settle))


def flag_edge_errors(t, flag, level, edges, allowed, end, settle):
    """flag_errors edge by edge: a list of booleans, True where edge k errs."""
    if len(edges) != len(allowed) or not edges:
        raise MeasureError("flag_errors needs one set of allowed states for each edge")
    if np.any(np.diff(edges) <= settle) or end <= edges[-1] + settle:
        raise MeasureError("window edges closer together than the settling time")
    check_window(t, t[0], end)
    changes = np.array(crossings(t, flag, level, True) + crossings(t, flag, level, False))
    stops = list(edges[1:]) + [end]
    errors = []
    for k, (edge, stop) in enumerate(zip(edges, stops)):
        start = t[0] if k == 0 else edge
        wrong = int(held_state(t, flag, level, edge + settle)) not in allowed[k]
        late = np.any((changes >= edge + settle) & (changes < stop))
        early = changes[(changes >= start) & (changes < edge + settle)]
        errors.append(bool(wrong or late or len(early) > (1 if k else 0)))
    return errors


def held_state(t, flag, level, when):
    """The logic state of flag at when, read against level."""
    return float(np.interp(when, t, flag)) > level

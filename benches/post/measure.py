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

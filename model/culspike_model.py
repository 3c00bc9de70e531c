"""Event model of one culspike channel.

Between events the threshold x follows the leak OTA through its mirror pole:

    C dx/dt    = -(i + i_vg)
    tau_p di/dt = I_ota(x - u, u) - i

I_ota is the OTA's current into vg, measured against x - u at a few levels of
u (linear near Vm, saturating outside). i_vg is the rest of the current into
vg (switch leakage), which moves the resting margin. The comparator's decision
turns high when u - x rises past trip_rise plus a noise draw and low when it
falls below trip_fall; its output follows the decision a delay later. The
pulse generator fires whenever it is armed and the output is high; its spike
(ph2) starts fire_to_ph2 later and the packet adds V0 to x at mid-ph2. It
rearms a refractory time after it fired. While the packet settles, x
overshoots its new level for a few microseconds, which drives the comparator
low unless u - x stays above trip_fall through the overshoot; the decision
then starts afresh from the new level.
"""
import dataclasses
import math

import numba
import numpy as np

FREQUENCY = 1e3
IDLE_LEVEL = 0.9
IDLE_TONE = 0.01
BURST_START = 15e-3
BURST_STOP = 45e-3


@dataclasses.dataclass
class Stimulus:
    """u = level + tone sin(w t) + burst sin(w (t - start)) from start to stop."""

    level: float = IDLE_LEVEL
    tone: float = IDLE_TONE
    burst: float = 0.29
    start: float = BURST_START
    stop: float = BURST_STOP
    frequency: float = FREQUENCY

    def array(self):
        return np.array([self.level, self.tone, self.burst, self.start, self.stop, self.frequency])

    def __call__(self, t):
        return np.vectorize(lambda s: input_level(s, self.array()))(t)


@dataclasses.dataclass
class Parameters:
    v0: float                      # V
    c: float                       # F
    ota_d: np.ndarray              # x - u grid, V
    ota_u: np.ndarray              # u levels, V
    ota_i: np.ndarray              # current into vg, A, one row per u level
    tau_p: float = 0.0             # s
    i_vg: float = 0.0              # A
    trip_rise: float = 0.006       # u - x, V
    trip_fall: float = -0.006      # V
    delay_rise: float = 10e-6      # s
    delay_fall: float = 10e-6      # s
    fire_to_ph2: float = 1e-6      # s
    ph2: float = 12e-6             # s
    refractory: float = 45e-6      # s
    noise: float = 0.0             # V rms, input referred
    overshoot: float = 0.0         # V
    seed: int = 1

    def table(self):
        d = np.asarray(self.ota_d, dtype=float)
        u = np.asarray(self.ota_u, dtype=float)
        i = np.asarray(self.ota_i, dtype=float).reshape(len(u), len(d))
        if len(d) < 2 or np.any(np.diff(d) <= 0) or np.any(np.diff(u) <= 0):
            raise ValueError("the OTA table needs rising x - u and u grids")
        return d, u, i

    def numbers(self):
        return np.array([self.v0, self.c, self.tau_p, self.i_vg, self.trip_rise, self.trip_fall,
                         self.delay_rise, self.delay_fall, self.fire_to_ph2, self.ph2,
                         self.refractory, self.overshoot])


@numba.njit
def input_level(t, s):
    w = 2.0 * math.pi * s[5]
    u = s[0] + s[1] * math.sin(w * t)
    if s[3] <= t < s[4]:
        u += s[2] * math.sin(w * (t - s[3]))
    return u


@numba.njit
def bracket(value, grid):
    """Index of the grid interval holding value and the fraction across it, held at the ends."""
    n = len(grid)
    if n == 1 or value <= grid[0]:
        return 0, 0.0
    if value >= grid[n - 1]:
        return n - 2, 1.0
    k = np.searchsorted(grid, value) - 1
    return k, (value - grid[k]) / (grid[k + 1] - grid[k])


@numba.njit
def ota_current(d, u, table_d, table_u, table_i):
    """Bilinear in the table, held at its edges."""
    k, f = bracket(d, table_d)
    j, g = bracket(u, table_u)
    low = table_i[j, k] + f * (table_i[j, k + 1] - table_i[j, k])
    if len(table_u) == 1:
        return low
    high = table_i[j + 1, k] + f * (table_i[j + 1, k + 1] - table_i[j + 1, k])
    return low + g * (high - low)


@numba.njit
def slopes(t, x, i, p, s, table_d, table_u, table_i):
    u = input_level(t, s)
    target = ota_current(x - u, u, table_d, table_u, table_i)
    if p[2] > 0.0:
        return -(i + p[3]) / p[1], (target - i) / p[2]
    return -(target + p[3]) / p[1], 0.0


@numba.njit
def settle_lag(t, x, i, p, s, table_d, table_u, table_i):
    """Without a mirror pole the current is the OTA's own."""
    if p[2] > 0.0:
        return i
    u = input_level(t, s)
    return ota_current(x - u, u, table_d, table_u, table_i)


@numba.njit
def rk4(t, x, i, h, p, s, table_d, table_u, table_i):
    i = settle_lag(t, x, i, p, s, table_d, table_u, table_i)
    k1x, k1i = slopes(t, x, i, p, s, table_d, table_u, table_i)
    k2x, k2i = slopes(t + h / 2, x + h / 2 * k1x, i + h / 2 * k1i, p, s, table_d, table_u, table_i)
    k3x, k3i = slopes(t + h / 2, x + h / 2 * k2x, i + h / 2 * k2i, p, s, table_d, table_u, table_i)
    k4x, k4i = slopes(t + h, x + h * k3x, i + h * k3i, p, s, table_d, table_u, table_i)
    x = x + h / 6 * (k1x + 2 * k2x + 2 * k3x + k4x)
    i = i + h / 6 * (k1i + 2 * k2i + 2 * k3i + k4i)
    return x, settle_lag(t + h, x, i, p, s, table_d, table_u, table_i)


NEVER = 1e30


@numba.njit
def run_events(t_end, step, x, i, p, s, table_d, table_u, table_i, draws, trace_every):
    """The event loop. Returns spike times (ph2 rises), packet times and a trace
    of (t, x, u) every trace_every steps."""
    v0, trip_rise, trip_fall = p[0], p[4], p[5]
    delay_rise, delay_fall, fire_to_ph2, ph2, refractory, overshoot = p[6], p[7], p[8], p[9], p[10], p[11]

    spikes = np.empty(100000)
    packets = np.empty(100000)
    n_spikes = 0
    n_packets = 0
    trace = np.empty((int(t_end / step / max(trace_every, 1)) + 20000, 3))
    n_trace = 0

    # comparator: decision now, output delayed; one output edge pending at most
    noise_at = 0
    trip = trip_rise + draws[noise_at]
    u = input_level(0.0, s)
    decision = u - x > trip
    if decision:
        noise_at += 1
        trip = trip_fall + draws[noise_at]
    output = decision
    edge_at = NEVER
    edge_to = output

    # pulse generator
    armed = True
    rearm_at = NEVER
    packet_due = np.full(8, NEVER)

    if output:
        armed = False
        rearm_at = refractory
        spikes[0] = fire_to_ph2
        n_spikes = 1
        packet_due[0] = fire_to_ph2 + 0.5 * ph2

    t = 0.0
    steps = 0
    while t < t_end:
        due = min(t + step, t_end, edge_at, rearm_at, packet_due.min())
        h = due - t
        x_new, i_new = rk4(t, x, i, h, p, s, table_d, table_u, table_i)
        u_new = input_level(due, s)

        # a decision change inside the step: bisect for its time
        crossed = (not decision and u_new - x_new > trip) or (decision and u_new - x_new < trip)
        if crossed:
            lo, hi = 0.0, h
            for _ in range(40):
                mid = 0.5 * (lo + hi)
                xm, _ = rk4(t, x, i, mid, p, s, table_d, table_u, table_i)
                gm = input_level(t + mid, s) - xm - trip
                if (gm > 0.0) != decision:
                    hi = mid
                else:
                    lo = mid
            due = t + hi
            x_new, i_new = rk4(t, x, i, hi, p, s, table_d, table_u, table_i)
        t, x, i = due, x_new, i_new

        if crossed:
            decision = not decision
            noise_at = (noise_at + 1) % len(draws)
            trip = (trip_fall if decision else trip_rise) + draws[noise_at]
            edge_at = t + (delay_rise if decision else delay_fall)
            edge_to = decision

        # timed events; the generator fires whenever it is armed and triggered
        if t >= edge_at:
            edge_at = NEVER
            output = edge_to
        if t >= rearm_at:
            rearm_at = NEVER
            armed = True
        if output and armed:
            armed = False
            rearm_at = t + refractory
            spikes[n_spikes] = t + fire_to_ph2
            n_spikes += 1
            for k in range(len(packet_due)):
                if packet_due[k] == NEVER:
                    packet_due[k] = t + fire_to_ph2 + 0.5 * ph2
                    break
        landed = False
        for k in range(len(packet_due)):
            if t >= packet_due[k]:
                packet_due[k] = NEVER
                x += v0
                packets[n_packets] = t
                n_packets += 1
                landed = True

        # the packet's overshoot, then its new level, can move u - x past a trip point
        g = input_level(t, s) - x
        if landed and decision and g - overshoot < trip:
            decision = False
            noise_at = (noise_at + 1) % len(draws)
            trip = trip_rise + draws[noise_at]
            edge_at = t + delay_fall
            edge_to = False
        if (not decision and g > trip) or (decision and g < trip):
            decision = not decision
            noise_at = (noise_at + 1) % len(draws)
            trip = (trip_fall if decision else trip_rise) + draws[noise_at]
            edge_at = t + (delay_rise if decision else delay_fall)
            edge_to = decision

        steps += 1
        if trace_every > 0 and (steps % trace_every == 0) and n_trace < len(trace):
            trace[n_trace, 0] = t
            trace[n_trace, 1] = x
            trace[n_trace, 2] = input_level(t, s)
            n_trace += 1
        if n_spikes >= len(spikes) - 1:
            break
    return spikes[:n_spikes], packets[:n_packets], trace[:n_trace]


def resting_threshold(params, u):
    """x where the OTA's current cancels i_vg, at a fixed u."""
    d, levels, currents = params.table()
    total = np.array([ota_current(v, u, d, levels, currents) for v in d]) + params.i_vg
    above = np.nonzero((total[:-1] <= 0) & (total[1:] > 0))[0]
    if len(above) != 1:
        raise ValueError(f"the OTA current crosses -i_vg {len(above)} times at u = {u:g} V")
    k = above[0]
    return u + d[k] - total[k] * (d[k + 1] - d[k]) / (total[k + 1] - total[k])


@dataclasses.dataclass
class Run:
    spikes: np.ndarray
    packets: np.ndarray
    trace: np.ndarray

    def count(self, t0, t1):
        return int(np.count_nonzero((self.spikes >= t0) & (self.spikes < t1)))


def simulate(params, stimulus, t_end=40e-3, step=1e-6, x0=None, i0=None, trace_every=0):
    """Run the channel from rest at u(0). x0 and i0 override the resting
    threshold and the OTA's current at the start."""
    d, levels, currents = params.table()
    s = stimulus.array()
    u0 = input_level(0.0, s)
    if x0 is None:
        x0 = resting_threshold(params, u0)
    if i0 is None:
        i0 = ota_current(x0 - u0, u0, d, levels, currents)
    draws = np.random.default_rng(params.seed).normal(0.0, params.noise, 65536)
    spikes, packets, trace = run_events(t_end, step, float(x0), float(i0), params.numbers(), s,
                                        d, levels, currents, draws, trace_every)
    return Run(spikes, packets, trace)

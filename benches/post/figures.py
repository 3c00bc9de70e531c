"""Figures of the culspike benches, from the data that each deck writes.

    python3 benches/post/figures.py BENCH      (in the run folder, under signoff)

jump: the threshold after one packet is fitted 30 to 300 us after ph2,

    x(t) - x_base = A * exp(-(t - t_mid) / tau_fit),

and V0 = A - integral(u - u_base) dt / tau_d removes the step's own leak charge.
tau_d is the time from mid-ph2 until x has come 63% of the way back to x(16 ms).
lag is the time to come 10% of the way back less that of a single pole with
the same 63% time, tau_d ln(1/0.9): zero for one pole, about the second time
constant where that one is short. Spikes are rising edges
of the spike net through vdd/2; busy_mid_us is the longest stay of the pulse
generator's busy net between 20% and 80% of vdd.

channel: flag_errors counts the window edges from 10 to 70 ms (rising edges of
win through vdd/2) at which the co-simulated counter's speech flag, read
through vdd/2 from 10 us after the edge (win's synchroniser and edge detector
take three clk periods, 6 us at 0.5 MHz) until the next edge, breaks the
expected sequence: low after 10 ms, high or low after 20 ms, high after 30, 40
and 50 ms, high or low after 60 ms, low after 70 ms. So speech rises once, at
the 20 or the 30 ms edge, falls once, at the 60 or the 70 ms edge, and makes no
other change. An edge also counts if speech changes between the edge's 10 us
and the next edge, or more than once within those 10 us; a change before the
10 ms edge counts against it. The 80 ms edge ends the run and is not judged.
onset must be high through the one window after the edge at which speech
rose, as read, and low otherwise; offset likewise after the edge at which it
fell. Each is read the same way as speech, and an edge counts once however
many of the three flags break there.
"""
import math
import os
import sys

import numpy as np

from measure import (MeasureError, corner_vdd, count_spikes, crossings, flag_edge_errors,
                     held_state, longest_inside, read_wrdata, run_folder, settle_time,
                     window_mean)

STEP_AT = 8e-3
BASE_FROM, BASE_TO = 7.5e-3, 8.0e-3
FIT_FROM, FIT_TO = 30e-6, 300e-6
FIT_STEP = 0.1e-6
FINAL_SPAN = 0.1e-3
SETTLE_BAND = 5e-3
BUSY_FROM = 20e-6   # once the 10 us supply ramp is over

BUSY = "busy"
JUMP_COLUMNS = ("time", "v(xdut.thr)", "v(in)", "v(spike)", "v(xdut.vg)", "v(vref)",
                "v(xdut.xcore.ph2e)", BUSY)
IDLE_COLUMNS = ("time", "v(spike)", "v(xdut.thr)", "v(in)")
SPIKE_COLUMNS = ("time", "v(spike)")
BUSY_COLUMNS = ("time", "v(spike)", BUSY)
CHANNEL_COLUMNS = ("time", "v(spike)", "v(vdd)", "i(vsup)", "i(vrefs)", BUSY,
                   "v(win)", "v(speech)", "v(onset)", "v(offset)")
VREF = 0.5

# speech after each window edge of the channel bench, and the run's end
SPEECH_EXPECTED = ((10e-3, {0}), (20e-3, {0, 1}), (30e-3, {1}), (40e-3, {1}),
                   (50e-3, {1}), (60e-3, {0, 1}), (70e-3, {0}))
CHANNEL_END = 80e-3
FLAG_SETTLE = 10e-6
EDGE_SLACK = 1e-6


def jump_run(run, vdd):
    """One packet of the jump bench: v0_mv, tau_ms, fit_tau_ms, lag_us,
    decay_undershoot_mv, vg_error_mv, busy_mid_us."""
    t = run["time"]
    x = run["v(xdut.thr)"]
    u = run["v(in)"]
    half = vdd / 2

    rises = [r for r in crossings(t, run["v(spike)"], half, True) if r > STEP_AT - 0.1e-3]
    falls = [f for f in crossings(t, run["v(spike)"], half, False) if f > STEP_AT - 0.1e-3]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"the step fired {len(rises)} packets, not exactly one")
    t_rise, t_fall = rises[0], falls[0]
    t_mid = 0.5 * (t_rise + t_fall)

    x_base = window_mean(t, x, BASE_FROM, BASE_TO)
    u_base = window_mean(t, u, BASE_FROM, BASE_TO)

    # fitted on an even grid: the simulator crowds its points at supply ripple
    # edges, which would weight some half-periods of x's ripple over others
    sel = (t >= t_fall + FIT_FROM) & (t <= t_fall + FIT_TO)
    if np.count_nonzero(sel) < 5:
        raise MeasureError("too few points in the fit window")
    grid = np.arange(t_fall + FIT_FROM, t_fall + FIT_TO, FIT_STEP)
    rise = np.interp(grid, t, x) - x_base
    if np.any(rise <= 0):
        raise MeasureError("the threshold is not above its baseline after the packet")
    slope, intercept = np.polyfit(grid - t_mid, np.log(rise), 1)
    if slope >= 0:
        raise MeasureError("the threshold does not decay after the packet")
    jump = math.exp(intercept)
    fit_tau = -1.0 / slope

    x_final = window_mean(t, x, t[-1] - FINAL_SPAN, t[-1])
    level = x_base + jump - (1 - math.exp(-1)) * (x_base + jump - x_final)
    after = t >= t_fall + FIT_FROM
    downs = crossings(t[after], x[after], level, False)
    if not downs:
        raise MeasureError("the threshold never came 63% of the way back")
    tau = downs[0] - t_mid

    early_level = x_base + jump - 0.1 * (x_base + jump - x_final)
    early_downs = crossings(t[after], x[after], early_level, False)
    if not early_downs:
        raise MeasureError("the threshold never came 10% of the way back")
    lag = early_downs[0] - t_mid - tau * math.log(1 / 0.9)
    undershoot = max(0.0, float(x_final - np.min(x[after])))

    step = (t >= STEP_AT - 0.1e-3) & (t <= t_fall + FIT_FROM)
    step_charge = float(np.trapezoid(u[step] - u_base, t[step]))
    v0 = jump - step_charge / tau

    ph2e_falls = [f for f in crossings(t, run["v(xdut.xcore.ph2e)"], half, False) if f > t_rise]
    if not ph2e_falls:
        raise MeasureError("ph2e never opened after the packet")
    t_open = ph2e_falls[0]
    vg_error = np.interp(t_open, t, run["v(xdut.vg)"]) - np.interp(t_open, t, run["v(vref)"])

    return {"v0_mv": v0 * 1e3, "tau_ms": tau * 1e3, "fit_tau_ms": fit_tau * 1e3,
            "lag_us": lag * 1e6, "decay_undershoot_mv": undershoot * 1e3,
            "vg_error_mv": abs(vg_error) * 1e3, "spikes": len(rises),
            "busy_mid_us": busy_mid(t, run[BUSY], vdd)}


def busy_mid(t, busy, vdd):
    return longest_inside(t, busy, 0.2 * vdd, 0.8 * vdd, BUSY_FROM) * 1e6


def mismatch_sample(folder, bench):
    """True in a mismatch sample, False at a corner, from the line the deck writes."""
    path = os.path.join(folder, f"{bench}_sample.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        fields = f.read().split()
    if len(fields) != 2 or fields[0] != "mismatch_sample" or fields[1] not in ("0", "1"):
        raise MeasureError(f"{path}: not a mismatch_sample line")
    return fields[1] == "1"


def jump(folder, vdd, levels=False):
    # a mismatch sample runs the quiet packet alone, for the v0 sample row
    if mismatch_sample(folder, "jump"):
        names = ("quiet",)
    else:
        names = ("quiet", "ripple", "low", "high") if levels else ("quiet", "ripple")
    runs = {}
    for name in names:
        path = os.path.join(folder, f"jump_{name}.dat")
        runs[name] = jump_run(read_wrdata(path, JUMP_COLUMNS), vdd)
    quiet = runs["quiet"]
    figures = {"v0_mv": quiet["v0_mv"], "tau_ms": quiet["tau_ms"],
               "fit_tau_ms": quiet["fit_tau_ms"], "lag_us": quiet["lag_us"],
               "decay_undershoot_mv": quiet["decay_undershoot_mv"],
               "vg_error_mv": quiet["vg_error_mv"],
               "busy_mid_us": max(run["busy_mid_us"] for run in runs.values())}
    if "ripple" in runs:
        figures.update({"v0_ripple_mv": runs["ripple"]["v0_mv"],
                        "vg_error_ripple_mv": runs["ripple"]["vg_error_mv"]})
    if "low" in runs:
        figures.update({"v0_low_mv": runs["low"]["v0_mv"], "v0_high_mv": runs["high"]["v0_mv"]})
    return figures


def jump_levels(folder, vdd):
    return jump(folder, vdd, levels=True)


def idle(folder, vdd):
    run = read_wrdata(os.path.join(folder, "idle.dat"), IDLE_COLUMNS)
    t = run["time"]
    x = run["v(xdut.thr)"]
    margin = window_mean(t, x - run["v(in)"], 9e-3, 10e-3)
    return {"margin_mv": margin * 1e3,
            "late_spikes": count_spikes(t, run["v(spike)"], vdd, 5e-3, 10e-3),
            "settle_ms": settle_time(t, x, SETTLE_BAND) * 1e3}


# the late bias bench: its sink starts at bias_at = 2 ms and the run ends 10 ms
# later (benches/late_bias.sp)
LATE_BIAS_AT, LATE_BIAS_END = 2e-3, 12e-3


def late_bias(folder, vdd):
    run = read_wrdata(os.path.join(folder, "late_bias.dat"), IDLE_COLUMNS)
    t = run["time"]
    end = LATE_BIAS_END
    return {"spikes_after": count_spikes(t, run["v(spike)"], vdd, LATE_BIAS_AT + 5e-3, end),
            "margin_mv": window_mean(t, run["v(xdut.thr)"] - run["v(in)"], end - 1e-3, end) * 1e3}


def ripple(folder, vdd, strong=True):
    figures = {}
    mid = []
    runs = (("spikes", "ripple_50mv.dat"), ("spikes_200mv", "ripple_200mv.dat"))
    for name, path in runs if strong else runs[:1]:
        run = read_wrdata(os.path.join(folder, path), BUSY_COLUMNS)
        figures[name] = count_spikes(run["time"], run["v(spike)"], vdd, 8e-3, 13e-3)
        mid.append(busy_mid(run["time"], run[BUSY], vdd))
    figures["busy_mid_us"] = mid[0]
    if strong:
        figures["busy_mid_200mv_us"] = mid[1]
    return figures


def ripple_50mv(folder, vdd):
    return ripple(folder, vdd, strong=False)


def late_windows(t, spike, vdd):
    # the two windows from the second one after the burst ends
    return [count_spikes(t, spike, vdd, 60e-3, 70e-3), count_spikes(t, spike, vdd, 70e-3, 80e-3)]


def window_edges(t, win, vdd, nominal):
    """The measured rising edges of win next to each nominal edge time."""
    rises = np.array(crossings(t, win, vdd / 2, True))
    edges = []
    for when in nominal:
        near = rises[np.abs(rises - when) < EDGE_SLACK] if len(rises) else rises
        if len(near) != 1:
            raise MeasureError(f"win has {len(near)} rising edges at {when * 1e3:g} ms, not one")
        edges.append(float(near[0]))
    return edges


def flag_window_errors(run, vdd):
    """Window edges at which speech, onset or offset breaks its sequence."""
    t = run["time"]
    level = vdd / 2
    edges = window_edges(t, run["v(win)"], vdd, [when for when, _ in SPEECH_EXPECTED])

    def errors(flag, allowed):
        return flag_edge_errors(t, run[flag], level, edges, allowed, CHANNEL_END, FLAG_SETTLE)

    speech = errors("v(speech)", [states for _, states in SPEECH_EXPECTED])
    held = [held_state(t, run["v(speech)"], level, edge + FLAG_SETTLE) for edge in edges]
    before = [False] + held[:-1]
    onset = errors("v(onset)", [{int(now and not was)} for now, was in zip(held, before)])
    offset = errors("v(offset)", [{int(was and not now)} for now, was in zip(held, before)])
    return sum(any(edge) for edge in zip(speech, onset, offset))


def channel(folder, vdd):
    run = read_wrdata(os.path.join(folder, "channel.dat"), CHANNEL_COLUMNS)
    t, spike = run["time"], run["v(spike)"]
    late = late_windows(t, spike, vdd)
    burst = count_spikes(t, spike, vdd, 20e-3, 40e-3)
    supply = -run["i(vsup)"]
    power = (window_mean(t, supply * run["v(vdd)"], 20e-3, 40e-3)
             + window_mean(t, -run["i(vrefs)"] * VREF, 20e-3, 40e-3))
    figures = {"onset_spikes": count_spikes(t, spike, vdd, 20e-3, 30e-3),
               "offset_spikes": max(late),
               "offset_spikes_60_70": late[0], "offset_spikes_70_80": late[1],
               "burst_spikes": burst, "power_uw": power * 1e6,
               "busy_mid_us": busy_mid(t, run[BUSY], vdd),
               "flag_errors": flag_window_errors(run, vdd)}
    if burst:
        extra = window_mean(t, supply, 20e-3, 40e-3) - window_mean(t, supply, 11e-3, 15e-3)
        figures["charge_per_spike_pc"] = extra * 20e-3 / burst * 1e12
    return figures


def small_burst(folder, vdd):
    run = read_wrdata(os.path.join(folder, "small_burst.dat"), SPIKE_COLUMNS)
    return {"onset_spikes": count_spikes(run["time"], run["v(spike)"], vdd, 20e-3, 30e-3)}


def slow_burst(folder, vdd):
    run = read_wrdata(os.path.join(folder, "slow_burst.dat"), BUSY_COLUMNS)
    t, spike = run["time"], run["v(spike)"]
    late = late_windows(t, spike, vdd)
    return {"onset_spikes": count_spikes(t, spike, vdd, 20e-3, 30e-3),
            "offset_spikes": max(late),
            "burst_spikes": count_spikes(t, spike, vdd, 15e-3, 45e-3),
            "busy_mid_us": busy_mid(t, run[BUSY], vdd)}


BENCHES = {"jump": jump, "jump_levels": jump_levels, "idle": idle, "late_bias": late_bias, "ripple": ripple,
           "ripple_50mv": ripple_50mv, "channel": channel,
           "small_burst": small_burst, "slow_burst": slow_burst}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise MeasureError(f"usage: figures.py {{{','.join(BENCHES)}}}")
    for name, value in BENCHES[argv[1]](run_folder(), corner_vdd()).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)

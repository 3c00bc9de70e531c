"""Known-answer tests of the bench measurements in benches/post."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import figures  # noqa: E402
from measure import (MeasureError, count_spikes, crossings, flag_errors,  # noqa: E402
                     longest_inside, read_wrdata, settle_time, window_mean)

VDD = 1.8


def write(path, columns, data):
    with open(path, "w") as f:
        f.write(" ".join(columns) + "\n")
        for row in np.column_stack(data):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def pulses(t, starts, width):
    """Rail-to-rail pulses with 10 ns edges."""
    v = np.zeros_like(t)
    for s in starts:
        v += VDD * np.clip((t - s) / 10e-9, 0, 1) * np.clip((s + width + 10e-9 - t) / 10e-9, 0, 1)
    return v


def spike_grid(t_end, starts):
    edges = np.concatenate([[s - 20e-9, s, s + 10e-9, s + 30e-9, s + 12e-6, s + 12e-6 + 10e-9,
                             s + 12e-6 + 30e-9] for s in starts]) if starts else []
    return np.unique(np.concatenate([np.linspace(0, t_end, 20001), edges]))


# ---- jump

def jump_run(v0=0.05, tau=1.15e-3, step=0.08, step_len=20e-6, spikes=(8.005e-3,),
             vg_offset=1.5e-3, tau_p=0.0, busy_stay=0.0):
    """Threshold after one packet at mid-ph2, plus the step's leak charge, with a known V0.
    tau_p > 0 adds a second pole to the decay; busy_stay holds busy at mid-rail that long."""
    t = np.unique(np.concatenate([np.linspace(0, 16e-3, 40001),
                                  np.linspace(7.99e-3, 8.4e-3, 20001)]))
    base, u_base = 0.942, 0.9
    t_rise = spikes[0]
    t_mid = t_rise + 6e-6
    t_fall = t_rise + 12e-6
    u = u_base + step * ((t >= 8e-3) & (t < 8e-3 + step_len))
    leak_rate = step / tau
    step_part = np.where(t < 8e-3, 0.0,
                         np.where(t < 8e-3 + step_len, leak_rate * (t - 8e-3),
                                  leak_rate * step_len * np.exp(-(t - 8e-3 - step_len) / tau)))
    age = np.maximum(t - t_mid, 0.0)
    shape = (tau * np.exp(-age / tau) - tau_p * np.exp(-age / tau_p if tau_p else 0.0)) / (tau - tau_p)
    packet = np.where(t < t_mid, 0.0, v0 * shape)
    x = base + step_part + packet
    spike = pulses(t, spikes, t_fall - t_rise)
    ph2e = pulses(t, [t_rise], t_fall - t_rise - 0.2e-6)
    vref = np.full_like(t, 0.5)
    vg = vref + vg_offset
    busy = pulses(t, [t_rise - 0.7e-6], 40e-6)
    if busy_stay:
        busy = np.where((t > 12e-3) & (t < 12e-3 + busy_stay), 0.5 * VDD, busy)
    return {"time": t, "v(xdut.thr)": x, "v(in)": u, "v(spike)": spike, "v(xdut.vg)": vg,
            "v(vref)": vref, "v(xdut.xcore.ph2e)": ph2e, figures.BUSY: busy}


def test_jump_known_answer():
    got = figures.jump_run(jump_run(), VDD)
    assert got["v0_mv"] == pytest.approx(50.0, rel=0.005)
    assert got["tau_ms"] == pytest.approx(1.15, rel=0.01)
    assert got["vg_error_mv"] == pytest.approx(1.5, rel=0.01)


def test_jump_scales_with_v0_and_tau():
    double = figures.jump_run(jump_run(v0=0.1), VDD)
    assert double["v0_mv"] == pytest.approx(100.0, rel=0.005)
    # tau_d is read against x at 16 ms, which a slow decay has not reached
    tau = 2.3e-3
    left = math.exp(-(16e-3 - 8.011e-3) / tau)
    expected = -tau * math.log(1 - (1 - math.exp(-1)) * (1 - left))
    slow = figures.jump_run(jump_run(tau=tau), VDD)
    assert slow["tau_ms"] == pytest.approx(expected * 1e3, rel=0.01)
    assert expected < 0.96 * tau
    fast = figures.jump_run(jump_run(tau=0.575e-3), VDD)
    assert fast["tau_ms"] == pytest.approx(0.575, rel=0.01)


def test_jump_removes_the_step_leak():
    # without the correction the step's 1.4 mV would read as part of V0
    long_step = figures.jump_run(jump_run(step_len=40e-6), VDD)
    assert long_step["v0_mv"] == pytest.approx(50.0, rel=0.005)


def test_jump_vg_error_is_a_distance():
    below = figures.jump_run(jump_run(vg_offset=-2e-3), VDD)
    above = figures.jump_run(jump_run(vg_offset=1e-3), VDD)
    assert below["vg_error_mv"] == pytest.approx(2.0, rel=0.01)
    assert above["vg_error_mv"] == pytest.approx(1.0, rel=0.01)


def test_jump_negative_step_fails():
    with pytest.raises(MeasureError):
        figures.jump_run(jump_run(v0=-0.05), VDD)


@pytest.mark.parametrize("spikes", [(), (8.005e-3, 8.05e-3)])
def test_jump_needs_exactly_one_packet(spikes):
    run = jump_run()
    run["v(spike)"] = pulses(run["time"], list(spikes), 12e-6)
    with pytest.raises(MeasureError):
        figures.jump_run(run, VDD)


def write_jump_folder(folder, sample, names, v0s):
    with open(os.path.join(folder, "jump_sample.txt"), "w") as f:
        f.write(f"mismatch_sample {sample}\n")
    for name, v0 in zip(names, v0s):
        run = jump_run(v0=v0)
        write(os.path.join(folder, f"jump_{name}.dat"), list(figures.JUMP_COLUMNS),
              [run[c] for c in figures.JUMP_COLUMNS])


def test_jump_corner_without_its_ripple_run_fails(tmp_path):
    write_jump_folder(tmp_path, 0, ("quiet", "low", "high"), (0.05, 0.04, 0.06))
    with pytest.raises(MeasureError):
        figures.jump(str(tmp_path), VDD)


def test_jump_mismatch_sample_reads_the_quiet_run_alone(tmp_path):
    write_jump_folder(tmp_path, 1, ("quiet",), (0.055,))
    got = figures.jump(str(tmp_path), VDD)
    assert got["v0_mv"] == pytest.approx(55, abs=0.5)
    assert "v0_ripple_mv" not in got and "v0_low_mv" not in got


@pytest.mark.parametrize("text", ["", "mismatch_sample", "mismatch_sample 2",
                                  "sample 1", "mismatch_sample 1 0"])
def test_mismatch_sample_line_garbled_fails(tmp_path, text):
    (tmp_path / "jump_sample.txt").write_text(text)
    with pytest.raises(MeasureError):
        figures.mismatch_sample(str(tmp_path), "jump")


def test_mismatch_sample_line_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.mismatch_sample(str(tmp_path), "jump")


def test_jump_single_pole_has_no_lag_or_undershoot():
    got = figures.jump_run(jump_run(), VDD)
    assert abs(got["lag_us"]) < 10
    assert got["decay_undershoot_mv"] < 0.01


def test_jump_lag_of_a_second_pole():
    # two poles, no step: the levels are read against the jump that the early
    # fit extrapolates to mid-ph2, as V0 is, so the expected lag uses that too
    tau, tau_p, v0 = 0.9e-3, 0.3e-3, 0.05
    t_mid, t_fall = 8.011e-3, 8.017e-3
    age = np.linspace(0, 8e-3 - 11e-6, 200001)
    shape = (tau * np.exp(-age / tau) - tau_p * np.exp(-age / tau_p)) / (tau - tau_p)
    fit = (age >= t_fall - t_mid + 30e-6) & (age <= t_fall - t_mid + 300e-6)
    slope, intercept = np.polyfit(age[fit], np.log(v0 * shape[fit]), 1)
    jump, final = math.exp(intercept), v0 * shape[-1]
    t63 = age[np.argmax(v0 * shape < jump - (1 - math.exp(-1)) * (jump - final))]
    t10 = age[np.argmax(v0 * shape < jump - 0.1 * (jump - final))]
    expected = t10 - t63 * math.log(1 / 0.9)
    got = figures.jump_run(jump_run(tau=tau, tau_p=tau_p, step=0.0), VDD)
    assert expected > 0.1e-3
    assert got["lag_us"] == pytest.approx(expected * 1e6, rel=0.05)
    single = figures.jump_run(jump_run(tau=tau, step=0.0), VDD)
    assert abs(single["lag_us"]) < 0.1 * expected * 1e6


def test_jump_undershoot_below_the_final_level():
    run = jump_run()
    run["v(xdut.thr)"] = run["v(xdut.thr)"] - 3e-3 * np.exp(-((run["time"] - 14e-3) / 0.3e-3) ** 2)
    got = figures.jump_run(run, VDD)
    # 3 mV dip less the packet's 0.27 mV still left at 14 ms
    assert 2.6 < got["decay_undershoot_mv"] < 2.9


@pytest.mark.parametrize("long_stay", ["quiet", "high"])
def test_jump_reads_every_run(tmp_path, long_stay):
    # busy sits at mid-rail 3 us in one run and 1 us in another (0.4 us grid)
    short_stay = "high" if long_stay == "quiet" else "quiet"
    v0 = {"quiet": 0.05, "ripple": 0.052, "low": 0.048, "high": 0.054}
    stay = {long_stay: 3e-6, short_stay: 1e-6}
    runs = {name: jump_run(v0=v, busy_stay=stay.get(name, 0.0)) for name, v in v0.items()}
    runs["ripple"]["v(xdut.thr)"] = runs["ripple"]["v(xdut.thr)"] + 2.5e-3 * np.sign(
        np.sin(2 * math.pi * 1e5 * runs["ripple"]["time"]))
    for name, run in runs.items():
        write(tmp_path / f"jump_{name}.dat", figures.JUMP_COLUMNS,
              [run[c] for c in figures.JUMP_COLUMNS])
    (tmp_path / "jump_sample.txt").write_text("mismatch_sample 0\n")
    got = figures.jump_levels(str(tmp_path), VDD)
    assert got["v0_mv"] == pytest.approx(50.0, rel=0.005)
    assert got["v0_ripple_mv"] == pytest.approx(52.0, rel=0.02)
    assert got["v0_low_mv"] == pytest.approx(48.0, rel=0.005)
    assert got["v0_high_mv"] == pytest.approx(54.0, rel=0.005)
    assert got["busy_mid_us"] == pytest.approx(3.0, abs=0.4)


def test_jump_levels_missing_run_fails(tmp_path):
    write_jump_folder(tmp_path, 0, ("quiet", "ripple", "low"), (0.05, 0.051, 0.049))
    with pytest.raises(MeasureError):
        figures.jump_levels(str(tmp_path), VDD)


def test_jump_reads_quiet_and_ripple_alone(tmp_path):
    write_jump_folder(tmp_path, 0, ("quiet", "ripple"), (0.047, 0.053))
    got = figures.jump(str(tmp_path), VDD)
    assert got["v0_mv"] == pytest.approx(47, abs=0.5)
    assert got["v0_ripple_mv"] == pytest.approx(53, abs=0.5)
    assert "v0_low_mv" not in got


# ---- busy latch and settling

def test_longest_inside_known_stays():
    t = np.array([0.0, 1.0, 1.1, 4.1, 4.2, 6.0, 6.1, 7.1, 7.2, 9.0])
    v = np.array([0.0, 0.0, 0.9, 0.9, 1.8, 1.8, 0.9, 0.9, 0.0, 0.0])
    # 3.0 at mid-rail plus the edges' share inside 0.36 to 1.44: 0.06 on each side
    assert longest_inside(t, v, 0.36, 1.44) == pytest.approx(3.12)
    # the later, shorter stay alone
    assert longest_inside(t, v, 0.36, 1.44, 5.0) == pytest.approx(1.12)
    # in the other order the longer stay still wins
    assert longest_inside(t[-1] - t[::-1], v[::-1], 0.36, 1.44) == pytest.approx(3.12)


def test_longest_inside_step_across_the_band():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert longest_inside(t, v, 0.36, 1.44) == pytest.approx(0.6)
    assert longest_inside(t, np.zeros(4), 0.36, 1.44) == 0.0
    with pytest.raises(MeasureError):
        longest_inside(t, v, 1.44, 0.36)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    t = np.linspace(0, 10e-3, 20001)
    v = 0.94 + sign * 0.02 * np.exp(-t / 1e-3)
    assert settle_time(t, v, 5e-3) == pytest.approx(math.log(4) * 1e-3, rel=0.01)
    assert settle_time(t, np.full_like(t, 0.94), 5e-3) == 0.0


@pytest.mark.parametrize("late", [(3, 0), (0, 3)])
def test_slow_burst_figures(tmp_path, late):
    starts = ([21e-3 + k * 2e-3 for k in range(5)]
              + [61e-3 + k * 2e-3 for k in range(late[0])]
              + [71e-3 + k * 2e-3 for k in range(late[1])])
    t = spike_grid(80e-3, starts)
    spike = pulses(t, starts, 12e-6)
    busy = pulses(t, starts, 12e-6)
    write(tmp_path / "slow_burst.dat", figures.BUSY_COLUMNS, [t, spike, busy])
    got = figures.slow_burst(str(tmp_path), VDD)
    assert got["onset_spikes"] == 5
    assert got["offset_spikes"] == 3
    assert got["busy_mid_us"] < 0.02


def test_ripple_counts_and_busy(tmp_path):
    t = spike_grid(13e-3, [9e-3])
    for name, starts in (("ripple_50mv.dat", []), ("ripple_200mv.dat", [9e-3])):
        busy = np.where((t > 10e-3) & (t < 10e-3 + 2e-6), 0.9, 0.0)
        write(tmp_path / name, figures.BUSY_COLUMNS, [t, pulses(t, starts, 12e-6), busy])
    got = figures.ripple(str(tmp_path), VDD)
    assert got["spikes"] == 0 and got["spikes_200mv"] == 1
    assert got["busy_mid_us"] == pytest.approx(2.0, rel=0.05)


# ---- edges and windows

def test_crossings_tell_rising_from_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert crossings(t, v, 0.9, True) == pytest.approx([0.5])
    assert crossings(t, v, 0.9, False) == pytest.approx([2.5])


def test_count_spikes_in_window():
    starts = [1e-3 + k * 40e-6 for k in range(30)]
    t = spike_grid(3e-3, starts)
    v = pulses(t, starts, 12e-6)
    assert count_spikes(t, v, VDD, 1.2e-3, 1.6e-3) == 10
    assert count_spikes(t, v, VDD, 0, 3e-3) == 30
    with pytest.raises(MeasureError):
        count_spikes(t, v, VDD, 2e-3, 4e-3)


WIN_EDGES = [k * 10e-3 for k in range(1, 9)]
SYNC = 5e-6   # speech follows win by about 2.5 clk periods


def level(t, changes):
    """A flag that toggles at each of changes, with 1 ns edges, starting low."""
    v = np.zeros_like(t)
    for k, when in enumerate(sorted(changes)):
        v += (-1) ** k * VDD * np.clip((t - when) / 1e-9, 0, 1)
    return v


def edge_flags(speech):
    """onset and offset changes of a right counter: high for the window after
    each change of speech that follows a window edge by SYNC."""
    onset, offset = [], []
    state = False
    for change in sorted(speech):
        state = not state
        if any(abs(change - (w + SYNC)) < 1e-9 for w in WIN_EDGES):
            (onset if state else offset).extend([change, change + 10e-3])
    return onset, offset


def channel_run(starts, speech=(20e-3 + SYNC, 60e-3 + SYNC), flags=None):
    onset, offset = flags if flags is not None else edge_flags(speech)
    edges = np.concatenate([[w - 1e-9, w, w + 5e-9, w + 10e-9, w + 11e-9] for w in WIN_EDGES])
    flips = np.concatenate([[c - 1e-9, c, c + 1e-9, c + 2e-9]
                            for c in list(speech) + onset + offset] or [[]])
    t = np.unique(np.concatenate([spike_grid(80e-3, starts), edges, flips]))
    t = t[t <= 80e-3]
    win = np.zeros_like(t)
    for w in WIN_EDGES:
        win += VDD * np.clip((t - w) / 10e-9, 0, 1) * np.clip((w + 5e-3 + 10e-9 - t) / 10e-9, 0, 1)
    return {"time": t, "v(spike)": pulses(t, starts, 12e-6), "v(vdd)": np.full_like(t, VDD),
            "i(vsup)": np.where((t > 20e-3) & (t < 40e-3), -0.5e-6, -0.3e-6),
            "i(vrefs)": np.full_like(t, -1e-9),
            figures.BUSY: pulses(t, [s - 0.7e-6 for s in starts], 40e-6),
            "v(win)": win, "v(speech)": level(t, speech),
            "v(onset)": level(t, onset), "v(offset)": level(t, offset)}


def write_channel(path, run, columns=figures.CHANNEL_COLUMNS):
    write(path / "channel.dat", columns, [run[c] for c in columns])


@pytest.mark.parametrize("late", [(3, 1), (1, 3)])
def test_channel_offset_takes_the_worse_window(tmp_path, late):
    starts = ([21e-3 + k * 0.9e-3 for k in range(7)]
              + [61e-3 + k * 2e-3 for k in range(late[0])]
              + [71e-3 + k * 2e-3 for k in range(late[1])])
    write_channel(tmp_path, channel_run(starts))
    got = figures.channel(str(tmp_path), VDD)
    assert got["onset_spikes"] == 7
    assert got["offset_spikes"] == 3
    assert got["power_uw"] == pytest.approx(0.5 * VDD + 0.0005, rel=0.01)
    assert got["charge_per_spike_pc"] == pytest.approx(0.2e-6 * 20e-3 / 7 * 1e12, rel=0.01)
    assert got["flag_errors"] == 0


# speech's changes, and the window edges that a right count blames; onset and
# offset follow the changes that come SYNC after an edge
@pytest.mark.parametrize("speech, errors", [
    ((20e-3 + SYNC, 60e-3 + SYNC), 0),
    ((30e-3 + SYNC, 70e-3 + SYNC), 0),
    ((20e-3 + SYNC, 70e-3 + SYNC), 0),
    ((40e-3 + SYNC, 60e-3 + SYNC), 1),                        # rise at 40 ms: 30
    ((20e-3 + SYNC,), 1),                                     # falls at 80 ms or never: 70
    ((20e-3 + SYNC, 75e-3), 1),                               # falls inside a window: 70
    ((20e-3 + SYNC, 40e-3 + SYNC, 50e-3 + SYNC, 60e-3 + SYNC), 1),  # off at 40 ms: 40
    ((20e-3 + SYNC, 35e-3, 36e-3, 60e-3 + SYNC), 1),          # glitch inside a window: 30
    ((), 3),                                                  # never rises: 30, 40, 50
    ((10e-3 + SYNC, 60e-3 + SYNC), 1),                        # rise at 10 ms: 10
    ((20e-3 - 1e-6, 60e-3 + SYNC), 2),                        # rise before the edge: 10, onset 20
    ((20e-3 + 15e-6, 60e-3 + SYNC), 2),                       # rise too late after it: 20, onset 30
    ((20e-3 + SYNC, 20e-3 + 6e-6, 20e-3 + 7e-6, 60e-3 + SYNC), 1),  # three changes at 20 ms
    ((5e-3, 6e-3, 20e-3 + SYNC, 60e-3 + SYNC), 1),            # before the first edge: 10
    ((40e-3 + SYNC,), 2),                                     # late on and never off: 30, 70
    ((20e-3 + SYNC, 60e-3 + SYNC, 70e-3 + SYNC), 1),          # back on at 70 ms: 70
])
def test_channel_flag_errors(tmp_path, speech, errors):
    write_channel(tmp_path, channel_run([21e-3 + k * 0.9e-3 for k in range(7)], speech))
    assert figures.channel(str(tmp_path), VDD)["flag_errors"] == errors


# onset and offset against a right speech flag rising at 20 ms, falling at 60 ms
ON = 20e-3 + SYNC
OFF = 60e-3 + SYNC
@pytest.mark.parametrize("onset, offset, errors", [
    ([ON, ON + 10e-3], [OFF, OFF + 10e-3], 0),
    ([], [OFF, OFF + 10e-3], 1),                          # no onset: 20
    ([ON, ON + 10e-3], [], 1),                            # no offset: 60
    ([ON, ON + 20e-3], [OFF, OFF + 10e-3], 1),            # onset held two windows: 30
    ([ON, ON + 10e-3], [OFF, OFF + 20e-3], 1),            # offset held two windows: 70
    ([ON + 10e-3, ON + 20e-3], [OFF, OFF + 10e-3], 2),    # onset a window late: 20, 30
    ([ON, ON + 10e-3], [ON, ON + 10e-3, OFF, OFF + 10e-3], 1),  # offset with onset: 20
    ([OFF, OFF + 10e-3], [ON, ON + 10e-3], 2),            # the two swapped: 20, 60
    ([ON, ON + 10e-3, 45e-3, 46e-3], [OFF, OFF + 10e-3], 1),  # onset glitch in a window: 40
])
def test_channel_onset_and_offset_flags(tmp_path, onset, offset, errors):
    write_channel(tmp_path, channel_run([21e-3 + k * 0.9e-3 for k in range(7)],
                                        flags=(onset, offset)))
    assert figures.channel(str(tmp_path), VDD)["flag_errors"] == errors


def test_channel_flags_count_an_edge_once(tmp_path):
    # speech, onset and offset all wrong at the 20 ms edge: one window
    run = channel_run([21e-3], speech=(30e-3 + SYNC, 60e-3 + SYNC),
                      flags=([], [ON, ON + 10e-3]))
    write_channel(tmp_path, run)
    assert figures.channel(str(tmp_path), VDD)["flag_errors"] == 3   # 20 (all three), 30, 60


def test_flag_errors_of_a_toggle():
    # a flag that goes high at each even edge and low at each odd one
    edges = [1.0, 2.0, 3.0, 4.0]
    t = np.linspace(0, 5.0, 5001)
    flag = level(t, [2.0005, 3.0005, 4.0005])
    assert flag_errors(t, flag, VDD / 2, edges, [{0}, {1}, {0}, {1}], 5.0, 0.01) == 0
    assert flag_errors(t, flag, VDD / 2, edges, [{1}, {0}, {1}, {0}], 5.0, 0.01) == 4
    assert flag_errors(t, flag, VDD / 2, edges, [{0, 1}] * 4, 5.0, 0.01) == 0
    with pytest.raises(MeasureError):
        flag_errors(t, flag, VDD / 2, edges, [{0}] * 3, 5.0, 0.01)
    with pytest.raises(MeasureError):
        flag_errors(t, flag, VDD / 2, edges, [{0}] * 4, 6.0, 0.01)
    with pytest.raises(MeasureError):
        flag_errors(t, flag, VDD / 2, edges, [{0}] * 4, 5.0, 2.0)


@pytest.mark.parametrize("flag", ["v(speech)", "v(onset)", "v(offset)"])
def test_channel_flags_need_every_flag(tmp_path, flag):
    columns = tuple(c for c in figures.CHANNEL_COLUMNS if c != flag)
    write_channel(tmp_path, channel_run([21e-3]), columns)
    with pytest.raises(MeasureError):
        figures.channel(str(tmp_path), VDD)


def test_channel_empty_record_fails(tmp_path):
    (tmp_path / "channel.dat").write_text(" ".join(figures.CHANNEL_COLUMNS) + "\n")
    with pytest.raises(MeasureError):
        figures.channel(str(tmp_path), VDD)


def test_channel_flags_need_every_window_edge(tmp_path):
    run = channel_run([21e-3])
    run["v(win)"] = np.where((run["time"] > 39e-3) & (run["time"] < 46e-3), 0.0, run["v(win)"])
    write_channel(tmp_path, run)
    with pytest.raises(MeasureError):
        figures.channel(str(tmp_path), VDD)


def test_channel_flags_need_the_whole_run(tmp_path):
    run = channel_run([21e-3])
    short = run["time"] <= 75e-3
    write_channel(tmp_path, {k: v[short] for k, v in run.items()})
    with pytest.raises(MeasureError):
        figures.channel(str(tmp_path), VDD)


def test_idle_margin_sign(tmp_path):
    t = np.linspace(0, 10e-3, 10001)
    u = 0.9 + 0.01 * np.sin(2 * math.pi * 1e3 * t)
    write(tmp_path / "idle.dat", figures.IDLE_COLUMNS, [t, np.zeros_like(t), u + 0.042, u])
    assert figures.idle(str(tmp_path), VDD)["margin_mv"] == pytest.approx(42.0, rel=0.001)
    write(tmp_path / "idle.dat", figures.IDLE_COLUMNS, [t, np.zeros_like(t), u - 0.03, u])
    assert figures.idle(str(tmp_path), VDD)["margin_mv"] == pytest.approx(-30.0, rel=0.001)


def test_idle_settle_time(tmp_path):
    t = np.linspace(0, 10e-3, 10001)
    u = np.full_like(t, 0.9)
    x = u + 0.042 + 0.03 * np.exp(-t / 2e-3)
    write(tmp_path / "idle.dat", figures.IDLE_COLUMNS, [t, np.zeros_like(t), x, u])
    # 30 mV at t = 0 and 0.2 mV left at 10 ms, so 5 mV above the end at 2 ms * ln(30 / 5.2)
    expected = 2e-3 * math.log(0.03 / (5e-3 + 0.03 * math.exp(-5)))
    assert figures.idle(str(tmp_path), VDD)["settle_ms"] == pytest.approx(expected * 1e3, rel=0.01)


def test_window_mean_weights_time_not_points():
    """A simulator crowds its points into switching edges: 2 us steps at 0.4 uA,
    and 100 pulses of 40 uA for 10 ns each, resolved by 1 ns points.
    The mean over 1 ms is 0.4 uA + 100 * 40 uA * 10 ns / 1 ms = 0.44 uA."""
    sparse = np.arange(0, 1e-3 + 1e-9, 2e-6)
    starts = np.arange(100) * 10e-6 + 3e-6
    dense = np.concatenate([s + np.arange(-2, 13) * 1e-9 for s in starts])
    t = np.unique(np.concatenate([sparse, dense]))
    i = 0.4e-6 + np.where(np.any([(t >= s) & (t <= s + 10e-9) for s in starts], axis=0),
                          40e-6, 0.0)
    # the pulses are rectangles sampled every ns, so the trapezoid sees 10 ns each
    assert window_mean(t, i, 0, 1e-3) == pytest.approx(0.44e-6, rel=0.01)
    # a window ending inside the run uses the interpolated end point
    assert window_mean(t, np.full_like(t, 2.0), 0.25e-3, 0.5e-3) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        window_mean(t, i, 0.5e-3, 2e-3)


# ---- missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.idle(str(tmp_path), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "idle.dat"
    t = np.linspace(0, 10e-3, 100)
    write(path, figures.IDLE_COLUMNS, [t, t, t, t])
    text = path.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        figures.idle(str(tmp_path), VDD)


def test_missing_column_fails(tmp_path):
    t = np.linspace(0, 10e-3, 100)
    write(tmp_path / "idle.dat", ("time", "v(spike)", "v(in)"), [t, t, t])
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "idle.dat"), figures.IDLE_COLUMNS)


def test_short_row_fails(tmp_path):
    path = tmp_path / "idle.dat"
    t = np.linspace(0, 10e-3, 100)
    write(path, figures.IDLE_COLUMNS, [t, t, t, t])
    lines = path.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures.idle(str(tmp_path), VDD)


def test_unknown_bench_fails():
    with pytest.raises(MeasureError):
        figures.main(["figures.py", "nobench"])


def test_vdd_must_come_from_signoff(monkeypatch):
    from measure import corner_vdd
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        corner_vdd()


def test_jump_fit_weights_time_under_ripple():
    # a slow second pole and 5 mV pp of 100 kHz square ripple on x, with the
    # simulator's points crowded in the low half-periods early in the fit window
    # and in the high ones late, ripple from 7 to 9 ms as in the bench: the fit
    # must weight time, not points
    clean = jump_run(tau=1.3e-3, tau_p=0.23e-3, step=0.0)
    t = clean["time"]
    starts = np.arange(8.0e-3, 8.4e-3, 10e-6)
    crowd = np.concatenate([s + (5e-6 if s < 8.17e-3 else 0.0) + np.linspace(0, 4e-6, 1000)
                            for s in starts])
    grid = np.unique(np.concatenate([t, crowd]))
    run = {k: np.interp(grid, t, v) for k, v in clean.items()}
    run["time"] = grid
    ripple = np.where(np.mod(grid, 10e-6) < 5e-6, 2.5e-3, -2.5e-3)
    run["v(xdut.thr)"] = run["v(xdut.thr)"] + ripple * ((grid > 7e-3) & (grid < 9e-3))
    got = figures.jump_run(run, VDD)
    want = figures.jump_run(clean, VDD)
    assert got["v0_mv"] == pytest.approx(want["v0_mv"], rel=0.02)
    assert got["tau_ms"] == pytest.approx(want["tau_ms"], rel=0.02)


def write_ripple(folder, name, starts):
    t = spike_grid(13e-3, starts)
    write(folder / name, figures.BUSY_COLUMNS,
          [t, pulses(t, starts, 12e-6), pulses(t, [s - 0.7e-6 for s in starts], 40e-6)])


@pytest.mark.parametrize("weak, strong", [(2, 0), (0, 3)])
def test_ripple_counts_each_run_in_its_window(tmp_path, weak, strong):
    # a spike before 8 ms is idle settling, not ripple
    write_ripple(tmp_path, "ripple_50mv.dat", [1e-3] + [9e-3 + k * 1e-3 for k in range(weak)])
    write_ripple(tmp_path, "ripple_200mv.dat", [1e-3] + [8.5e-3 + k * 1e-3 for k in range(strong)])
    got = figures.ripple(str(tmp_path), VDD)
    assert (got["spikes"], got["spikes_200mv"]) == (weak, strong)
    alone = figures.ripple_50mv(str(tmp_path), VDD)
    assert alone["spikes"] == weak and "spikes_200mv" not in alone


def test_ripple_without_its_200mv_run_fails(tmp_path):
    write_ripple(tmp_path, "ripple_50mv.dat", [])
    assert figures.ripple_50mv(str(tmp_path), VDD)["spikes"] == 0
    with pytest.raises(MeasureError):
        figures.ripple(str(tmp_path), VDD)

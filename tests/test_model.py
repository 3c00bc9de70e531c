"""The event model against answers known from its equations."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import culspike_model as model  # noqa: E402

C = 10e-12
TAU_D = 1.2e-3
VM = 0.04


def linear_params(**changes):
    d = np.linspace(-0.6, 0.6, 241)
    gm = C / TAU_D
    values = dict(v0=0.05, c=C, ota_d=d, ota_u=np.array([0.9]), ota_i=(gm * (d - VM))[None, :],
                  trip_rise=0.006, trip_fall=-0.006, delay_rise=10e-6, delay_fall=10e-6,
                  fire_to_ph2=1e-6, ph2=12e-6, refractory=45e-6)
    values.update(changes)
    return model.Parameters(**values)


def still(level=0.9):
    return model.Stimulus(level=level, tone=0.0, burst=0.0)


def test_one_jump_adds_v0_and_decays_with_tau_d():
    params = linear_params(trip_rise=0.0, trip_fall=-0.01)
    start = 0.9 - 0.001
    run = model.simulate(params, still(), t_end=6e-3, x0=start, trace_every=1)
    assert len(run.spikes) == 1 and len(run.packets) == 1
    t, x = run.trace[:, 0], run.trace[:, 1]
    at = run.packets[0]
    before = start + (0.9 + VM - start) * (1 - math.exp(-at / TAU_D))
    after = x[np.searchsorted(t, at)]
    assert after - before == pytest.approx(0.05, abs=1e-4)
    rest = 0.9 + VM
    later = np.interp(at + TAU_D, t, x)
    assert (later - rest) / (after - rest) == pytest.approx(math.exp(-1), rel=0.01)


def test_no_firing_with_u_below_the_threshold():
    params = linear_params()
    run = model.simulate(params, model.Stimulus(burst=0.0), t_end=40e-3)
    assert len(run.spikes) == 0
    # a margin below the trip point fires: the same run is not blind
    low = linear_params(ota_i=(C / TAU_D * (np.linspace(-0.6, 0.6, 241) + 0.02))[None, :])
    assert len(model.simulate(low, model.Stimulus(burst=0.0), t_end=40e-3).spikes) > 0


@pytest.mark.parametrize("refractory", [45e-6, 90e-6])
def test_refractory_limits_the_rate(refractory):
    params = linear_params(v0=0.001, refractory=refractory)
    run = model.simulate(params, still(1.2), t_end=2e-3, x0=0.6)
    gaps = np.diff(run.spikes)
    assert np.allclose(gaps, refractory, rtol=1e-6)
    assert len(run.spikes) == math.floor(2e-3 / refractory) + 1


@pytest.mark.parametrize("overshoot, spikes", [(0.0, 2), (0.1, 1)])
def test_the_overshoot_restarts_the_decision(overshoot, spikes):
    # after the packet u - x sits inside the hysteresis band: the comparator
    # stays high and refires only if no overshoot drove it low
    params = linear_params(overshoot=overshoot, refractory=45e-6)
    run = model.simulate(params, still(), t_end=80e-6, x0=0.85)
    assert len(run.spikes) == spikes


def test_packet_comes_at_mid_ph2():
    params = linear_params(trip_rise=0.0, fire_to_ph2=2e-6, ph2=12e-6)
    run = model.simulate(params, still(), t_end=1e-3, x0=0.899)
    assert run.spikes[0] == pytest.approx(2e-6)
    assert run.packets[0] == pytest.approx(8e-6)


def test_the_mirror_pole_delays_the_decay():
    # tau_p = tau_d / 4 damps the loop critically: y = y0 (1 + t/tau) exp(-t/tau), tau = tau_d / 2
    far = dict(trip_rise=1.0, trip_fall=0.9)
    start, rest, at = 0.99, 0.9 + VM, 0.4e-3
    fast = model.simulate(linear_params(**far), still(), t_end=1e-3, x0=start, trace_every=1)
    slow = model.simulate(linear_params(tau_p=TAU_D / 4, **far), still(), t_end=1e-3, x0=start,
                          i0=0.0, trace_every=1)
    x_fast = np.interp(at, fast.trace[:, 0], fast.trace[:, 1])
    x_slow = np.interp(at, slow.trace[:, 0], slow.trace[:, 1])
    tau = TAU_D / 2
    assert x_fast - rest == pytest.approx((start - rest) * math.exp(-at / TAU_D), rel=1e-4)
    assert x_slow - rest == pytest.approx((start - rest) * (1 + at / tau) * math.exp(-at / tau), rel=1e-4)


def test_burst_count_does_not_hang_on_the_step():
    d = np.linspace(-0.6, 0.6, 241)
    current = 1.3e-9 * np.tanh(C / TAU_D * (d - VM) / 1.3e-9)
    params = linear_params(ota_i=current[None, :], tau_p=0.3e-3, noise=0.5e-3)
    counts = []
    for step in (0.5e-6, 2e-6):
        run = model.simulate(params, model.Stimulus(), step=step)
        counts.append((run.count(20e-3, 30e-3), run.count(30e-3, 40e-3)))
    assert counts[0] == counts[1]
    assert 10 < counts[0][0] < 30


def test_counts_follow_the_seed_only():
    params = linear_params(noise=2e-3)
    first = model.simulate(params, model.Stimulus()).spikes
    again = model.simulate(params, model.Stimulus()).spikes
    assert np.array_equal(first, again)


def test_stimulus_matches_the_channel_bench():
    u = model.Stimulus()
    assert u(2.5e-4) == pytest.approx(0.91)
    assert u(15e-3 + 2.5e-4) == pytest.approx(0.9 + 0.01 + 0.29)
    assert u(45e-3 + 2.5e-4) == pytest.approx(0.91)


def test_a_garbled_table_fails():
    with pytest.raises(ValueError):
        model.simulate(linear_params(ota_d=np.linspace(0.6, -0.6, 241)), still())
    flat = linear_params(ota_i=np.full((1, 241), 1e-9))
    with pytest.raises(ValueError):
        model.simulate(flat, still())

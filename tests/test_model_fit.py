"""Fits and readers of the model bench against signals with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import blocks  # noqa: E402
import culspike_model as model  # noqa: E402
import fit  # noqa: E402

GM = 9e-9
VM = 0.043
ISAT = 1.3e-9


def tanh_current(d, vm=VM, gm=GM, isat=ISAT):
    return isat * np.tanh(gm * (d - vm) / isat)


def sweeps(levels=(0.6, 0.9, 1.2), step=0.005, **shape):
    found = {}
    for u in levels:
        d = np.arange(-0.6, 0.6 + step / 2, step)
        found[u] = (d, tanh_current(d, **shape))
    return found


# ---- the OTA table

def test_ota_table_keeps_the_sweeps():
    d, levels, currents = fit.ota_table(sweeps(step=0.001))
    assert list(levels) == [0.6, 0.9, 1.2]
    assert len(d) == 241 and d[0] == pytest.approx(-0.6) and d[-1] == pytest.approx(0.6)
    assert np.allclose(currents[1], tanh_current(d), atol=1e-13)


def test_resting_point_known_answer():
    d, levels, currents = fit.ota_table(sweeps())
    vm, gm = fit.resting_point(d, currents[1])
    assert vm == pytest.approx(VM, abs=1e-5)
    assert gm == pytest.approx(GM, rel=0.01)
    vm2, gm2 = fit.resting_point(d, 2 * tanh_current(d, vm=0.02, gm=2 * GM, isat=4 * ISAT))
    assert vm2 == pytest.approx(0.02, abs=1e-5)
    assert gm2 == pytest.approx(4 * GM, rel=0.01)


def test_resting_point_refuses_a_swapped_sign():
    d = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(fit.FitError):
        fit.resting_point(d, -tanh_current(d))


def test_resting_point_refuses_two_zeros():
    d = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(fit.FitError):
        fit.resting_point(d, ISAT * np.cos(8 * d))


@pytest.mark.parametrize("garble", ["short", "narrow", "nan", "falling", "empty"])
def test_ota_table_refuses_garbled_sweeps(garble):
    found = sweeps()
    d, current = found[0.9]
    if garble == "short":
        found[0.9] = (d[:5], current[:5])
    elif garble == "narrow":
        found[0.9] = (d[20:-20], current[20:-20])
    elif garble == "nan":
        found[0.9] = (d, np.where(d > 0.3, np.nan, current))
    elif garble == "falling":
        found[0.9] = (d[::-1], current)
    else:
        found = {}
    with pytest.raises(fit.FitError):
        fit.ota_table(found)


def test_vg_current_has_the_right_sign():
    d, levels, currents = fit.ota_table(sweeps())
    above = fit.vg_current(d, levels, currents, VM + 0.002)
    below = fit.vg_current(d, levels, currents, VM - 0.002)
    assert above == pytest.approx(-GM * 0.002, rel=0.01)
    assert below == pytest.approx(GM * 0.002, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.vg_current(d, levels, currents, 0.9)


# ---- the leak loop

def test_two_exponentials_known_answer():
    t = np.linspace(30e-6, 8e-3, 400)
    t1, t2 = 0.9e-3, 0.25e-3
    y = 0.05 * (t1 * np.exp(-t / t1) - t2 * np.exp(-t / t2)) / (t1 - t2)
    a, f1, f2 = fit.two_exponentials(t, y)
    assert (a, f1, f2) == pytest.approx((0.05, t1, t2), rel=0.01)


def decay(c, tau_p, jump=0.05, i_vg=0.0, t_mid=8.011e-3):
    d, levels, currents = fit.ota_table(sweeps())
    age = np.linspace(0, 8e-3, 8001)
    y = fit.leak_decay(age, jump, c, tau_p, 0.9, d, levels, currents, i_vg)
    params = model.Parameters(v0=0.0, c=c, ota_d=d, ota_u=levels, ota_i=currents, i_vg=i_vg)
    rest = model.resting_threshold(params, 0.9)
    return age + t_mid, rest + y, rest, (d, levels, currents)


@pytest.mark.parametrize("c, tau_p", [(10e-12, 0.35e-3), (10e-12, 0.7e-3), (20e-12, 0.35e-3)])
def test_leak_loop_known_answer(c, tau_p):
    t, x, rest, table = decay(c, tau_p)
    jump, c_fit, tau_fit = fit.leak_loop(t, x, 8.011e-3, rest, *table, i_vg=0.0)
    assert jump == pytest.approx(0.05, rel=0.01)
    assert c_fit == pytest.approx(c, rel=0.01)
    assert tau_fit == pytest.approx(tau_p, rel=0.02)


def test_leak_loop_refuses_a_rising_threshold():
    t, x, rest, table = decay(10e-12, 0.35e-3)
    with pytest.raises(fit.FitError):
        fit.leak_loop(t, 2 * rest - x, 8.011e-3, rest, *table, i_vg=0.0)


def test_leak_loop_refuses_a_decay_that_is_not_the_loop():
    t, x, rest, table = decay(10e-12, 0.35e-3)
    steps = rest + 0.05 * (t < 10e-3)
    with pytest.raises(fit.FitError):
        fit.leak_loop(t, steps, 8.011e-3, rest, *table, i_vg=0.0)


def test_packet_overshoot_known_answer():
    t = np.linspace(0, 40e-6, 4001)
    x = 1.0 + 0.1 * np.exp(-((t - 12e-6) / 1e-6) ** 2)
    assert fit.packet_overshoot(t, x, 10e-6, 22e-6, 1.0) == pytest.approx(0.1, rel=1e-3)
    assert fit.packet_overshoot(t, x, 10e-6, 22e-6, 1.05) == pytest.approx(0.05, rel=1e-3)
    assert fit.packet_overshoot(t, x, 10e-6, 22e-6, 1.2) == 0.0
    with pytest.raises(fit.FitError):
        fit.packet_overshoot(t, x, 22e-6, 10e-6, 1.0)


# ---- printed figures and the worst window

def test_printed_figures_reads_the_last_value():
    text = "trip_rise_v = 0.9\nnoise\ntrip_rise_v    =  9.06e-01 at= 1.2e-03\nhyst_mv = 11.5\n"
    assert fit.printed_figures(text, ["trip_rise_v", "hyst_mv"]) == {"trip_rise_v": 0.906, "hyst_mv": 11.5}


@pytest.mark.parametrize("text", ["hyst_mv = 11.5\n", "trip_rise_v = failed\nhyst_mv = 1\n",
                                  "trip_rise_v = nan\nhyst_mv = 1\n", ""])
def test_printed_figures_refuses_missing_or_garbled(text):
    with pytest.raises(fit.FitError):
        fit.printed_figures(text, ["trip_rise_v", "hyst_mv"])


def test_worst_difference_in_both_orders():
    assert fit.worst_difference([10, 12], [11, 15]) == 3
    assert fit.worst_difference([11, 15], [10, 12]) == 3
    assert fit.worst_difference([15, 11], [12, 10]) == 3
    assert fit.worst_difference([7, 9], [7, 9]) == 0


@pytest.mark.parametrize("counts", [([], []), ([1, 2], [1])])
def test_worst_difference_refuses_unequal_windows(counts):
    with pytest.raises(fit.FitError):
        fit.worst_difference(*counts)


# ---- ngspice logs and saved parameters

def test_simulation_errors_finds_the_voiding_lines():
    log = "Doing analysis at TEMP = 27\nError: no such vector v(x)\ntrip = 1\n" \
          "Warning: Dynamic gmin stepping failed\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(blocks.simulation_errors(log)) == 3
    assert blocks.simulation_errors("Doing analysis at TEMP = 27\nhyst_mv = 11\n") == []


def test_parameters_survive_a_round_trip(tmp_path):
    d, levels, currents = fit.ota_table(sweeps())
    params = model.Parameters(v0=0.0496, c=10.3e-12, ota_d=d, ota_u=levels, ota_i=currents, tau_p=3.5e-4)
    path = str(tmp_path / "p.json")
    blocks.save_parameters(params, path)
    again = blocks.load_parameters(path)
    assert again.v0 == params.v0 and again.tau_p == params.tau_p
    assert np.array_equal(again.ota_i, currents)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"v0": 0.05, "c"')
    with pytest.raises(blocks.BenchError):
        blocks.load_parameters(str(path))
    with pytest.raises(blocks.BenchError):
        blocks.load_parameters(str(tmp_path / "none.json"))


def test_floor_count():
    assert blocks.floor_count(0.32, 0.05) == 6
    assert blocks.floor_count(0.04, 0.05) == 0
    assert math.isclose(blocks.floor_count(0.64, 0.0496), 12)


# ---- the amplitude map's run folder

def run_folder(tmp_path, header):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return str(tmp_path)


def test_amplitude_reads_the_corner(tmp_path, monkeypatch):
    import amplitude
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    out = run_folder(tmp_path, ".temp 27\n.param vdd=1.62\n")
    corner = amplitude.corner_of(out)
    assert corner.vdd == 1.62
    assert os.environ["SPICE_USERINIT_DIR"] == os.path.join(out, "spice")


@pytest.mark.parametrize("header", [".temp 27\n", None])
def test_amplitude_refuses_an_incomplete_run(tmp_path, monkeypatch, header):
    import amplitude
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    out = run_folder(tmp_path, header or "")
    if header is None:
        os.remove(os.path.join(out, "spec", "model", "tt", "cells.spice"))
    with pytest.raises(blocks.BenchError):
        amplitude.corner_of(out)

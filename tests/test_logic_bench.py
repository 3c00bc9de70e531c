"""Tests of the logic bench's reader of simulation output (benches/logic) on tests/cases/logic."""
import importlib.machinery
import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
_loader = importlib.machinery.SourceFileLoader("logic_bench", os.path.join(HERE, "..", "benches", "logic"))
_spec = importlib.util.spec_from_loader("logic_bench", _loader)
logic = importlib.util.module_from_spec(_spec)
_loader.exec_module(logic)


def case(name):
    with open(os.path.join(HERE, "cases", "logic", name)) as f:
        return f.read()


def test_figures():
    assert logic.figure(case("bench_clean.log"), "failures") == 0
    assert logic.figure(case("bench_failing.log"), "failures") == 2
    assert logic.figure(case("bench_failing.log"), "checks") == 1350


@pytest.mark.parametrize("name", ["bench_cut.log", "bench_garbled.log"])
def test_missing_or_garbled_figure_fails(name):
    with pytest.raises(logic.BenchError):
        logic.figure(case(name), "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(case("bench_clean.log") + "failures = 0\n", "failures")


def test_checks_below_the_floor_fail():
    text = case("bench_failing.log")
    assert logic.checks_made(text, "window_counter_tb", "checks", 1000) == 1350
    with pytest.raises(logic.BenchError):
        logic.checks_made(text, "window_counter_tb", "checks", 1351)
    with pytest.raises(logic.BenchError):
        logic.checks_made(text.replace("checks = 1350", "checks = 0"), "window_counter_tb", "checks", 1)
    with pytest.raises(logic.BenchError):
        logic.checks_made(case("bench_cut.log"), "window_counter_tb", "checks", 1000)
    with pytest.raises(logic.BenchError):
        logic.checks_made(text.replace("checks = 1350\n", ""), "window_counter_tb", "checks", 1)

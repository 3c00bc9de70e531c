"""The ota bench's own readout (benches/ota.sp: Vm, Gm, VL = Isat/Gm and the 10%
span) on a behavioural current in place of the OTA, with known answers."""
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(__file__)
DECK = os.path.join(HERE, "..", "benches", "ota.sp")

# i = I tanh((x - u - 40 mV) / V): VL = I/Gm = V exactly, and the current falls
# 10% under its line at d/V = 0.5838 (tanh d/V = 0.9 d/V)
TANH = "1.3n*tanh((v(x)-v(u)-0.04)/0.15)"
SPAN = 0.5838 * 150


def run(tmp_path, current):
    text = open(DECK).read()
    text = text.replace("{vdd}", "1.8")
    text = re.sub(r"^xbias .*$", "", text, flags=re.M)
    text = re.sub(r"^xdut .*$", f"bdut 0 vg i={{{current}}}", text, flags=re.M)
    (tmp_path / "stub.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.M))
    return done.returncode, {k: float(v) for k, v in figures.items()}


def test_tanh_known_answer(tmp_path):
    code, got = run(tmp_path, TANH)
    assert code == 0
    assert got["vm_mv"] == pytest.approx(40, abs=0.5)
    assert got["gm_ns"] == pytest.approx(1.3 / 0.15, rel=0.01)
    assert got["vl_mv"] == pytest.approx(150, rel=0.01)
    assert got["span10_lo_mv"] == pytest.approx(-SPAN, rel=0.02)
    assert got["span10_hi_mv"] == pytest.approx(SPAN, rel=0.02)


@pytest.mark.parametrize("wide_side", ["sink", "source"])
def test_unequal_sides_take_the_smaller_current(tmp_path, wide_side):
    # one side saturates at 1.7333 nA over 0.2 V, the other at 1.3 nA over
    # 0.15 V: the same Gm, VL from the smaller current, the wider span on the
    # wide side
    narrow = "1.3n*tanh((v(x)-v(u)-0.04)/0.15)"
    wide = "1.7333n*tanh((v(x)-v(u)-0.04)/0.2)"
    wide_span = 0.5838 * 200
    sink, source = (wide, narrow) if wide_side == "sink" else (narrow, wide)
    code, got = run(tmp_path, f"(v(x)-v(u)-0.04)>0 ? {source} : {sink}")
    assert code == 0
    assert got["vl_mv"] == pytest.approx(150, rel=0.01)
    lo, hi = -got["span10_lo_mv"], got["span10_hi_mv"]
    if wide_side == "sink":
        assert lo == pytest.approx(wide_span, rel=0.02) and hi == pytest.approx(SPAN, rel=0.02)
    else:
        assert hi == pytest.approx(wide_span, rel=0.02) and lo == pytest.approx(SPAN, rel=0.02)


@pytest.mark.parametrize("current", [
    "20n*(v(x)-v(u)-0.04)",                        # never saturates: no span
    "1n + 0.1n*tanh((v(x)-v(u)-0.04)/0.15)",       # never crosses zero
    "-1.3n*tanh((v(x)-v(u)-0.04)/0.15)",           # the wrong sign: sinks where it should source
    "(v(x)-v(u)-0.04)>0 ? 1.3n*tanh((v(x)-v(u)-0.04)/0.15) : 3n*(v(x)-v(u)-0.04)",  # sink unsaturated
    "(v(x)-v(u)-0.04)<0 ? 1.3n*tanh((v(x)-v(u)-0.04)/0.15) : 3n*(v(x)-v(u)-0.04)",  # source unsaturated
])
def test_broken_current_fails(tmp_path, current):
    code, _ = run(tmp_path, current)
    assert code != 0

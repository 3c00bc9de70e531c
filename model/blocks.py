"""Block runs of the model bench and the model's parameters from them."""
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import culspike_model as model  # noqa: E402
import figures  # noqa: E402
import fit  # noqa: E402
from measure import MeasureError, count_spikes, read_wrdata  # noqa: E402

OTA_LEVELS = (0.6, 0.9, 1.2)
# the trigger crosses mid-rail halfway up its 20 ns edge
PULSE_TRIGGER_AT = 100.01e-6
NOISE_FROM, NOISE_TO = 100.0, 100e3
WINDOWS = ((20e-3, 30e-3), (30e-3, 40e-3))
CHANNEL_END = 40e-3

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|failed!|gmin stepping failed|source stepping failed|"
                   r"is not a valid .* line|Undefined parameter|Too (few|many) parameters")


class BenchError(Exception):
    pass


def simulation_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


@dataclasses.dataclass
class Corner:
    folder: str
    header: str
    netlist: str
    vdd: float
    name: str = ""
    cpu: dict = dataclasses.field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        try:
            return cls(folder=os.environ.get("SIGNOFF_DIR", "."), header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], vdd=float(os.environ["SIGNOFF_VDD"]),
                       name=os.environ.get("SIGNOFF_CORNER", ""))
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set: run under signoff") from None
        except ValueError:
            raise BenchError("SIGNOFF_VDD is not a number") from None

    def deck(self, title, body):
        return "\n".join([title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                          body.strip(), ".end", ""])

    def run(self, name, title, body):
        """Run one deck; its log must be clean. Returns the log's text."""
        path = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(path, "w") as f:
            f.write(self.deck(title, body))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        with open(log) as f:
            text = f.read()
        errors = simulation_errors(text)
        if done.returncode != 0 or errors:
            reason = errors[0] if errors else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed on {name}.sp: {reason}; see {log}")
        return text

    def path(self, name):
        return os.path.join(self.folder, name)


def levels_and_fixture():
    return "\n".join(f".include {os.path.join(ROOT, part)}" for part in
                     ("cells/culspike_channel.spice", "cells/encoder_core.spice",
                      "benches/channel_fixture.spice"))


# ---- block runs

OTA_DECK = """
* supply and bias
vsup vsup 0 {vdd}
rsup vsup vdd 1
.param ibias_pin=50n
iib ibias 0 {ibias_pin}
cib ibias 0 1p
xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd 0 bias_tree

* the block: x swept, u through 10 kohm, vg held and its current read
xdut x u vg nb_ota vdd 0 leak_ota
vx x 0 0.9
vu usrc 0 0.9
ru usrc u 10k
vvg vg 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) i(vvg)
foreach level LEVELS
  alter vu dc = $level
  let low = $level - 0.6
  let high = $level + 0.6
  dc vx $&low $&high 5m
  let current = i(vvg)
  wrdata ota_{$level}.dat v(x) current
end
.endc
"""


def leak_ota(corner):
    """The OTA's current into vg (positive when it sources) against x - u."""
    corner.run("model_ota", "model bench: leak_ota current into vg against x - u",
               OTA_DECK.replace("LEVELS", " ".join(f"{u:g}" for u in OTA_LEVELS)))
    sweeps = {}
    for u in OTA_LEVELS:
        try:
            data = read_wrdata(corner.path(f"ota_{u:g}.dat"), ("v(x)", "current"))
        except MeasureError as error:
            raise BenchError(str(error)) from None
        sweeps[u] = (data["v(x)"] - u, data["current"])
    return fit.ota_table(sweeps)


COMP_DECK = """
* the comparator bench's fixture and method at inn = 0.9 V: the trip points
* found on a 50 uV/us ramp and re-crossed over 4 mV at 2 uV/us with trig held
* low, then steps from 50 mV short of each trip point to 10 mV past it
.param load=0
.param ta=100u tb=1.1m tc=2.1m td=2.2m te=2.3m tf=2.4m tg=2.5m
.param va=0.875 vb=0.925 vc=0.875 vd=0.875 ve=0.875 vf=0.875 vg=0.875
.csparam half={vdd/2}
vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
.param ibias_pin=50n
ib ibias 0 {ibias_pin}
cb ibias 0 1p
vinn inns 0 0.9
rinn inns inn 1k
vinp inps 0 pwl(0 {va} {ta} {va} {tb} {vb} {tc} {vc} {td} {vd} {te} {ve} {tf} {vf} {tg} {vg})
rinp inps inp 1k
xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd 0 bias_tree
xcmp inp inn out pb_comp nb_comp vdd 0 comparator
rtrig out trig {load > 0 ? 1m : 1t}
rpark trig 0 {load > 0 ? 1t : 1}
xpg trig ph1 ph1e ph2 ph2e spike nb_pg vdd 0 pulse_gen
cph1 ph1 0 10f
cph1e ph1e 0 10f
cph2 ph2 0 10f
cph2e ph2e 0 10f
cspike spike 0 10f

.control
set num_threads=1
save v(inp) v(out)
tran 1u 2.1m 0 5u uic
meas tran ramp_rise find v(inp) when v(out)=half rise=1 from=100u
meas tran ramp_fall find v(inp) when v(out)=half fall=1 from=1.1m
let r1 = ramp_rise - 2.5m
let r2 = ramp_rise + 1.5m
let f1 = ramp_fall + 2.5m
let f2 = ramp_fall - 1.5m
alterparam tb = 110u
alterparam tc = 2.11m
alterparam td = 2.12m
alterparam te = 2.2m
alterparam tf = 4.2m
alterparam tg = 4.21m
alterparam vb = $&r1
alterparam vc = $&r2
alterparam vd = $&f1
alterparam ve = $&f1
alterparam vf = $&f2
alterparam vg = $&f2
reset
tran 1u 4.2m 0 5u uic
meas tran trip_rise_v find v(inp) when v(out)=half rise=1 from=110u
meas tran trip_fall_v find v(inp) when v(out)=half fall=1 from=2.12m
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
let s1 = trip_rise_v - 0.05
let s2 = trip_rise_v + 0.01
let s3 = trip_fall_v + 0.05
let s4 = trip_fall_v - 0.01
alterparam load = 1
alterparam ta = 300u
alterparam tb = 300.1u
alterparam tc = 400u
alterparam td = 400.1u
alterparam te = 500u
alterparam tf = 500.1u
alterparam tg = 600u
alterparam va = $&s1
alterparam vb = $&s2
alterparam vc = $&s2
alterparam vd = $&s3
alterparam ve = $&s3
alterparam vf = $&s4
alterparam vg = $&s4
reset
tran 100n 600u 0 1u uic
meas tran t_rise when v(out)=half rise=1 from=300u
meas tran t_fall when v(out)=half fall=1 from=500u
let delay_rise_us = (t_rise - 300.05u)*1e6
let delay_fall_us = (t_fall - 500.05u)*1e6
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
.endc
"""


def comparator(corner):
    """Quasi-static trip points and delays at 10 mV overdrive past them, as the comparator bench."""
    text = corner.run("model_comp", "model bench: comparator trip points and delay", COMP_DECK)
    return fit.printed_figures(text, ["trip_rise_v", "trip_fall_v", "delay_rise_us", "delay_fall_us"])


PULSE_DECK = """
* the pulse bench's fixture; the trigger rises at 100 us and is held
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
.param ibias_pin=50n
ibias ibias 0 {ibias_pin}
cib ibias 0 1p
xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd 0 bias_tree
vtrig trig_src 0 pwl(0 0 100u 0 100.02u {vdd})
rtrig trig_src trig 1k
.csparam half = {vdd/2}
xdut trig ph1 ph1e ph2 ph2e spike nb_pg vdd 0 pulse_gen
cl1 ph1 0 10f
cl2 ph1e 0 10f
cl3 ph2 0 10f
cl4 ph2e 0 10f
cl5 spike 0 10f

.control
set num_threads=1
save v(ph2) v(spike)
tran 10n 240u 0 100n uic
meas tran ph2_rise when v(ph2)=half rise=1 td=99u
meas tran ph2_fall when v(ph2)=half fall=1 td=99u
meas tran refire when v(ph2)=half rise=2 td=99u
let fire_to_ph2_us = (ph2_rise - TRIGGER)/1u
let ph2_us = (ph2_fall - ph2_rise)/1u
let refractory_us = (refire - ph2_rise)/1u
echo "fire_to_ph2_us = $&fire_to_ph2_us"
echo "ph2_us = $&ph2_us"
echo "refractory_us = $&refractory_us"
.endc
"""


def pulse_generator(corner):
    """Trigger to ph2, ph2's width and the refiring time under a held trigger."""
    text = corner.run("model_pulse", "model bench: pulse generator timing",
                      PULSE_DECK.replace("TRIGGER", f"{PULSE_TRIGGER_AT:g}"))
    found = fit.printed_figures(text, ["fire_to_ph2_us", "ph2_us", "refractory_us"])
    if not 0 < found["fire_to_ph2_us"] < 20:
        raise BenchError(f"ph2 rose {found['fire_to_ph2_us']:.3g} us after the trigger")
    return found


NOISE_DECK = """
vsup vsup 0 {vdd}
rsup vsup vdd 1
.param ibias_pin=50n
ib ibias 0 {ibias_pin}
cb ibias 0 1p
vinn inns 0 0.9
rinn inns inn 1k
vinp inps 0 dc 0.9 ac 1
rinp inps inp 1k
xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd 0 bias_tree
xcmp inp inn out pb_comp nb_comp vdd 0 comparator
cout out 0 10f

* both pairs balanced: the operating point between the two states, where the
* comparator decides; without it the solver lands on either state
.nodeset v(xcmp.a)=1.02 v(xcmp.b)=1.02 v(xcmp.c)=0.39 v(xcmp.d)=0.39
+ v(xcmp.o)=0.6 v(xcmp.p)=0.9 v(out)=0.9 v(xcmp.e)=1.0 v(xcmp.f)=0.4

.control
set num_threads=1
op
let balance_ab = abs(v(xcmp.a) - v(xcmp.b))
let balance_cd = abs(v(xcmp.c) - v(xcmp.d))
echo "balance_ab = $&balance_ab"
echo "balance_cd = $&balance_cd"
noise v(xcmp.o) vinp dec 20 FROM TO
setplot noise2
echo "inoise_total = $&inoise_total"
.endc
"""


def comparator_noise(corner):
    """Input-referred noise from FROM to TO at the balanced point: an estimate,
    since ngspice has no noise in a transient."""
    text = corner.run("model_noise", "model bench: comparator input noise at its balance point",
                      NOISE_DECK.replace("FROM", f"{NOISE_FROM:g}").replace("TO", f"{NOISE_TO:g}"))
    found = fit.printed_figures(text, ["balance_ab", "balance_cd", "inoise_total"])
    if found["balance_ab"] > 5e-3 or found["balance_cd"] > 5e-3:
        raise BenchError("the comparator's noise run did not find its balanced point")
    return found["inoise_total"]


JUMP_DECK = """
.param rip=0 rip_on=7m rip_cycles=200 bias_at=0 ubase=0.9
LEVELS
vin ins 0 pwl(0 {ubase} 8m {ubase} 8.0001m {ubase+0.08} 8.0201m {ubase+0.08} 8.0202m {ubase})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(in) v(xdut.thr) v(xdut.vg) v(vref) v(xdut.xcore.ph2e) v(xdut.xcore.xpg.busy)
tran 200n 16m 0 2u uic
let busy = v(xdut.xcore.xpg.busy)
wrdata model_jump.dat v(xdut.thr) v(in) v(spike) v(xdut.vg) v(vref) v(xdut.xcore.ph2e) busy
.endc
"""


def jump(corner):
    """One packet from rest at u = 0.9 V, as the jump bench's quiet run."""
    corner.run("model_jump", "model bench: one packet from a step of u",
               JUMP_DECK.replace("LEVELS", levels_and_fixture()))
    try:
        return read_wrdata(corner.path("model_jump.dat"), figures.JUMP_COLUMNS)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def leak_loop(run, vdd, table):
    """V0 by the jump bench's readout; the leak loop's C and tau_p fitted to the decay."""
    d, levels, currents = table
    try:
        readout = figures.jump_run(run, vdd)
    except MeasureError as error:
        raise BenchError(f"jump: {error}") from None
    t, x, u = run["time"], run["v(xdut.thr)"], run["v(in)"]
    rises = [r for r in figures.crossings(t, run["v(spike)"], vdd / 2, True) if r > figures.STEP_AT - 0.1e-3]
    falls = [f for f in figures.crossings(t, run["v(spike)"], vdd / 2, False) if f > rises[0]]
    t_mid = 0.5 * (rises[0] + falls[0])
    x_base = figures.window_mean(t, x, figures.BASE_FROM, figures.BASE_TO)
    u_base = figures.window_mean(t, u, figures.BASE_FROM, figures.BASE_TO)
    x_final = figures.window_mean(t, x, t[-1] - figures.FINAL_SPAN, t[-1])
    i_vg = fit.vg_current(d, levels, currents, x_base - u_base, u_base)
    jump, c, tau_p = fit.leak_loop(t, x, t_mid, x_final, d, levels, currents, i_vg, u_base)
    overshoot = fit.packet_overshoot(t, x, rises[0], falls[0], x_final + jump)
    return {"v0": readout["v0_mv"] * 1e-3, "c": c, "tau_p": tau_p, "i_vg": i_vg,
            "overshoot": overshoot, "margin": x_base - u_base,
            "tau_63": readout["tau_ms"] * 1e-3, "lag": readout["lag_us"] * 1e-6}


def block_parameters(corner):
    """Every block run at the corner, and the model's parameters from them."""
    table = leak_ota(corner)
    comp = comparator(corner)
    pulse = pulse_generator(corner)
    noise = comparator_noise(corner)
    loop = leak_loop(jump(corner), corner.vdd, table)
    d, levels, currents = table
    vm, gm = fit.resting_point(d, fit.level_row(levels, currents, 0.9))
    params = model.Parameters(
        v0=loop["v0"], c=loop["c"], ota_d=d, ota_u=levels, ota_i=currents, tau_p=loop["tau_p"],
        i_vg=loop["i_vg"], trip_rise=comp["trip_rise_v"] - 0.9, trip_fall=comp["trip_fall_v"] - 0.9,
        delay_rise=comp["delay_rise_us"] * 1e-6, delay_fall=comp["delay_fall_us"] * 1e-6,
        fire_to_ph2=pulse["fire_to_ph2_us"] * 1e-6, ph2=pulse["ph2_us"] * 1e-6,
        refractory=pulse["refractory_us"] * 1e-6, noise=noise, overshoot=loop["overshoot"])
    row = fit.level_row(levels, currents, 0.9)
    extra = {"vm_mv": vm * 1e3, "gm_ns": gm * 1e9, "tau_d_ms": params.c / gm * 1e3,
             "isrc_na": row[-1] * 1e9, "isnk_na": -row[0] * 1e9,
             "margin_mv": loop["margin"] * 1e3, "jump_tau_ms": loop["tau_63"] * 1e3,
             "jump_lag_us": loop["lag"] * 1e6}
    return params, extra


def parameter_figures(params, extra):
    return {"v0_mv": params.v0 * 1e3, "c_pf": params.c * 1e12, "tau_p_us": params.tau_p * 1e6,
            "i_vg_pa": params.i_vg * 1e12, "trip_rise_mv": params.trip_rise * 1e3,
            "trip_fall_mv": params.trip_fall * 1e3, "comp_delay_rise_us": params.delay_rise * 1e6,
            "comp_delay_fall_us": params.delay_fall * 1e6, "fire_to_ph2_us": params.fire_to_ph2 * 1e6,
            "ph2_us": params.ph2 * 1e6, "refractory_us": params.refractory * 1e6,
            "noise_uv": params.noise * 1e6, "overshoot_mv": params.overshoot * 1e3, **extra}


def save_parameters(params, path):
    values = dataclasses.asdict(params)
    values.update(ota_d=list(map(float, params.ota_d)), ota_u=list(map(float, params.ota_u)),
                  ota_i=[list(map(float, row)) for row in params.ota_i])
    with open(path, "w") as f:
        json.dump(values, f, indent=1)


def load_parameters(path):
    try:
        with open(path) as f:
            values = json.load(f)
        params = model.Parameters(**values)
        params.ota_d, params.ota_u, params.ota_i = (np.array(values[k]) for k in ("ota_d", "ota_u", "ota_i"))
        params.table()
    except (OSError, ValueError, TypeError) as error:
        raise BenchError(f"{path}: {error}") from None
    return params


# ---- the channel on transistors

CHANNEL_DECK = """
.param rip=0 rip_on=1 rip_cycles=1 bias_at=0
LEVELS

* idle tone plus a burst that starts and ends at zero crossings
vtone ins nb1 sin(0.9 10m 1k)
vburst nb1 nb2 sin(0 BURST 1k 15m)
vstop nb2 0 sin(0 -BURST 1k 45m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(xdut.thr) v(in)
tran 500n END 0 2u uic
wrdata NAME.dat v(spike) v(xdut.thr) v(in)
.endc
"""


def channel(corner, peak=0.3, name="model_channel"):
    """The channel bench's stimulus, burst of the given peak, 0 to 40 ms, no counter."""
    burst = peak - model.IDLE_TONE
    if burst <= 0:
        raise BenchError(f"a burst of {peak:g} V peak is not above the idle tone")
    body = (CHANNEL_DECK.replace("LEVELS", levels_and_fixture()).replace("BURST", f"{burst:.6g}")
            .replace("END", f"{CHANNEL_END:g}").replace("NAME", name))
    corner.run(name, f"model bench: channel, {peak * 1e3:g} mV peak burst", body)
    try:
        return read_wrdata(corner.path(f"{name}.dat"), ("time", "v(spike)", "v(xdut.thr)", "v(in)"))
    except MeasureError as error:
        raise BenchError(str(error)) from None


def transistor_counts(run, vdd):
    try:
        return [count_spikes(run["time"], run["v(spike)"], vdd, t0, t1) for t0, t1 in WINDOWS]
    except MeasureError as error:
        raise BenchError(str(error)) from None


def model_counts(params, peak=0.3):
    run = model.simulate(params, model.Stimulus(burst=peak - model.IDLE_TONE), t_end=CHANNEL_END)
    return [run.count(t0, t1) for t0, t1 in WINDOWS], run


def floor_count(amplitude, v0):
    return math.floor(amplitude / v0)

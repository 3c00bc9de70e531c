# culspike: speech-edge spike encoder channel

culspike is one channel of a spike encoder for an always-listening microcontroller,
on SKY130 1.8 V devices. It follows one bandpass output u of the microcontroller's
audio front end with a threshold x. Each time u passes x the channel emits a spike
and moves a charge packet from a switched capacitor into an integrator, so x jumps
by V0 = Vref·Cs/C (0.5 V · 1 pF / 10 pF = 50 mV) whatever the comparator's delay or
the threshold's level. Between spikes a leak OTA pulls x back toward u plus a margin
Vm with a time constant τd. A window counter counts spikes in 10 ms windows and
flags speech onsets and offsets.

Every figure below names its source: "extracted leaves" is the channel with the
comparator, pulse generator, packet switches, integrator amplifier and capacitor
array simulated as extracted from their layouts (capacitance only) and the bias tree
and leak OTA as schematics; "extracted core" is the flat extraction of the whole
drawn core with its wiring; "model" is the event model; "RTL" and "routed" are the
window counter's Icarus bench and its OpenROAD run. Unless a row says otherwise, the
figures come from the CI run of commit 6f80b73 (.ci/run in a fresh clone,
2026-12-23 from 17:29 UTC), which ended SIGNOFF OPEN for the channel's configuration
with one row on the pending list (vg_settled at ss_cold). Every bench sinks exactly
50 nA at the ibias pin.

## Function

A spike is a rising edge of the spike pin. The comparator fires when u rises above
x by its rising trip point; the pulse generator then runs one non-overlapping
packet sequence (ph1 opens, ph2 moves the packet for about 12 µs) and holds off
for a refractory time of about 49 µs (tt), after which it fires again while u stays
above x. While ph2 moves the packet, the integrator's virtual ground kicks and x
swings by some −370 and +160 mV for a few microseconds before settling at its new
level; the refractory time covers it, and x is valid once ph2 closes.

At idle x rests Vm above u (30 to 60 mV), so the 10 mV idle tone and 50 mV of supply
ripple give no spike. A burst of a few V0 draws spikes until x rides the burst's
peaks; in a long burst the count per window is set by the leak OTA's saturated
current rather than by A/V0 (section Event model, the amplitude table).

At power-up, and when the bias arrives after the supply, x starts below u (C starts
empty, and x stays low until the bias arrives), so the channel fires once a
refractory time until the packets lift x past u: in the idle bench nine spikes at
tt, ss_cold and ff_hot, the last at most 0.39 ms after the supply ramp starts, with
x within 5 mV of its rest by 3.93 / 4.07 / 2.85 ms (settle_ms, tt / ss_cold /
ff_hot). These spikes reach the spike pin: hold the window counter in reset
through them (window_counter, rst_n).

The window counter closes a window at each rising edge of win. If speech is low and
the window's count is at least N_on, speech and onset rise; if speech is high and
the count is at most N_off, speech falls and offset rises. onset and offset are each
held for one window; count holds the last window's total, saturating at 255.

## Pins

culspike_channel (cells/culspike_channel.spice):

| pin | direction | function |
|---|---|---|
| in | input | u, the bandpass output, centred at 0.9 V, through the front end's own impedance (10 kΩ in every bench) |
| vref | input | packet reference, 0.5 V (1 kΩ source in every bench) |
| ibias | input | bias current, 50 nA drawn out of the pin by the user's sink; bias_tree splits it into 12.5 nA lines. Every figure here is taken at 50 nA at the pin; 45 and 55 nA are recorded at the crossings |
| spike | output | rail-to-rail spike, about 12 µs wide, into the counter's input (10 fF) |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

window_counter (rtl/window_counter.sv):

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | input | 0.5 to 2 MHz |
| rst_n | 1 | input | reset, asserted asynchronously, released on clk; hold low until 5 ms after vdd and ibias are both at their values (below) |
| win | 1 | input | window clock; its rising edge closes a window (100 Hz) |
| spike | 1 | input | the channel's spike, asynchronous, at least 10 µs wide |
| n_on | 4 | input | onset count N_on (4) |
| n_off | 4 | input | offset count N_off (1) |
| count | 8 | output | spikes in the last window, saturating at 255 |
| speech | 1 | output | speech flag |
| onset | 1 | output | high for the window after speech rises |
| offset | 1 | output | high for the window after speech falls |

spike and win pass two-flop synchronisers and rising-edge detectors, so a spike is
counted once, in exactly one window, even when it straddles a window edge.

Hold rst_n low from power-up until 5 ms after both vdd and ibias are at their
values. Until then the channel fires its power-up spikes and x settles: with the
bias from the start, as Function gives; with the bias 2 ms after the supply
(late_bias bench), one spike fires as vdd rises, eight more follow within 0.39 ms of
the bias, and x is within 5 mV of its rest 3.87 / 4.74 / 2.86 ms after the bias
arrives (tt / ss_cold / ff_hot). The rows startup and late_bias_quiet find no
spike from 5 to 10 ms after the supply or the bias (the runs' ends) at tt, ss_cold
and ff_hot. A release before that fails: with rst_n
released 5 µs after the supply and win's first rising edge at 10 ms, the first
window counts the power-up spikes (nine in the idle bench, at least N_on = 4), and
speech and onset rise with no input, a false onset at every power-up. No bench of
the project releases rst_n that early (the channel bench releases it at 8 ms); the
failing count follows from the idle bench's spikes and the counter's rule.

The power-up figures here and in Function are from `signoff sim
signoff/culspike.toml idle late_bias --corner tt,ss_cold,ff_hot --samples 0` on
commit bace393 (2026-12-24, extracted leaves), whose rows repeat the CI run's
figures above. The spike times were read from the runs' idle.dat and late_bias.dat
as the rising crossings of spike through vdd/2 (benches/post/measure.py,
crossings), and the late bias's settling with the idle bench's settle measure
(settle_time, a 5 mV band about x at the run's end) over the run from the bias on.
Both benches ramp vdd and the bias sink in 10 µs; slower ramps are not run.

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.62 to 1.98 V, with up to 50 mV pp of 100 kHz square ripple |
| temperature | 0 to 70 °C |
| corners signed off | tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, resistors and capacitors high), ff_hot (ff, 1.98 V, 70 °C, resistors and capacitors low); the nine crossings of process, supply, temperature and passives are recorded in Crossings |
| input u | 0.9 V common mode; 10 mV peak idle tone, 300 mV peak burst at 1 kHz; the comparator holds its window and delay from 0.3 V to vdd - 0.3 V |
| vref | 0.5 V |
| ibias | 50 nA at the pin (45 to 55 nA recorded at the crossings) |

## Characteristics

The rows are the specification's locked rows and the project's own (comparator at
1.2 V, integrator settling and offset, late bias, OTA linear range, pulse
generator, slow burst, decay), each at tt, ss_cold and ff_hot unless a limit names
one corner. Mismatch rows give the range of their samples at tt; offset_sigma is
the sigma of 30 samples. The project's rows at 1.2 V read the comparator with inn
at 1.2 V, where x sits at the burst's peaks.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| v0 | 44 to 56 mV | 49.67 | 50.71 | 49.35 | extracted leaves |
| v0_ripple | 44 to 56 mV | 48.71 | 50.23 | 48.74 | extracted leaves |
| v0_mismatch | 44 to 56 mV, 10 samples | 49.46 to 50.42 |  |  | extracted leaves |
| v0_within_2pct | 49 to 51 mV, 10 samples | 49.46 to 50.42 |  |  | extracted leaves (project row) |
| vg_settled | at most 2.5 mV | 1.83 | 10.39 | 0.04 | extracted leaves (project row) |
| vg_error | at most 10 mV, 10 samples | 0.52 to 8.90 |  |  | extracted leaves (project row) |
| tau_d | 0.8 to 1.7 ms | 1.168 | 1.226 | 1.138 | extracted leaves |
| idle_margin | 30 to 60 mV | 43.94 | 39.85 | 50.89 | extracted leaves |
| idle_margin_mismatch | 30 to 60 mV, 10 samples | 42.44 to 47.94 |  |  | extracted leaves |
| startup | no spike from 5 to 10 ms after a 10 us supply ramp | 0 | 0 | 0 | extracted leaves |
| late_bias_quiet | no spike from 5 ms after the bias arrives | 0 | 0 | 0 | extracted leaves (project row) |
| late_bias_margin | 30 to 60 mV | 43.94 | 39.85 | 50.89 | extracted leaves (project row) |
| comp_delay | at most 15 us | 8.30 | 9.15 | 7.16 | extracted comparator |
| comp_delay_at_1v2 | at most 15 us | 8.08 | 8.81 | 7.26 | extracted comparator (project row) |
| hysteresis | 7 to 17 mV | 14.32 | 13.16 | 12.33 | extracted comparator |
| hysteresis_at_1v2 | 7 to 17 mV | 13.88 | 12.60 | 12.07 | extracted comparator (project row) |
| offset_sigma | sigma at most 5 mV, 30 samples | 2.36 |  |  | extracted comparator |
| ota_linearity | at least 150 mV | 186.2 | 170.9 | 208.5 | leak_ota schematic (project row) |
| ripple_quiet | no spike | 0 | 0 | 0 | extracted leaves |
| ripple_quiet_200mv | no spike (stretch) | 0 | 0 | 0 | extracted leaves |
| integrator_stability | at least 60 deg | 72.0 | 85.9 | 62.8 | extracted leaves |
| onset_typical | at least 4 spikes, tt | 20 |  |  | extracted leaves |
| offset_typical | at most 1 spike, tt | 0 |  |  | extracted leaves |
| onset_every_corner | at least 4 spikes | 20 | 18 | 23 | extracted leaves |
| offset_every_corner | at most 1 spike | 0 | 0 | 0 | extracted leaves |
| flags | no window | 0 | 0 | 0 | extracted leaves with the co-simulated RTL |
| power | at most 1.5 uW, tt | 0.749 |  |  | extracted leaves |
| onset_small_burst | at least 4 spikes (stretch) | 10 | 10 | 10 | extracted leaves |
| model_agreement | at most 1 spike | 0 | 1 | 1 | event model against extracted leaves |
| model_v0 | 44 to 56 mV | 49.67 | 50.71 | 49.35 | event model's fit (project row) |
| busy_settles_channel | at most 1 us | 0.49 | 0.49 | 0.49 | extracted leaves (project row) |
| busy_settles_jump | at most 1 us | 0.49 | 0.47 | 0.46 | extracted leaves (project row) |
| busy_settles_ripple | at most 1 us | 0.49 | 0.48 | 0.49 | extracted leaves (project row) |
| busy_settles_slow_burst | at most 1 us | 0.49 | 0.49 | 0.49 | extracted leaves (project row) |
| slow_burst_onset | at least 4 spikes | 9 | 9 | 9 | extracted leaves (project row) |
| slow_burst_offset | at most 1 spike | 0 | 0 | 0 | extracted leaves (project row) |
| pulse_idle_current | at most 20 nA | 0.092 | 0.076 | 0.159 | extracted pulse_gen (project row) |
| pulse_power_up | no spike | 0 | 0 | 0 | extracted pulse_gen (project row) |
| pulse_refractory | 30 to 70 us | 48.7 | 46.7 | 50.2 | extracted pulse_gen (project row) |
| pulse_ph2 | 10 to 16 us | 11.91 | 11.04 | 12.86 | extracted pulse_gen (project row) |
| pulse_clean_edges | no extra edge | 0 | 0 | 0 | extracted pulse_gen (project row) |
| pulse_short_trigger | exactly 1 spike | 1 | 1 | 1 | extracted pulse_gen (project row) |
| decay_undershoot | at most 1 mV | 0.08 | 0.00 | 0.36 | extracted leaves (project row) |
| logic_bench | no failure | 0 |  |  | RTL in Icarus |
| logic_reset | no unknown output | 0 |  |  | RTL in Icarus |
| flow_setup_slack | at least 0 ns | 397.26 |  |  | routed |
| flow_hold_slack | at least 0 ns | 0.187 |  |  | routed |
| flow_routed | no violation | 0 |  |  | routed |

vg_settled misses its 2.5 mV at ss_cold: the integrator amplifier settles slowly
through its nulling resistor after the packet's slew, and V0 there reads 50.71 mV,
inside its limits. It stands on signoff/pending.

Other figures of the same run (tt / ss_cold / ff_hot, extracted leaves): vg is
within 0.43 / 13.58 / 2.42 mV of vref under ripple when ph2e opens; the decay starts
184 / 184 / 190 us later than a single pole of the same 63% time (the leak loop's
mirror lag); the comparator draws 139 / 90 / 145 nA with its output low. The pulse
generator gives exactly one spike for a 10 ns trigger, no spike at power-up with
its trigger low, and no busy or ph1e edge beyond one each a spike, at every corner.
The crossings, the comparator from 0.3 V to vdd - 0.3 V and the bias at 45 and
55 nA are recorded in Crossings (doc/crossings.md, fourth run).

The leak OTA's linear range is read as wide-linear-range OTAs are: VL = Isat/Gm,
the smaller saturated current at x - u = ±0.6 V over the slope at balance, with
u = 0.9 V; the curve under Curves shows the span within 10% of the small-signal
line at each corner.

## Window counter

The counter is checked in Icarus by a self-checking bench against a window-level
reference model (random spike trains with a fixed seed, and directed cases: counts
at N_on − 1, N_on, N_off and N_off + 1, saturation, spikes on a window edge, reset in
the middle of a window, at clk = 0.5 and 2 MHz) and by a reset test that counts
unknown output bits after reset. In the channel bench it runs through ngspice's
d_cosim (Verilator), with clk at 0.5 MHz from a digital oscillator, win a 100 Hz
source with 10 ns edges and rst_n released at 8 ms; flag_errors counts the window
edges where speech differs from a rise at 20 or 30 ms and a fall at 60 or 70 ms, or
where onset or offset is not high for exactly the one window after speech rose or
fell.
The flow (flow/run.py) takes it through OpenROAD-flow-scripts on sky130_fd_sc_hd,
timed at 2 MHz at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C)
Liberty corners with a 5% derate.

| figure | value | source |
|---|---|---|
| logic bench failures (1,362 checks) | 0 | RTL |
| unknown outputs after reset (170,792 output samples) | 0 | RTL |
| flag_errors in the channel bench | 0 at tt, ss_cold and ff_hot | RTL in the extracted-leaves channel |
| worst setup slack, slow and fast | 397.26 ns | routed |
| worst hold slack, slow and fast | 0.187 ns | routed |
| detailed-route violations | 0 | routed |
| standard cells | 183 (27 flip-flops, 48 taps, 25 repair buffers) | routed |
| cell area, core area | 1,536.5 µm², 3,743.6 µm² | routed |

## Event model

model/culspike_model.py is an event model of the channel. Between events the
threshold follows the leak OTA through its mirror pole,

    C dx/dt = -(i + i_vg),        tau_p di/dt = I_ota(x - u, u) - i,

where I_ota is the OTA's current into vg as swept at the same corner (x - u from
-0.6 to +0.6 V at u = 0.6, 0.9 and 1.2 V, bilinear between points and held at the
table's edges) and i_vg is the other current into vg that sets the resting margin.
The comparator's decision turns high when u - x passes the rising trip point plus a
noise draw, and low below the falling one; its output follows a fixed delay later.
The pulse generator fires whenever it is armed and its trigger is high. Its spike
starts fire_to_ph2 later, the packet adds V0 at mid-ph2, and the generator rearms
one refractory time after it fired. While a packet settles, x overshoots its new
level by about 100 mV for a few microseconds; the model takes this as driving the
comparator low unless u - x stays above the falling trip point through it, so the
decision starts afresh after each packet. Between events the equations are
integrated by fourth-order Runge-Kutta in 1 us steps, a decision change is found by
bisection inside its step, and the burst's counts are the same at 0.5 and 2 us steps
(tests/test_model.py).

The command bench `model` (benches/model, with model/blocks.py and model/fit.py)
runs its own decks through the corner's header and netlist, one ngspice at a time,
and takes every parameter from block runs at that corner:

| parameter | block run |
|---|---|
| I_ota(x - u, u) | leak_ota with bias_tree, vg held at 0.5 V, x swept in 5 mV steps |
| V0 | one packet from rest at u = 0.9 V, read as the jump bench reads it |
| C, tau_p | the model's own decay fitted to that packet's, 30 us after mid-ph2 to 16 ms |
| i_vg | the margin x - u before the step in the same run |
| overshoot | highest x during ph2 of that packet, less its settled level |
| trip points | comparator with bias_tree and pulse_gen as load, each trip found on a 50 uV/us ramp and re-crossed over 4 mV at 2 uV/us, as the comp bench |
| comparator delays | steps from 50 mV short of each trip point to 10 mV past it |
| fire to ph2, ph2, refractory | pulse_gen with bias_tree, trigger held high |
| noise | .noise of the comparator at its balanced point (a = b, c = d), input referred, 100 Hz to 100 kHz |

The noise is an estimate, since ngspice's devices are silent in transient; the model
draws it at each decision from a seeded normal distribution. The bench then runs the
channel stimulus (the channel bench's sources, 0 to 40 ms, no counter) on the
transistors, runs the model on the same u(t), and prints onset_error_spikes, the
largest difference over the windows 20 to 30 and 30 to 40 ms, and v0_mv, the V0 that
the model uses, with the counts and parameters. It never fits to the channel run.
From the CI run of commit 6f80b73 (extracted leaves):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| onset_error_spikes | 0 | 1 | 1 |
| model, 20-30 / 30-40 ms | 20 / 20 | 19 / 20 | 24 / 24 |
| transistors, 20-30 / 30-40 ms | 20 / 20 | 18 / 19 | 23 / 23 |
| v0_mv | 49.67 | 50.71 | 49.35 |
| C (pF) | 10.35 | 11.68 | 9.10 |
| tau_p (us) | 341 | 327 | 363 |
| C/gm (ms), 63% time of the jump (ms) | 1.039, 1.168 | 1.111, 1.226 | 0.991, 1.138 |
| Vm from the sweep, resting margin (mV) | 43.8, 43.9 | 39.7, 39.8 | 50.7, 50.9 |
| OTA current at x - u = +0.6 / -0.6 V, u = 0.9 V (nA) | 1.85 / -1.88 | 1.80 / -1.81 | 1.92 / -1.97 |
| trip points (mV) | +7.2, -7.2 | +6.6, -6.6 | +6.2, -6.2 |
| comparator delay, rise / fall (us) | 6.6 / 8.0 | 7.6 / 9.0 | 5.2 / 7.3 |
| trigger to ph2, ph2, refractory (us) | 0.54, 11.9, 48.6 | 0.62, 11.0, 46.7 | 0.50, 12.8, 50.1 |
| overshoot (mV) | 119 | 106 | 125 |
| noise (uV rms) | 83 | 89 | 92 |

The fitted tau_p is near 350 us, although lag_us reads about 190 us: with tau_p
near tau_d/3 the loop is close to critically damped, and lag_us is not tau_p there.
In the CI run of commit 2945d99, before the review repairs, over 20 to 40 ms the model gave 31 / 27 / 37 spikes and the transistors 31 / 27 / 36,
and both settled into the same firing pattern (11 spikes in 7 ms at tt, 11 in 6 ms at
ff_hot); where a window differs by one, the pattern is shifted by a cycle, set by a
marginal firing near a peak of u. Two differences remain in the model: its comparator
delay is the one at 10 mV overdrive whatever the overdrive (a probe at tt read 19.8
us at 3 mV and 2.9 us at 80 mV), and its trip points are those at inn = 0.9 V, while
in the burst x sits near 1.2 V at the peaks. At ss_cold the transistors fired once
(19.26 ms) where u - x had risen only to about 1.5 mV, under the bench's 5.2 mV
rising trip point, and the model did not.

In that run the model bench's ngspice runs took 398 / 401 / 394 s of CPU time at
tt / ss_cold / ff_hot (the bench's own ngspice_cpu_s).

`make amplitude` maps the spike count of the burst's first full window (20 to 30 ms)
against the burst's peak A, from a fresh model bench at tt: the model from 20 to
640 mV in 10 mV steps, beside floor(A/V0), and the transistors (the channel stimulus
with that burst, 0 to 40 ms) at 80, 160 and 320 mV. model/amplitude.py draws
doc/amplitude.png and writes the table below into build/amplitude/amplitude.md. The
table is from the design before the review repairs (commit 2945d99, a pin that
carried 57 to 62 nA, the earlier comparator, integrator and leak OTA; not run again
since): the simulations of `make amplitude` on 2026-12-23 (extracted leaves,
about 20 minutes), read by a second run of model/amplitude.py after a fix to a path
in it.

| burst peak (mV) | model | floor(A/V0) | transistors |
|---|---|---|---|
| 20 | 0 | 0 | |
| 40 | 0 | 0 | |
| 80 | 6 | 1 | 7 |
| 120 | 10 | 2 | |
| 160 | 12 | 3 | 12 |
| 240 | 15 | 4 | |
| 320 | 16 | 6 | 16 |
| 480 | 17 | 9 | |
| 640 | 19 | 12 | |

The count follows the leak OTA's saturated current rather than A/V0 once the burst
is a few V0 high. Above 300 mV peak u leaves the span of the OTA sweep
(0.6 to 1.2 V) and, near 450 mV, the comparator's input range (0.55 to 1.35 V); the
model holds the sweep's edge values there, so its counts above 320 mV are an
extrapolation that no transistor run checks.

## Curves

Each plot is drawn by tools/datasheet_plots from the runs of `make datasheet`
(channel and comp at tt, jump_levels and ota at every corner, extracted leaves,
leak_ota and bias_tree as schematics) on commit 6f80b73, 2026-12-23;
doc/amplitude.png is drawn by model/amplitude.py from `make amplitude` on the
design before the review repairs (commit 2945d99) and was not drawn again, and
doc/encoder_core_layout.png by layout/plot_core.py.

x and u through the channel bench's 300 mV burst, with the ph2 transients at each
packet (tt):

![x and u through a burst](burst.png)

V0 against the threshold level, u stepped at 0.65, 0.9 and 1.15 V:

![V0 against the threshold level](v0_level.png)

The decay after one packet, x less its level at 16 ms; the flat start is the leak
loop's second pole (the mirror lag τp):

![decay after one jump](decay.png)

The leak OTA's current into vg against x - u - Vm at u = 0.9 V, beside its
small-signal line (dashed), with VL and the span within 10% of the line at each
corner:

![leak OTA linear range](ota_linearity.png)

The comparator's transfer as the comp bench reads its trip points: each re-crossed
over 4 mV at 2 uV/us, inn = 0.9 V (tt):

![comparator transfer](comp_transfer.png)

Spike count in the burst's first full window against burst peak, the model beside
floor(A/V0) and the transistors at 80, 160 and 320 mV (tt):

![spike count against amplitude](amplitude.png)

The drawn core (encoder_core, 203.19 × 122.10 µm):

![encoder_core layout](encoder_core_layout.png)

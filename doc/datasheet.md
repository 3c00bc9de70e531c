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
figures come from the CI run of commit 2945d99 (.ci/run in a fresh clone,
2026-12-23 from 05:57 UTC), which ended SIGNOFF PASS for the channel's configuration.

## Function

A spike is a rising edge of the spike pin. The comparator fires when u rises above
x by its rising trip point; the pulse generator then runs one non-overlapping
packet sequence (ph1 opens, ph2 moves the packet for about 12.6 µs) and holds off
for a refractory time of about 52 µs, after which it fires again while u stays
above x. While ph2 moves the packet, the integrator's virtual ground kicks and x
swings by some −370 and +160 mV for a few microseconds before settling at its new
level; the refractory time covers it, and x is valid once ph2 closes.

At idle x rests Vm above u (30 to 60 mV), so the 10 mV idle tone and 50 mV of supply
ripple give no spike. A burst of a few V0 draws spikes until x rides the burst's
peaks; in a long burst the count per window is set by the leak OTA's saturated
current rather than by A/V0 (section Event model, the amplitude table).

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
| ibias | input | bias current, 50 nA drawn out of the pin |
| spike | output | rail-to-rail spike, about 12.6 µs wide, into the counter's input (10 fF) |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

window_counter (rtl/window_counter.sv):

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | input | 0.5 to 2 MHz |
| rst_n | 1 | input | reset, asserted asynchronously, released on clk |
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

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.62 to 1.98 V, with up to 50 mV pp of 100 kHz square ripple |
| temperature | 0 to 70 °C |
| corners signed off | tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, resistors and capacitors high), ff_hot (ff, 1.98 V, 70 °C, resistors and capacitors low); the nine crossings of process, supply, temperature and passives are recorded in Crossings |
| input u | 0.9 V common mode; 10 mV peak idle tone, 300 mV peak burst at 1 kHz |
| vref | 0.5 V |
| ibias | 50 nA |

## Characteristics

The rows are the specification's locked rows and the project's own (pulse
generator, slow burst, decay), each at tt, ss_cold and ff_hot unless a limit names
one corner. Mismatch rows give the range of their samples at tt; offset_sigma is the
sigma of 30 samples.

| parameter | row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| V0, threshold step of one spike | v0 | 44 to 56 mV | 49.66 | 49.61 | 49.75 | extracted leaves |
| V0 on the drawn core | v0 | 44 to 56 mV | 49.66 | 49.57 | 49.75 | extracted core |
| V0 under 50 mV pp supply ripple | v0_ripple | 44 to 56 mV | 48.96 | 49.24 | 49.17 | extracted leaves |
| V0 under ripple on the drawn core | v0_ripple | 44 to 56 mV | 48.97 | 49.21 | 49.18 | extracted core |
| V0 with mismatch, tt | v0_mismatch | 44 to 56 mV | 48.29 to 51.05 (10 samples) | | | extracted leaves, mismatch samples |
| tau_d, 63% decay time after one jump | tau_d | 0.8 to 1.7 ms | 1.208 | 1.323 | 1.128 | extracted leaves |
| idle margin x - u after 10 ms | idle_margin | 30 to 60 mV | 43.93 | 39.85 | 50.85 | extracted leaves |
| idle margin with mismatch, tt | idle_margin_mismatch | 30 to 60 mV | 40.92 to 48.58 (10 samples) | | | extracted leaves, mismatch samples |
| spikes 5 to 10 ms after power-up | startup | 0 | 0 | 0 | 0 | extracted leaves |
| comparator delay at 10 mV overdrive, worse edge | comp_delay | at most 15 us | 10.83 | 11.59 | 10.00 | extracted comparator |
| comparator hysteresis | hysteresis | 7 to 17 mV | 11.56 | 10.34 | 13.09 | extracted comparator |
| comparator offset sigma, 30 samples, tt | offset_sigma | at most 5 mV | 2.53 | | | extracted comparator, mismatch samples |
| spikes under 50 mV pp ripple, 5 ms idle | ripple_quiet | 0 | 0 | 0 | 0 | extracted leaves |
| the same on the drawn core | ripple_quiet | 0 | 0 | 0 | 0 | extracted core |
| spikes under 200 mV pp ripple (stretch) | ripple_quiet_200mv | 0 | 0 | 0 | 0 | extracted leaves |
| integrator loop phase margin | integrator_stability | at least 60 deg | 71.5 | 72.6 | 70.6 | extracted leaves |
| spikes in the burst's first full window | onset_every_corner | at least 4 | 16 | 13 | 18 | extracted leaves |
| most spikes in a window from 60 ms | offset_every_corner | at most 1 | 0 | 0 | 0 | extracted leaves |
| flag errors of the co-simulated counter | flags | 0 | 0 | 0 | 0 | extracted leaves with the RTL |
| analog power during the burst (20 to 40 ms) | power | at most 1.5 uW at tt | 0.873 | 0.717 | 1.105 | extracted leaves (the limit holds at tt) |
| spikes in the first window of a 120 mV burst (stretch) | onset_small_burst | at least 4 | 10 | 10 | 10 | extracted leaves |
| model against transistors, onset windows | model_agreement | at most 1 spike | 0 | 1 | 1 | model and extracted leaves |
| V0 used by the model | model_v0 | 44 to 56 mV | 49.66 | 49.61 | 49.75 | model bench, extracted leaves |
| busy between 20% and 80% of vdd, longest, channel | busy_settles_channel | at most 1 us | 0.040 | 0.035 | 0.037 | extracted leaves |
| the same through a 100 Hz burst | busy_settles_slow_burst | at most 1 us | 0.040 | 0.035 | 0.031 | extracted leaves |
| spikes, 20 to 30 ms of a 100 Hz burst | slow_burst_onset | at least 4 | 9 | 9 | 8 | extracted leaves |
| most spikes in a window from 60 ms, 100 Hz burst | slow_burst_offset | at most 1 | 0 | 0 | 0 | extracted leaves |
| refractory time | pulse_refractory | 30 to 70 us | 51.6 | 51.7 | 50.8 | extracted pulse_gen |
| ph2 width | pulse_ph2 | 10 to 16 us | 12.63 | 12.22 | 13.02 | extracted pulse_gen |
| pulse_gen idle current | pulse_idle_current | at most 20 nA | 0.092 | 0.076 | 0.159 | extracted pulse_gen |
| undershoot of the decay below its final level | decay_undershoot | at most 1 mV | 0.10 | 0.00 | 0.44 | extracted leaves |


Other figures of the same run (tt / ss_cold / ff_hot, extracted leaves): V0 at
u = 0.65 and 1.15 V reads 49.66 and 49.66 / 49.56 and 49.58 / 49.76 and 49.73 mV;
vg is within 0.4 / 1.8 / 1.7 mV of vref when ph2e opens, and 3.1 / 2.0 / 0.6 mV under
ripple; x settles within 5 mV of its 10 ms value 4.1 / 6.0 / 2.9 ms after power-up;
the decay starts 200 / 207 / 197 us later than a single pole of the same 63% time
(the leak loop's mirror lag); a spike costs 14.3 / 9.6 / 20.6 pC of supply charge;
the comparator draws 155 / 145 / 166 nA. The pulse generator gives exactly one spike
for a 10 ns trigger, no spike at power-up with its trigger low, and no busy or ph1e
edge beyond one each a spike, at every corner. The crossings (slow and cold, fast and
hot at low supply, passives against transistors) are recorded in Crossings, with
the weakest case for the integrator at fs_hot_high (fs, 1.98 V, 70 °C), where vg
is 12.8 mV from vref when ph2e opens and V0 reads 50.63 mV.

## Window counter

The counter is checked in Icarus by a self-checking bench against a window-level
reference model (random spike trains with a fixed seed, and directed cases: counts
at N_on − 1, N_on, N_off and N_off + 1, saturation, spikes on a window edge, reset in
the middle of a window, at clk = 0.5 and 2 MHz) and by a reset test that counts
unknown output bits after reset. In the channel bench it runs through ngspice's
d_cosim (Verilator), with clk at 0.5 MHz from a digital oscillator, win a 100 Hz
source with 10 ns edges and rst_n released at 8 ms; flag_errors counts the window
edges where speech differs from a rise at 20 or 30 ms and a fall at 60 or 70 ms.
The flow (flow/run.py) takes it through OpenROAD-flow-scripts on sky130_fd_sc_hd,
timed at 2 MHz at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C)
Liberty corners with a 5% derate.

| figure | value | source |
|---|---|---|
| logic bench failures | 0 | RTL |
| unknown outputs after reset | 0 | RTL |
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
| trip points | comparator with bias_tree and pulse_gen as load, inp ramped at 50 mV/ms |
| comparator delays | steps from 50 mV short of each trip point to 10 mV past it |
| fire to ph2, ph2, refractory | pulse_gen with bias_tree, trigger held high |
| noise | .noise of the comparator at its balanced point (a = b, c = d), input referred, 100 Hz to 100 kHz |

The noise is an estimate, since ngspice's devices are silent in transient; the model
draws it at each decision from a seeded normal distribution. The bench then runs the
channel stimulus (the channel bench's sources, 0 to 40 ms, no counter) on the
transistors, runs the model on the same u(t), and prints onset_error_spikes, the
largest difference over the windows 20 to 30 and 30 to 40 ms, and v0_mv, the V0 that
the model uses, with the counts and parameters. It never fits to the channel run.
From the CI run of commit 2945d99 (extracted leaves; earlier runs of `signoff sim
signoff/culspike.toml model` on the same day gave the same figures):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| onset_error_spikes | 0 | 1 | 1 |
| model, 20-30 / 30-40 ms | 16 / 15 | 14 / 13 | 18 / 19 |
| transistors, 20-30 / 30-40 ms | 16 / 15 | 13 / 14 | 18 / 18 |
| v0_mv | 49.66 | 49.61 | 49.75 |
| C (pF) | 10.26 | 11.55 | 9.03 |
| tau_p (us) | 354 | 351 | 364 |
| C/gm (ms), 63% time of the jump (ms) | 1.045, 1.208 | 1.166, 1.323 | 0.953, 1.128 |
| Vm from the sweep, resting margin (mV) | 43.8, 43.9 | 39.7, 40.1 | 50.6, 50.8 |
| OTA current at x - u = +0.6 / -0.6 V, u = 0.9 V (nA) | 1.28 / -1.31 | 1.19 / -1.21 | 1.37 / -1.43 |
| trip points (mV) | +5.7, -5.9 | +5.2, -5.3 | +6.5, -6.8 |
| comparator delay, rise / fall (us) | 10.3 / 11.0 | 11.1 / 11.7 | 9.0 / 10.1 |
| trigger to ph2, ph2, refractory (us) | 0.58, 12.6, 51.6 | 0.70, 12.2, 51.7 | 0.51, 13.0, 50.8 |
| overshoot (mV) | 109 | 107 | 101 |
| noise (uV rms) | 75 | 71 | 82 |

The fitted tau_p is near 350 us, although lag_us reads about 200 us: with tau_p
near tau_d/3 the loop is close to critically damped, and lag_us is not tau_p there.
Over 20 to 40 ms the model gives 31 / 27 / 37 spikes and the transistors 31 / 27 / 36,
and both settle into the same firing pattern (11 spikes in 7 ms at tt, 11 in 6 ms at
ff_hot); where a window differs by one, the pattern is shifted by a cycle, set by a
marginal firing near a peak of u. Two differences remain in the model: its comparator
delay is the one at 10 mV overdrive whatever the overdrive (a probe at tt read 19.8
us at 3 mV and 2.9 us at 80 mV), and its trip points are those at inn = 0.9 V, while
in the burst x sits near 1.2 V at the peaks. At ss_cold the transistors fired once
(19.26 ms) where u - x had risen only to about 1.5 mV, under the bench's 5.2 mV
rising trip point, and the model did not.

In that run the model bench's ngspice runs took 454 / 467 / 508 s of CPU time at
tt / ss_cold / ff_hot (the bench's own ngspice_cpu_s): the channel run 305 / 308 /
359 s, the packet 77 / 80 / 75 s, the comparator 55 / 59 / 58 s, the OTA sweep 9 to
15 s, the pulse generator 6 s and the noise run 0.5 s.

`make amplitude` maps the spike count of the burst's first full window (20 to 30 ms)
against the burst's peak A, from a fresh model bench at tt: the model from 20 to
640 mV in 10 mV steps, beside floor(A/V0), and the transistors (the channel stimulus
with that burst, 0 to 40 ms) at 80, 160 and 320 mV. model/amplitude.py draws
doc/amplitude.png and writes the table below into build/amplitude/amplitude.md. The
table is from the simulations of `make amplitude` on 2026-12-23 (extracted leaves,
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
(channel and comp at tt, jump at every corner, extracted leaves) on 2026-12-23;
doc/amplitude.png is drawn by model/amplitude.py from `make amplitude`, and
doc/encoder_core_layout.png by layout/plot_core.py.

x and u through the channel bench's 300 mV burst, with the ph2 transients at each
packet (tt):

![x and u through a burst](burst.png)

V0 against the threshold level, u stepped at 0.65, 0.9 and 1.15 V:

![V0 against the threshold level](v0_level.png)

The decay after one packet, x less its level at 16 ms; the flat start is the leak
loop's second pole (the mirror lag τp):

![decay after one jump](decay.png)

The comparator's transfer on the comp bench's ramp (inp through 0.85 to 0.95 V and
back, inn = 0.9 V):

![comparator transfer](comp_transfer.png)

Spike count in the burst's first full window against burst peak, the model beside
floor(A/V0) and the transistors at 80, 160 and 320 mV (tt):

![spike count against amplitude](amplitude.png)

The drawn core (encoder_core, 158.91 × 122.10 µm):

![encoder_core layout](encoder_core_layout.png)

# Design failures

Each entry is a design failure met while building the channel, with its cause and
its fix. Figures name the bench and corner that showed them; all are from the
schematic.

## Bias mirrors of unequal width carried four times their share
A w = 1 um copy of a w = 5 um, l = 4 um PMOS diode carrying 50 nA gave 39 nA in
place of 10 nA at tt (bias tree check). Narrow SKY130 devices do not scale with
width in subthreshold. Fix: every mirror in the bias tree and in the blocks is
built from identical w = 1, l = 4 um units, repeated; the copies then carry
10 to 12 nA at all three corners.

## Integrator loop with 0.25 pF of Miller capacitance
The phase margin was 59.6 degrees at tt (intloop with stand-in loads) and the
packet overshot by 180 mV. Fix: 0.5 pF, one array unit; 69.7 degrees in the hold
phase and 71.6 in the packet phase.

## A loop-gain run on a failed operating point
A node with only capacitors to ground in the loop bench made the operating point
fail; ngspice fell back to a transient operating point with vg at 0.69 V, and the
loop gain read from it was meaningless. Fix: intloop prints no phase margin
unless vg is within 20 mV of vref at the operating point of each phase.

## Leak OTA: a direct u-side sink from vg
The u-side input's source sits at u - 0.3 V, above vg at 0.5 V once u passes
about 0.8 V, so the u-side drain cannot sink from vg (found by working the node
voltages, confirmed in an operating-point probe at tt). Fix: the u side is folded
through a PMOS mirror and an NMOS sink mirror.

## Leak OTA: plain PMOS mirrors at ss_cold
pfet_01v8 needs 0.90 V source-to-gate at 1 nA at ss_cold, which put the x-side
drain at 0.72 V, below the pair's sources for x above about 1 V. Fix:
pfet_01v8_lvt mirrors.

## Leak OTA: short lvt PMOS mirrors at ff_hot
With W/L = 2.5 a side the mirror diode had only 26 mV of source-to-gate voltage
at ff_hot, was not saturated, and the ratio was off: Vm 54 mV, tau_d 1.52 ms
(ota, ff_hot). Fix: five w = 10, l = 20 um units in series (W/L = 0.1); Vm 50.8 mV,
tau_d 1.24 ms.

## Leak OTA: effective kappa of 0.39, not 0.29
A first cut with a 2.07 nA tail and a 1:3 pair gave Gm 15.5 nS, tau_d 0.64 ms
(under the specification's 0.8 ms) and Vm 36 mV (ota, tt). Fix: a tail of about
1.1 nA from 13 stacked units and a 1:4 pair; Gm 8.37 nS, tau_d 1.19 ms, Vm 43.8 mV.

## Pulse generator: width sensor latched at the trigger edge
The width ramp's sensor had a regenerative pull-up of minimum length; at the
busy edge it overpowered the unit NMOS sensing a full ramp and latched high at
once, so ph2 never came: the 80 mV step fired no packet (jump, tt). Fix: the
regenerative PMOS of the width and refractory sensors is l = 4 um (about 2 uA),
weaker than the sensing unit until its ramp is near nb.

## Pulse generator: trigger held through power-up
The comparator's output is high while x climbs from 0 V after power-up; set and
reset of the busy latch were then both active and both latch outputs stayed high,
so no packet fired for 2.7 ms and x crawled up on the leak alone (jump, tt). Fix:
the reset gates the set (a three-input NAND), so the latch can never be set and
reset at once; nine packets now bring x above the input within 0.28 ms (jump,
tt, in signoff run of 2026-12-22 16:22 UTC).

## Pulse generator: short delays set by charge sharing
The early, lead and gap ramps were only wiring and gate capacitance; when their
switch closed they shared charge with the starved source node and tripped at
once: ph1e opened 0 ns before ph1, 42 ns of non-overlap and a 60 ns ph2e lead
(pulse, tt), against at least 100 ns each. Fix: a 32 fF MIM capacitor on each
short ramp: 175 ns, 367 ns and 719 ns.

## Pulse generator: a reset that ended itself
The refractory reset released as soon as busy began to fall, so the reset pulse
was a few gate delays long. At long time steps ngspice resolved the whole
sequence in one step and left the busy latch at its metastable point, drawing
31 uA for the rest of the run (channel, tt: 8 uW). Fix: the refractory sensor
holds the reset until its ramp is recharged past about 0.75 V through a slow
l = 20 um precharge (about 0.2 us), and rearming waits about 3 us on a 32 fF
ramp, after the refractory ramp is recharged. Every run also uses gear
integration, as the trapezoidal rule rang on the latch's nodes.

## Supply power read from resampled points
The channel bench first read 10 uW at tt. The mean was taken from the supply
current resampled on a 5 us grid; the grid landed on the microampere switching
edges, which the simulator resolves with dense points, and weighted them as if
they lasted 5 us. In a probe run of the same deck to 25 ms with
a supply source for each block, the supply current integrated over the
simulator's own points from 20 to 25 ms was 0.41 uA (0.74 uW). Fix: window_mean integrates by the
trapezoid rule over the simulator's points; a test with 10 ns pulses between
2 us steps guards it.

## Leak loop: a second pole in the OTA's mirrors
After a packet the threshold falls only 1.1 mV in its first 0.2 ms and then
faster than one pole would: the decay fitted 30 to 300 us after ph2 reads
3.6 ms while the 63% time is 1.19 ms, and the decay is 10% done 197 us later
than a single pole of the same 63% time (jump, tt, lag_us). The OTA's mirrors
are sized for matching (hundreds of square micrometres of gate at about
1 nA), which puts a second pole inside the leak loop. It is kept: moving it
above 5/tau_d would take mirrors a tenth the area, and the idle margin's
mismatch budget. The jump bench prints lag_us and decay_undershoot_mv at every
corner, and a row of the project's own holds the undershoot under 1 mV; the
event model carries the lag.

## Comparator: hysteresis lost at ss_cold, and an offset sigma over 5 mV
The first cut's loads were w = 5 and 6, l = 1 um, with the same cross to
diode ratio in both stages: 6.59 mV of hysteresis at ss_cold and an offset
sigma of 5.07 mV (comp, 30 samples at tt). Probing each stage alone showed
10 mV of window in the nmos-pair stage and 26 mV in the pmos-pair stage at
the same ratio, and at l = 1 um the pmos loads' output conductance cut the
nmos stage's window further at ss_cold. With equal tails the two windows
partly cancelled. A second cut with l = 2 um loads of unequal width (cross
w = 7.8 against diode w = 6) read 12.0 / 11.3 / 12.8 mV (tt / ss_cold /
ff_hot), but the layout showed that most of that window came from a step
between the models' width bins: the same ratio drawn as fingers of 3 and
3.9 um gave 5.4 mV on the schematic. Fix: every load and mirror of both
stages is built from identical w = 1.2, l = 2 um units, 5 diode against 6
cross units a side, so the ratio is exact in any bin; 12 um2 pairs. Drawn with
40 and 30 nA tails, the units' wiring brought the extracted delay to 13.9 us
at ss_cold, 7% under the limit, so the tails are 50 nA on the nmos stage and
40 nA on the pmos stage (the nmos stage still decides the trip points near
0.9 V). On the extracted comparator in the CI run of commit 92c4198: 11.46 /
10.34 / 12.99 mV (tt / ss_cold / ff_hot), delay 10.89 / 11.67 / 10.08 us,
offset sigma 2.53 mV over 30 samples, 155 nA at tt. On the schematic with the
40 and 30 nA tails the window spread from 5.8 to 13.3 mV over the 30 mismatch
samples; no row holds the window under mismatch.

## Pulse generator: a set pulse that ended itself
The busy latch disarmed itself through armed a few gate delays after it was
set, so the set pulse lasted nanoseconds. With a 300 mV, 100 Hz burst at
ff_hot the simulator stepped over it and left busy at 0.97 V, and the channel
never fired again. Fix: the arm ramp is driven from start_n, the copy of busy
delayed by the start ramp, so the set is held about 0.6 us.

## Pulse generator: a reset that ended itself, again
The refractory ramp was refilled as soon as busy began to fall, which ended
the reset; at ff_hot a 0.5 us step then left busy and busy_n both at 0.83 V
for 390 us (slow_burst). Fix: during the reset a 40 nA source lifts the ramp
to the sensor's release, so the reset lasts about 2 us whatever busy does, and
the ramp is refilled fast only after the reset; rearming waits about 7 us.
The regenerative hold conducts during the longer reset, so the firing charge
rose from 4.3 to 7.1 pC at tt (pulse).

## The idle latch landed on its metastable point
With no set or reset at all, a 2 us time step at the default reltol of 1e-3
moved the idle latch from busy = 0 to busy = busy_n = 0.83 V at ff_hot
(slow_burst, 46.6 us); the same run with a 0.5 us maximum step or with
reltol = 1e-4 does not. Fix: reltol = 1e-4 in every run, and busy_mid_us
(longest time busy sits between 20% and 80% of vdd) is printed by the channel,
jump, ripple and slow_burst benches and held under 1 us by rows of the
project's own. The tt channel run takes 231 s of CPU, against 192 s.

## Pulse generator: leakage at ff_hot
The pulse generator drew 179 nA while idle at ff_hot (2.1 nA at tt), every
internal node at a rail: leakage of minimum-length logic at 70 C. Fix: l =
0.5 um for every logic device; 0.16 nA at ff_hot with the phase timing within
5% (pulse).

## Pulse generator: a spike at power-up
With trig held low the pulse bench counted one spike during the supply ramp
at ss_cold (and at tt once the logic was l = 0.5 um): the start ramp began at
0 V, so start was high and start_n low while lead_done fell, and p2 rose. Fix:
the start ramp's capacitor returns to vdd, and start_n and spike_n carry a
MOS capacitor to vdd, so the supply ramp leaves the generator idle. The other
ramps stay returned to vss, so that a supply ripple edge can't step a ramp
across its sensor.

## Pulse generator: the busy latch parked with no input moving
With the extracted pulse generator, slow_burst at ff_hot left busy at 0.82 V
for 7.5 ms from 26.38 ms (busy_mid_us = 7491, in the CI run of 2026-12-22 at
23:13 UTC). A run that saved every node of the generator showed no event at
all: in one 0.19 us step after a 2 us step, busy fell from 1.98 to 0.82 V and
busy_n rose to 0.83 V while set_n and reset_n both stayed at vdd and the
refractory ramp was 0.8 V above its trip. Newton's iteration at that step had
landed on the latch's metastable solution, and gear integration at microsecond
steps holds an unstable equilibrium of nodes with femtofarads on them. Any
latch that holds its state by regeneration alone is exposed to this, whatever
its set and reset pulses do. Fix: the generator has no latch. busy is the
refractory ramp's sensor, inverted: the set (an OAI21 of trig and busy with
armed) fills the 310 fF ramp in tens of ns and holds it full until disarmed,
and an always-on 10 nA unit drains it to the sensor's trip. The sensor's keeper
is a weak pmos on only while idle, so every regenerative stage of the generator
is bistable only while its ramp crosses its window, a few microseconds at
most. The lift and refill of the ramp are gone, and with them the race between
rearm and refill that refired the generator early at three crossings
(doc/crossings.md).

## Pulse generator: the first one-shot refired itself
The first cut of the latch-free generator held the refractory ramp full
through a pmos pair gated by busy_n and start, on from busy's rise until
start's. At the end of busy the start ramp is precharged as soon as busy
begins to fall, so start fell while busy_n was still low, the pair refilled the
ramp and busy rose again: the generator fired every 40 us with trig low
(pulse, tt, schematic). Fix: the hold is in the set gate instead, an OAI21 of
trig and busy with armed, and armed stays low for about 7 us after busy falls.

## Pulse generator: a spike at power-up without the sense capacitor
Removing the 35 fF MOS capacitor from the refractory sensor's output, to make
busy fall faster, gave one spike at power-up at tt, ss_cold and ff_hot (pulse,
extracted): the sense started at vss, its inverter raised busy before the
weak keeper could lift the sense, and busy turned the keeper off. Fix: the
capacitor stays, and two minimum inverters square busy after the sensor's
inverter instead; busy_mid_us in slow_burst fell from 0.56 to 0.80 us to 0.004
to 0.039 us (tt, ss_cold, ff_hot, extracted).

## Pulse generator: busy rang at each release, and a 10 ns trigger was lost
A review of the latch-free generator on the schematic found busy falling and
rising 3 to 9 times within 40 ns at the end of every refractory time (ph1e
opened for a few ns each time): the l = 20 um keeper's 70 fF gate on busy
pulled the sense back under its trip as it turned on. busy_mid_us could not
see it, since each edge was fast. The same review lost a 10 ns trigger at
ss_cold, where the w = 0.42 um fill pmos lifted the ramp only to 0.42 V. Fix:
the keeper is a small switch gated by busy in series with the l = 20 um
limiter, whose gate is at vss, and the fill pmos is w = 1.68 um. The pulse
bench now counts busy and ph1e edges against spikes (extra_edges, 63 with the
old keeper at tt, 0 with the new one at tt, ss_cold and ff_hot, extracted) and
fires a lone 10 ns trigger (one spike at each of those corners).

## Window counter: an input high at reset release counted as an edge
The spike and win synchronisers reset to zeros, so a spike that rose while reset
was held, or win high at release, looked like a rising edge three clocks after
release. The logic bench (tb/window_counter_tb.sv, RTL in Icarus, 2026-12-23) gave failures = 20 at 0.5 and
2 MHz: the first window after release counted a spike that had risen under
reset, and with win also high at release a window closed at once, raising speech
and onset a window early (n_on = 0 and 1). Fix: the synchroniser and
edge-detector flops reset to ones, so only a rise after release is an edge;
failures = 0.

## Channel run 1.8 times slower with the counter co-simulated
With the window counter added through d_cosim, the tt channel run (signoff sim,
extracted leaves, 2026-12-23) took 634 s of
CPU time and 128,583 time points against 424 s without it under the same load.
ngspice lowers trtol from 7 to 1 for the whole circuit once it holds any XSPICE
device ("Reducing trtol to 1 for xspice 'A' devices"). Fix: the deck sets
xtrtol=7, which keeps the analog time steps of the run without the counter
(77,294 points against 75,824, 357 s against 354 s); the clock is a d_osc on the
digital side, so it forces no analog step.

## Event model: refiring inside the comparator's hysteresis band
The first event model kept the comparator high after a packet whenever u - x
stayed above the falling trip point, so the pulse generator fired again at the
end of its refractory time. At tt it fired six times at the start of the burst
where the transistors fired five (model bench at tt, extracted leaves,
2026-12-23), and read 16 against 15 spikes in the 30 to
40 ms window. In the channel run x overshoots its new level by about 100 mV for
a few microseconds while the packet settles, which drives the comparator low;
after the fifth packet u - x sat at 1 to 4 mV, inside the band, and the
transistors did not refire. Fix: the model bench reads the overshoot from its
jump run (109 / 107 / 101 mV at tt / ss_cold / ff_hot), and the model starts
the comparator's decision afresh after each packet unless u - x stays above the
falling trip point through the overshoot. onset_error_spikes went from 1 to 0
at tt and stayed at 1 at ss_cold and ff_hot, where the windows differ by one
spike of a shifted firing pattern.

## The bench's bias carried 13 to 23% more than 50 nA
Every deck pulled ibias with a 50 nA sink and a 100 Mohm resistor in parallel, so
the pin carried 50 nA + V(ibias)/100 Mohm: 59.0, 56.6 and 61.7 nA at tt, ss_cold
and ff_hot (bias_tree's operating point on that fixture), and every timing figure,
τd and the power were taken there. Fix: the sink alone with its 1 pF, 50 nA at the
pin, and the bias tree's input diode of four units in place of five, so each line
carries 12.5 nA. On the new bias the jump bench at tt read τd 1.146 ms and V0
49.70 mV, and idle at tt, ss_cold and ff_hot a margin of 43.9, 39.8 and 50.8 mV
(signoff sim, extracted leaves, 2026-12-23, before the comparator, integrator and
OTA changes of the same day).

## Leak OTA: linear range short of 150 mV
Single-diode degeneration of the lvt pair gives κeff near 0.40, and on the 50 nA
bias the linear range VL = Isat/Gm read 130 / 120 / 144 mV at tt / ss_cold /
ff_hot (ota bench, signoff sim, 2026-12-23). More degeneration would have cost
headroom at 0.9 V and 1.62 V and σVm. Fix: a bump pair from the tail node to vdd
(three lvt units on sx in series with three on su, the pair's own unit), which
takes 1.5·ix·iu/(ix + iu) at balance and widens VL by about 1.4 without moving Vm,
and a tail of 8 stacked units in place of 11 to keep Gm. VL then read 186 / 171 /
209 mV, and 210 and 171 mV at ss 1.62 V 70 °C and ff 1.98 V 0 °C (schematic OTA,
other leaves extracted). A first try with three diodes a side and bump units of
4/3 left τd at tt at 1.136 ms, under its 1.13 to 1.19 ms centring window; two
diodes a side with 3-unit positions gave 1.173 ms.
A second design of the same fix (a bump of three diodes from the tail and the 1:4
pair in series to vdd) reached VL 171 to 214 mV as well; the first was kept for
its smaller σVm (idle margin σ 1.22 against 2.03 mV over ten samples at tt) and
τd nearer the 1.17 ms centre. That work also showed that with the tail switched
off, leakage alone crossed zero once and gave VL = 269 mV, so the ota bench now
fails a sweep whose ends have not saturated.

## Comparator: not rail-to-rail at 1.62 V
The nmos pair's loads were pfet_01v8 units (|Vt| near 1 V), so at 1.62 V the pair
left saturation near 1 V of input, where the pmos pair had no headroom either: at
ss_cold the extracted comparator read 3.9 mV of hysteresis at 1.2 V, 32.3 mV and a
55 µs rising delay at 1.35 V, and no trip at 1.5 V. Fix: the nmos pair's loads
are long, narrow lvt units (0.42 × 8 µm, three diode and four cross a side), which
hold a and b about 0.5 V below vdd. Four failures were met on the way, each on the
comp bench (signoff sim, 2026-12-23):
- Short lvt loads (w = 1, l = 2) sat only a few kT/q below vdd, and the off diode
  stole the cross current: 5.9 mV at tt. Long narrow units at 4:3 fixed it.
- With both pairs weighted equally at the push-pull node, the falling trip moved
  by more than 4 mV between a fast and a slow ramp at ff_hot, and 5 of 30 samples
  lost it. The pmos pair's copies into o are now two units of five, so the nmos
  pair sets the trip points wherever both work.
- An lvt pmos pair left saturation at 0.3 V (2.4 mV at fs, 1.62 V, 0 °C); the pmos
  pair is plain pfet_01v8 at 6:5.
- The extracted layout was about 1.6 times slower than the schematic (a and b
  carry about 35 fF of wiring): 16.6 µs at 0.3 V at tt. A 4-unit pmos tail and
  0.6/2 µm pmos-stage loads brought it to 12.4 µs.

## Comparator bench: trip points read on a ramp, then a DC sweep
Read on a 50 mV/ms ramp, each trip came late by the comparator's delay, so the
comparator with its cross-coupled loads cut still read 0.61 mV of hysteresis.
A DC sweep each way did not serve either: in the compatibility mode that signoff
runs, ngspice re-solves each point and landed on either branch inside the window
(seven flips in one sweep), and the pulse generator has no DC solution with its
trigger high. Fix: each trip point is found on a 50 µV/µs ramp and re-crossed
over 4 mV at 2 µV/µs (at most 0.03 mV late at 15 µs of delay) with the pulse
generator's trigger parked low, and the delay steps start from those trip points.
The faulted comparator now reads 0.097 mV at ss_cold.

## Integrator amplifier: the input offset set V0's spread
Over ten jump samples at tt vg sat 0.4 to 14.3 mV from vref when ph2e opened and
V0 read 48.29 to 51.05 mV: the lvt input pair (4 µm² a side, about 10.9 mV·µm of
threshold spread in the kit) gave some 7.7 mV of offset sigma, and the drawn
mirror was two w = 0.5 µm fingers where the schematic had w = 1 µm (another
model bin). Fix: a plain pfet_01v8 pair of four 8 µm² units a side in common
centroid (about 3.5 times better matched for its area, with 0.23 V left across
the tail at ss, 1.62 V, 0 °C), a mirror of two 8 µm² units a side, the output
stage as seven small units and the pull-up as seven 12.5 nA units (145 nA at rest
in all), and the layout drawn device for device as the schematic. V0 over ten
samples at tt then read 49.19 to 50.60 mV (jump, extracted leaves, signoff sim,
2026-12-23). Failures met on the way (intloop and a one-packet deck, schematic):
- A larger mirror and less output current, to come down to 150 nA, moved the
  n2 pole into the crossover: 38 to 56 degrees at ff_hot.
- A series resistor of three long nfets (about 1 MΩ) on the Miller capacitor
  gave 71 degrees but put its zero near the crossover, and its slow tail left vg
  13 to 16 mV from vref when ph2e opened.
- Raising the tail current only during ph2 raised the crossover faster than the
  second pole: 50 degrees in the packet phase.
- vg overshoots by 100 to 130 mV after it slews and is still moving through
  3 to 10 mV when ph2e opens about 8 µs later, in the old circuit too, so the
  vg error swings with each candidate and with ph2e's timing.
The circuit kept has a nulling resistor of two triode units of w = 0.42,
l = 18.5 µm on vdd and a 0.55 pF Miller capacitor: 72.3 / 86.2 / 63.0 degrees at
tt / ss_cold / ff_hot (intloop, extracted leaves), and vg 1.15 / 9.24 / 0.57 mV
from vref when ph2e opens. ss_cold misses the plan's 2.5 mV; it is listed as open.

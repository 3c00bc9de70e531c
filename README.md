# culspike

culspike is one channel of a speech-edge spike encoder for an always-listening
microcontroller, built on SKY130 1.8 V devices (1.62 to 1.98 V, 0 to 70 °C). It
follows one bandpass output u of the microcontroller's audio front end, centred at
0.9 V, with a threshold x. When u passes x the comparator fires, and a switched
capacitor moves a charge packet into the integrator, so x jumps by
V0 = Vref·Cs/C, designed for 50 mV; between spikes a leak OTA pulls x back toward
u + Vm (Vm designed for 42 mV) with a time constant τd (designed for 1.17 ms). A window counter counts
spikes in 10 ms windows and flags speech onsets (at least 4 spikes) and offsets
(at most 1). The channel takes 50 nA at its ibias pin, which bias_tree splits into
12.5 nA lines; every bench sinks exactly 50 nA there, with no shunt resistance. In
the run under Results, the channel draws @POWER@ µW at typical during a burst
(extracted leaves).

## Block diagram

```
  in (u) ──┬──────────────────────────────► comparator + ─┐
           │                      ┌──────── comparator − ─┴─► trig ─► pulse_gen ─► spike
           │                      │ x (net thr)                          │ ph1, ph1e, ph2, ph2e
           │                      │                                      ▼
           └─► leak_ota ──► vg ◄──┼─────────────────────────── packet_switches
               Gm·(x−u−Vm)   │    │                            A: vref | vss
                             │ C  │                            B: vref | vg
                             └─┤├─┤◄── integrator_amp (+ = vref, − = vg)
                        cap_array: C = 20 units, Cs = 2 units of 0.5 pF
  ibias ─► bias_tree ─► comparator, integrator_amp, leak_ota, pulse_gen
  spike, win, clk ─► window_counter (rtl/) ─► count, speech, onset, offset
```

cells/ holds one hand-written SPICE subcircuit per block: the leaves bias_tree,
comparator, pulse_gen, packet_switches, integrator_amp, cap_array and leak_ota, and
the levels encoder_core (comparator, pulse_gen, packet_switches, integrator_amp,
cap_array) and culspike_channel (encoder_core, leak_ota, bias_tree). benches/ holds
plain ngspice decks and benches/post the project's readers of their output. rtl/
holds the window counter in SystemVerilog and window_counter_cosim, its wrapper with
one packed input and one packed output for ngspice's d_cosim; `make cosim` compiles
both with ngspice's vlnggen (Verilator) into build/cosim, and the channel bench runs
the counter on the spike net there. layout/
holds the klayout.db scripts that draw the core: devices.py (one function a device
kind), one script a leaf, encoder_core.py (placement and wiring) and draw_core.py,
the entry that `make layout` runs into build/gds.

## Layout

The core (comparator, pulse_gen, packet_switches, integrator_amp and cap_array,
wired as encoder_core) is drawn from kit layers by the scripts in layout/. The
capacitor array is a 4 x 6 array of 0.5 pF MIM units with the two Cs units on one
diagonal of the centre and a ring of dummy strips at its edge; the switches sit under
the array's B exit, with A leaving one column away and the phases entering from the
far side. doc/encoder_core_layout.png is drawn by layout/plot_core.py.

| cell | size (um) | area (um2) |
|---|---|---|
| comparator | 77.90 x 45.20 | 3,521 |
| pulse_gen | 75.20 x 31.86 | 2,396 |
| packet_switches | 9.37 x 7.85 | 74 |
| integrator_amp | 49.06 x 26.50 | 1,300 |
| cap_array | 114.66 x 79.14 | 9,074 |
| encoder_core | 203.19 x 122.10 | 24,810 |

The sizes are the bounding boxes of build/gds/CELL.gds as the scripts draw them on
2026-12-23 (commit f2ed553); encoder_core's area is also the figure
encoder_core.area_um2 of `signoff run signoff/encoder_core.toml --only drawn`.

Two configurations sign the design off. signoff/culspike.toml holds every locked row
and simulates the five drawn leaves as extracted from their layouts, with bias_tree,
leak_ota and the levels above as schematics. signoff/encoder_core.toml extracts the
whole core flat, the wiring between the leaves included, checks it in Magic's and
KLayout's DRC and netgen's LVS, and holds the project's own v0, v0_ripple and
ripple_quiet rows on it at every corner.

## Results

Every locked row of the specification, from the CI run of commit 2945d99 (.ci/run in
a fresh clone, 2026-12-23 from 05:57 UTC), which ended SIGNOFF PASS for
signoff/culspike.toml. There the five drawn leaves (comparator, pulse_gen,
packet_switches, integrator_amp, cap_array) are simulated as extracted from their
layouts (capacitance only) and bias_tree, leak_ota and the wiring of the levels above
are schematics; signoff's table says "met on the schematic" for every analog row,
since each bench holds at least one schematic block, and its notes name bias_tree
and leak_ota as the only blocks without extraction. "extracted leaves" below means
that run; "extracted core" means the flat extraction of the whole encoder_core with
its wiring in `signoff run signoff/encoder_core.toml` of the same CI run. Mismatch
rows give the range of their samples at tt. The datasheet (doc/datasheet.md) gives
the project's own rows and the other figures of the run.

| row | limit | tt | ss_cold | ff_hot | source, status |
|---|---|---|---|---|---|
| v0 | 44 to 56 mV | 49.66 | 49.61 | 49.75 | extracted leaves, met |
| v0 on the core | 44 to 56 mV | 49.66 | 49.57 | 49.75 | extracted core, met (pending: tool) |
| v0_ripple | 44 to 56 mV | 48.96 | 49.24 | 49.17 | extracted leaves, met |
| v0_ripple on the core | 44 to 56 mV | 48.97 | 49.21 | 49.18 | extracted core, met (pending: tool) |
| v0_mismatch | 44 to 56 mV, 10 samples | 48.29 to 51.05 | | | extracted leaves, met |
| tau_d | 0.8 to 1.7 ms | 1.208 | 1.323 | 1.128 | extracted leaves, met |
| idle_margin | 30 to 60 mV | 43.93 | 39.85 | 50.85 | extracted leaves, met |
| idle_margin_mismatch | 30 to 60 mV, 10 samples | 40.92 to 48.58 | | | extracted leaves, met |
| startup | no spike | 0 | 0 | 0 | extracted leaves, met |
| comp_delay | at most 15 us | 10.83 | 11.59 | 10.00 | extracted comparator, met |
| hysteresis | 7 to 17 mV | 11.56 | 10.34 | 13.09 | extracted comparator, met |
| offset_sigma | sigma at most 5 mV, 30 samples | 2.53 | | | extracted comparator, met |
| ripple_quiet | no spike | 0 | 0 | 0 | extracted leaves, met |
| ripple_quiet on the core | no spike | 0 | 0 | 0 | extracted core, met (pending: tool) |
| ripple_quiet_200mv (stretch) | no spike | 0 | 0 | 0 | extracted leaves, met |
| integrator_stability | at least 60 deg | 71.5 | 72.6 | 70.6 | extracted leaves, met |
| onset_typical | at least 4 spikes, tt | 16 | | | extracted leaves, met |
| offset_typical | at most 1 spike, tt | 0 | | | extracted leaves, met |
| onset_every_corner | at least 4 spikes | 16 | 13 | 18 | extracted leaves, met |
| offset_every_corner | at most 1 spike | 0 | 0 | 0 | extracted leaves, met |
| flags | no window | 0 | 0 | 0 | extracted leaves with the co-simulated RTL, met |
| power | at most 1.5 uW, tt | 0.873 | | | extracted leaves, met |
| onset_small_burst (stretch) | at least 4 spikes | 10 | 10 | 10 | extracted leaves, met |
| model_agreement | at most 1 spike | 0 | 1 | 1 | event model against extracted leaves, met |
| logic_bench | no failure | 0 | | | RTL in Icarus, met |
| logic_reset | no unknown output | 0 | | | RTL in Icarus, met |
| flow_setup_slack | at least 0 ns | 397.26 | | | routed, slow and fast Liberty corners, met |
| flow_hold_slack | at least 0 ns | 0.187 | | | routed, slow and fast Liberty corners, met |
| flow_routed | no violation | 0 | | | routed, met |

The four planted faults (the comparator's cross-coupled loads cut, the array's Cs of
three units aimed at v0 and at the model's V0, and the onset compare written >) are
caught in the same run, and the layout fault (one Cs unit wired to C) fails LVS of
encoder_core. signoff/pending holds only the extracted-core rows that signoff refuses
while bias_tree and leak_ota have no layout (tools/check_core_rows holds them to their
limits instead). Every part of the specification is built. Known weaknesses and
every design failure met so far are in doc/failures.md; the design reviews and what
covers each finding are in doc/design_review.rst; the crossings are in
doc/crossings.md.

## Window counter

rtl/window_counter.sv counts spikes in the 10 ms windows that win closes and raises
speech with onset when a window holds at least N_on spikes, and drops it with offset
when a window holds at most N_off (the datasheet has its ports). tb/ holds its
self-checking Icarus bench and its reset test, which the command bench `logic` runs;
flow/ takes it through OpenROAD-flow-scripts on sky130_fd_sc_hd (command bench
`flow`). In the CI run above the routed counter has 183 standard cells (27
flip-flops, 48 taps and 25 repair buffers among them), 1,536.5 um2 of cell area in a
core of 3,743.6 um2, and meets timing at 2 MHz at the slow and fast corners with a 5%
derate (setup slack 397.26 ns, hold slack 0.187 ns).

## Use

    make          # the channel bench at tt: prints its figures (about 6 minutes)
    make layout   # the drawn core into build/gds (seconds)
    make cosim    # the window counter for the channel bench into build/cosim (10 s)
    make test     # what CI runs: unit tests, the layout, signoff run of both
                  # configurations, the pending list
    make bench BENCH=jump CORNER=ss_cold    # one bench at one corner
    make crossings   # outside CI: each block's shortest bench at the nine crossings,
                     # the comparator at five input levels, the bias at 45 and 55 nA
    make amplitude   # outside CI: spike count against burst amplitude, model and
                     # transistors at tt, into doc/amplitude.png (about 20 minutes)
    make datasheet   # outside CI: the datasheet's other curves into doc/*.png
    make logic       # the window counter's Icarus benches, outside signoff
    make flow        # the window counter through the sky130hd OpenROAD flow

The project needs these tools: `signoff` (the sign-off command, which judges every
row, and runs Magic, netgen and KLayout for DRC, LVS and extraction), ngspice, the
SKY130 kit under $PDK_ROOT, Verilator and a C++ compiler (for the co-simulated window
counter), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME (for the window counter's bench and flow), make, python3 with numpy,
scipy, numba and pytest (matplotlib for the datasheet's plots only), and the klayout
Python module (.ci/run installs make, the Python packages and, where $PYTHON_EXE
lacks it, klayout). Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on signoff/pending, and that is
what CI accepts while the design is being built.

## Model

model/culspike_model.py is the channel's event model, fitted by the command bench
`model` to block runs at each corner and compared with the transistors on the burst's
onset count; its equations, parameters and agreement, and the spike count against
burst amplitude, are in the datasheet (doc/datasheet.md, section Event model).

## Timings

- The CI run of commit 2945d99 (.ci/run in a fresh clone with an empty HOME,
  2026-12-23 from 05:57 UTC, nothing else running) took 43 min 48 s wall and
  256 min 34 s CPU (255 min 15 s user, 1 min 19 s system) on the 8 cores of this
  machine, measured with /usr/bin/time and the shell's times. `signoff run
  signoff/culspike.toml` spent 1550 s on its rows and 749 s on its four faults, and
  `signoff run signoff/encoder_core.toml` 295 s on its rows. By the run folders'
  times the comparator's 33 runs (30 mismatch samples, each firing the pulse
  generator that it drives every 52 us while its output is high, and three corners)
  took about 66 CPU minutes, the 13 jump runs 27, the model bench 24, the channel
  bench 20, slow_burst 14, ripple 14, idle 11, small_burst 8, and encoder_core's
  jump and ripple runs 29. On a machine of 2 cores the same CPU time would take
  about 130 minutes, past the 120-minute cut of a CI run, and CI misses its aim of
  30 minutes on 8 cores by about 14 minutes.
  A comparator run spends about 570 time points on each firing of the pulse
  generator at reltol 1e-4; at reltol 1e-3 the tt comp run took 63 s against 113 s
  of analysis time, with hysteresis 11.48 against 11.56 mV (2026-12-23). Relaxing
  reltol now that the pulse generator has no latch, with every corner and crossing
  rerun, and leaving the u = 0.65 and 1.15 V packets out of encoder_core's jump
  runs (about 7 CPU minutes), are the open ways back under the cut.
- CI ran again on commit bffc7c5 (the model's table lookup folded into one helper,
  docs; 2026-12-23 from 06:49 UTC, nothing else running): exit 0, SIGNOFF PASS for
  signoff/culspike.toml with the same row values, 44 min 24 s wall and 262 min 36 s
  CPU (261 min 10 s user, 1 min 26 s system), about 131 minutes on 2 cores.
- A mismatch sample of jump runs only the quiet packet (68 to 79 s against 257 s
  for the four runs of a corner), and one of comp only the ramp (111 to 118 s
  against 137 s), since only v0 and the offset have sample rows; by those runs' times (measured
  side by side on a shared machine) that is about 40 CPU minutes less a CI run.
- With the window counter co-simulated (d_cosim, Verilator, clk from a d_osc on the
  digital side), the tt channel run took 357 s of CPU time and 77,294 time points,
  against 354 s and 75,824 points for the deck without the counter, run beside it
  on the same shared machine on 2026-12-23 (an earlier pair under more load: 453 and
  428 s). Left at ngspice's default for circuits with XSPICE devices, which lowers
  trtol from 7 to 1 for the whole circuit, the same run took 634 s and 128,583
  points; the deck sets xtrtol=7. ss_cold took 363 s and ff_hot 449 s.
- The CI run of commit 935df0e (2026-12-23 from 03:43 UTC), before the window
  counter and the model, took 50 min 23 s wall and 276 min 47 s CPU while other
  simulation work shared the cores (a load of about 12).

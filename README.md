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
the run under Results, the channel draws 0.749 µW at typical during a burst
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

Every row of signoff/culspike.toml, the specification's locked rows and the
project's own, from the CI run of commit 6f80b73 (.ci/run in a fresh clone with an
empty HOME, 2026-12-23 from 17:29 UTC), which ended SIGNOFF OPEN for
signoff/culspike.toml with one row on signoff/pending (vg_settled at ss_cold).
There the five drawn leaves (comparator, pulse_gen, packet_switches,
integrator_amp, cap_array) are simulated as extracted from their layouts
(capacitance only) and bias_tree, leak_ota and the wiring of the levels above are
schematics; signoff's table says "met on the schematic" for every analog row, since
each bench holds at least one schematic block. "extracted leaves" below means that
run. Mismatch rows give the range of their samples at tt, and the rows at 1.2 V
read the comparator with inn at 1.2 V.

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

vg_settled misses at ss_cold and stays on signoff/pending (doc/failures.md). The
extracted core (`signoff run signoff/encoder_core.toml`, the flat extraction of the
whole encoder_core with its wiring) read v0 49.61 / 50.81 / 49.44 mV, v0_ripple 48.73 / 50.08 / 48.76 mV and
0 / 0 / 0 spikes under ripple at tt / ss_cold / ff_hot in the same run; those three
rows stand on signoff/pending until leak_ota and bias_tree are drawn, and
tools/check_core_rows holds them to their limits meanwhile.

The four planted faults (the nmos pair's cross-coupled load units with their gates
on their own drains, the array's Cs of three units aimed at v0 and at the model's
V0, and the onset compare written >) are caught in the same run, and the layout
fault (one Cs unit wired to C) fails LVS of encoder_core. The crossings
(doc/crossings.md, fourth run) leave the comparator's window at fs_hot_high and
sf_hot_high and the pulse generator's ph2 at two slow-nmos crossings outside their
rows; both are on signoff/pending. Known weaknesses and every design failure met so
far are in doc/failures.md; the design reviews and what covers each finding are in
doc/design_review.rst.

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

- The CI run of commit 6f80b73 (.ci/run in a fresh clone with an empty HOME,
  2026-12-23 from 17:29 UTC) took 29 min 26 s wall and 154.0 CPU minutes
  (9,186 s user, 53 s system, measured with /usr/bin/time around .ci/run) on
  the 8 cores of this machine, with one other simulation job of about two cores
  still running beside it. On a machine of 2 cores the same CPU time would take
  about 77 minutes, inside the 120-minute cut of a CI run, but 154.0 CPU minutes
  misses the plan's limit of 150 (aim 110) by 4 minutes: the CPU budget is not met
  yet. The 8-core wall time of 29 min 26 s meets the 30-minute aim, barely.
  `signoff run signoff/culspike.toml` spent 1,250 s on its rows and 271 s on
  its four faults, and `signoff run signoff/encoder_core.toml` 200 s on its rows. By the run
  folders' file times (each a single-threaded ngspice or command run), the rows'
  runs took, in CPU minutes: jump 13 runs 28.7, channel 3 runs 25.4, model 3 runs 24.7, ripple 3 runs 17.2, slow_burst 15.6, idle 13 runs 13.0, small_burst 8.9, model_fit 6.8, comp 36 runs 5.4, pulse 4.9, ota 3.5, late_bias 2.8, flow 2.1, intloop 0.4 and logic 0.3 (wall time of each run with the cores shared, so these overstate CPU).
- The earlier CI run of commit 2945d99 took 43 min 48 s wall and 256 min 34 s CPU.
  The changes since: reltol back to the default 1e-3 (the pulse generator has no
  latch left; jump at tt read V0 49.697 against 49.700 mV at 1e-4, in 206 against
  279 s); the comparator's trip points read with the pulse generator's trigger
  parked (a full comp run 15 s of CPU, a mismatch sample 5 s, against about 120 s);
  V0 against the threshold level moved to the bench jump_levels, which no row reads
  and `make datasheet` runs; the core configuration's jump and ripple run only the
  packets and the 50 mV ripple that its rows read; the model's fitted parameters
  as the short bench model_fit, which the Cs fault on the model's V0 reruns in
  place of the whole model bench (108 against 313 s of ngspice at tt). New rows
  added runs: the comparator at 1.2 V, the late bias bench and the OTA sweep at
  every corner.
- `make crossings` on commit f2ed553 took 1,322 s wall and 9,696 s user CPU with
  other simulation jobs sharing the machine (doc/crossings.md, fourth run).

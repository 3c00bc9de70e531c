# culspike

culspike is one channel of a speech-edge spike encoder for an always-listening
microcontroller, built on SKY130 1.8 V devices (1.62 to 1.98 V, 0 to 70 °C). It
follows one bandpass output u of the microcontroller's audio front end, centred at
0.9 V, with a threshold x. When u passes x the comparator fires, and a switched
capacitor moves a charge packet into the integrator, so x jumps by
V0 = Vref·Cs/C, designed for 50 mV; between spikes a leak OTA pulls x back toward
u + Vm (Vm designed for 42 mV) with a time constant τd (designed for 1.15 ms). A window counter counts
spikes in 10 ms windows and flags speech onsets (at least 4 spikes) and offsets
(at most 1). In the run under Results, the schematic draws 0.70 µW at typical
during a burst.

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
  spike, win, clk ─► window_counter (not built yet) ─► count, speech, onset, offset
```

cells/ holds one hand-written SPICE subcircuit per block: the leaves bias_tree,
comparator, pulse_gen, packet_switches, integrator_amp, cap_array and leak_ota, and
the levels encoder_core (comparator, pulse_gen, packet_switches, integrator_amp,
cap_array) and culspike_channel (encoder_core, leak_ota, bias_tree). benches/ holds
plain ngspice decks and benches/post the project's readers of their output.

## Results

Every locked row of the specification. Figures are from the schematic (first-cut
transistors with estimated wire loads; nothing is drawn or extracted yet), from the
run `signoff run signoff/culspike.toml` of 2026-12-22 at 16:22 UTC, whose only
failures are the rows now on signoff/pending; the CI run under Timings repeated it
with the list in place, ended SIGNOFF OPEN and printed the same failing figures. Mismatch rows give the range of
their samples at tt. Rows marked "extracted core" in the specification are met on
the schematic only until the core is drawn.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| v0 (extracted core) | 44 to 56 mV | 49.71 | 49.12 | 49.75 | met, schematic |
| v0_ripple (extracted core) | 44 to 56 mV | 49.45 | 48.83 | 49.60 | met, schematic |
| v0_mismatch | 44 to 56 mV, 10 samples | 48.19 to 51.18 | | | met, schematic |
| tau_d | 0.8 to 1.7 ms | 1.388 | 1.512 | 1.292 | met, schematic |
| idle_margin | 30 to 60 mV | 44.02 | 39.92 | 51.04 | met, schematic |
| idle_margin_mismatch | 30 to 60 mV, 10 samples | 40.35 to 46.30 | | | met, schematic |
| startup | ≤ 0 spikes | 0 | 0 | 0 | met, schematic |
| comp_delay | ≤ 15 µs | 7.13 | 8.12 | 6.94 | met, schematic |
| hysteresis | 7 to 17 mV | 9.58 | **6.59** | 9.61 | pending (ss_cold) |
| offset_sigma | σ ≤ 5 mV, 30 samples | **5.07** | | | pending |
| ripple_quiet (extracted core) | ≤ 0 spikes | 0 | 0 | 0 | met, schematic |
| ripple_quiet_200mv (stretch) | ≤ 0 spikes | 0 | 0 | 0 | met, schematic |
| integrator_stability | ≥ 60° | 71.8 | 72.9 | 70.8 | met, schematic |
| onset_typical | ≥ 4 spikes, tt | 14 | | | met, schematic |
| offset_typical | ≤ 1 spike, tt | 0 | | | met, schematic |
| onset_every_corner | ≥ 4 spikes | 14 | 12 | 16 | met, schematic |
| offset_every_corner | ≤ 1 spike | 0 | 0 | 0 | met, schematic |
| flags | ≤ 0 windows | not built | | | pending |
| power | ≤ 1.5 µW, tt | 0.701 | | | met, schematic |
| onset_small_burst (stretch) | ≥ 4 spikes | 10 | 9 | 9 | met, schematic |
| model_agreement | ≤ 1 spike | not built | | | pending |
| logic_bench | ≤ 0 failures | not built | | | pending |
| logic_reset | ≤ 0 outputs | not built | | | pending |
| flow_setup_slack | ≥ 0 ns | not built | | | pending |
| flow_hold_slack | ≥ 0 ns | not built | | | pending |
| flow_routed | ≤ 0 violations | not built | | | pending |

Other figures of the same run, not rows of their own: vg is within 1.12 / 1.50 /
2.02 mV of vref when ph2e opens without ripple and 1.79 / 2.89 / 1.82 mV under
ripple (tt / ss_cold / ff_hot; the plan's budget is 2.5 mV, so ss_cold under ripple
is over it); the supply charge per spike is 8.1 / 4.9 / 12.9 pC; the channel's power
is 0.575 µW at ss_cold and 1.24 µW at ff_hot. Known weaknesses and every design
failure met so far are in doc/failures.md; the design review and what covers each
of its findings are in doc/design_review.rst.

signoff/pending lists what is not met or not built yet, with its reason: the two
comparator rows above, the window counter and its rows, the model, the drawn core
(and with it the rule that the extracted-core rows run on the extracted
encoder_core), the four planted faults of the plan and the datasheet.

## Use

    make          # the channel bench at tt: prints its figures (about 3 minutes)
    make test     # what CI runs: unit tests, signoff run signoff/culspike.toml, the pending list
    make bench BENCH=jump CORNER=ss_cold    # one bench at one corner

The project needs these tools: `signoff` (the sign-off command, which judges every
row), ngspice, the SKY130 kit under $PDK_ROOT, make, and python3 with numpy and
pytest (.ci/run installs make and the Python packages). Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
signoff/pending, and that is what CI accepts while the design is being built.

## Timings

- The tt channel run (`signoff sim signoff/culspike.toml channel --corner tt
  --samples 0`, 80 ms of transient) took 192 s of CPU time (191 s user, 0.8 s
  system; one ngspice thread), measured with /usr/bin/time on 2026-12-22.
- The whole `signoff run signoff/culspike.toml` took 8 min 39 s wall and 59 min
  CPU on the 8 cores of this machine (2026-12-22, 16:22 UTC).
- The whole CI run (.ci/run from a fresh clone, with an empty HOME) took 7 min 6 s
  wall and 52 min 50 s CPU, of which `make test` took 424 s (2026-12-22, 16:50
  UTC, with nothing else running); an earlier run that shared the cores with
  other simulations took 10 min 6 s. Both ended SIGNOFF OPEN, with every failure
  on signoff/pending. CI aims at 30 minutes on 8 cores.

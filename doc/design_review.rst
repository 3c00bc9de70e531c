Design review
=============

The channel plan was reviewed before any design work by reviewers who had no
part in it and who read only the specification and the plan. They worked
concrete cases by hand; nothing was simulated. Each finding below was fixed in
the plan before the first cut was built. The last column names the bench or run
that covers the finding; "not yet covered" says when it will be. Figures quoted
there are from the first-cut schematic in ``signoff run signoff/culspike.toml``
of 2026-12-22, 16:22 UTC (tt / ss_cold / ff_hot), and from the block benches run
with ``signoff sim`` at tt on the same day.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. Leak current of the wrong sign
     - The OTA sank Gm·(x − u − Vm) from vg, the direction of a packet, so x ran
       away to the integrator's top within 5 ms of power-up at tt: margin about
       450 mV, no spike in the burst, τd unmeasurable.
     - critical
     - leak_ota sources Gm·(x − u − Vm) into vg: the x-side current is mirrored
       into vg by PMOS, the u-side current sinks from it.
     - idle (margin_mv, late_spikes) and jump (tau_ms) at every corner in
       ``signoff run signoff/culspike.toml``: margin 44.0 / 39.9 / 51.0 mV, no
       late spike, τd 1.39 / 1.51 / 1.29 ms; ota (current into vg against
       x − u).
   * - 2. Leak OTA current against its Gm
     - With diode degeneration κeff = κ²/(1 + κ) ≈ 0.29, a 3 nA tail gives
       Gm ≈ 16.7 nS and τd ≈ 0.6 ms, under the 0.8 ms limit.
     - critical
     - Tail near 1.5 nA (stacked unit devices from the nb_ota line); τd budget
       redone with κ².
     - jump (tau_ms) at every corner, 1.29 to 1.51 ms; ota (gm_ns, tau_ms). The slow-and-hot and
       fast-and-cold crossing runs are not yet covered; they come with the
       corner work.
   * - 3. Leak OTA headroom at ss_cold
     - Pair, diode and tail need about 0.95 V with plain nfet_01v8 at tt and
       0.1 V more at ss_cold, against an input centred at 0.9 V: the OTA is off
       at idle and the margin is lost.
     - major
     - nfet_01v8_lvt pair and diodes; on at a common mode of 0.9 to 1.0 V at
       every corner.
     - idle (margin_mv) and jump (tau_ms) at ss_cold run in every
       ``signoff run``: margin 39.9 mV and τd 1.51 ms at ss_cold, both met. The
       slow-and-cold crossing run is not yet covered (corner work).
   * - 4. Idle margin's mismatch budget counted only the input pair
     - Diodes count ×1/κ and each mirror's error 1.7 mV a percent; devices of
       2.5 to 32 µm² give σVm of 11 to 20 mV, so ten samples all inside 30 to
       60 mV with a probability of about 0.14.
     - major
     - σVm ≤ 3 mV over pair, diodes and mirrors (PMOS mirrors ≥ 500 µm², NMOS
       ≥ 170 µm², pair and diodes ≥ 25 µm²); Vm centred at 42 mV.
     - idle_margin_mismatch (10 samples of idle) runs in every
       ``signoff run``: 40.3 to 46.3 mV over the ten samples, met. The σVm
       budget itself is not yet checked by its own run (mismatch work).
   * - 5. The packet's 0.4 V dip and the integrator's recovery
     - At the A edge vg and x dip by about 0.4 V; a class-A pull-up of 110 nA
       needs 4.6 µs to slew and 2 to 4 µs to settle, more than a 7 µs ph2, and
       V0 read about 2% low.
     - major
     - ph2 lasts 10 to 16 µs; integrator_amp adds 100 nA of pull-up while ph2
       is high; vg within 2.5 mV of vref when ph2e opens; phase margin in both
       phases with the boost on in ph2; V0 budget restated as a worst-case sum
       (7.1%).
     - jump (v0_mv, v0_ripple_mv, vg_error_mv), intloop (pm_deg, hold and
       packet phases, the packet phase with the boost on) at every corner;
       v0_mismatch (10 samples). V0 49.7 / 49.1 / 49.8 mV; vg_error 1.1 / 1.5 /
       2.0 mV, and 2.9 mV at ss_cold under ripple, over the 2.5 mV budget
       (corner work); phase margin 70.8° at worst; V0 48.2 to 51.2 mV over the
       mismatch samples.
   * - 6. Crowbar current in the pulse generator
     - Timing ramps of 0.03 to 0.1 V/µs through minimum gates conduct 10 to
       30 µA for microseconds: about 180 pC a spike, 1.7 µW in all.
     - major
     - Every gate whose input moves slower than 1 V/µs is current-starved or
       ends in a regenerative stage; ≤ 20 pC a spike in pulse_gen.
     - channel (power_uw and charge_per_spike_pc) at every corner: 8.1 / 4.9 /
       12.9 pC a spike, 0.70 µW at tt; pulse at tt: 4.9 pC a firing, 2.1 nA
       static.
   * - 7. CPU time of the channel runs
     - A 1 MHz clock with 10 ns edges on an analog node forces about 2 million
       points over 80 ms: 10 to 25 minutes a run.
     - major
     - Only decks that co-simulate the counter carry clk, generated on the
       digital side at 0.5 MHz; the model compares on 0 to 40 ms without the
       counter; long benches set ``minutes``.
     - The CPU time of the tt channel run (192 s) and the wall time of the
       whole CI run, measured and written in the README. The counter's
       co-simulation is not yet covered (window counter work).
   * - 8. Large-signal leak absent from the model
     - In the burst x − u reaches 0.6 V; the linear law gives 35 spikes a
       window against 26 to 27 with a 3 nA limit, and ±10% in that limit moves
       the count by 2 to 3.
     - major
     - The model bench sweeps leak_ota's current into vg against x − u
       (−0.6 to +0.6 V at u = 0.6, 0.9 and 1.2 V) and the model uses it.
     - The same sweep runs now as the ota bench at every corner; the model and
       model_agreement are not yet covered (model work).
   * - 9. Bias in the jump bench's V0 readout
     - The step of u that fires the packet drives the OTA (about 2.6% of V0)
       and the decay after the jump was not removed: V0 read 0.8 to 2.4% off.
     - minor
     - Baseline before the step; the decay fitted 30 to 300 µs after ph2 and
       extrapolated to mid-ph2; the step's own leak charge subtracted.
     - tests/test_figures.py (a synthetic decay with a known step, a doubled
       V0, a longer step); v0 against v0_ripple in the jump bench.

Second review
-------------

A second reading of the specification and the plan, again without
simulation, raised the case below. It holds for the plan as written; it is
kept here in the project's own words, with how it stands.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. Extracted-core rows without the core's own wiring
     - The specification holds V0, V0 under ripple and ripple immunity on the
       extracted core, but extracting leaf cells and instantiating
       encoder_core as a schematic leaves out the routes between the leaves
       (A, B, vg, x, the phases, the bias lines, the supply). 50 fF between
       the A and B routes grows Cs by 5% and takes the worst-case V0 sum from
       7.1% to 12.1% while every leaf is clean.
     - major
     - Rule for the drawn core: jump (v0_mv, v0_ripple_mv) and ripple run at
       every corner on the extracted netlist of the whole encoder_core, with
       only leak_ota and bias_tree as schematics, under the same limits.
     - Not yet covered: the core is not drawn. The rule stands on the pending
       list under extracted_core_rows and comes with the layout.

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
     - jump (tau_ms) at every corner, 1.13 to 1.32 ms in the CI run of commit
       92c4198 (extracted leaves); ota (gm_ns, tau_ms); the slow-and-hot and
       fast-and-cold crossings in doc/crossings.md.
   * - 3. Leak OTA headroom at ss_cold
     - Pair, diode and tail need about 0.95 V with plain nfet_01v8 at tt and
       0.1 V more at ss_cold, against an input centred at 0.9 V: the OTA is off
       at idle and the margin is lost.
     - major
     - nfet_01v8_lvt pair and diodes; on at a common mode of 0.9 to 1.0 V at
       every corner.
     - idle (margin_mv) and jump (tau_ms) at ss_cold run in every
       ``signoff run``: margin 39.85 mV and τd 1.32 ms at ss_cold in the CI run
       of commit 92c4198; the slow crossings in doc/crossings.md.
   * - 4. Idle margin's mismatch budget counted only the input pair
     - Diodes count ×1/κ and each mirror's error 1.7 mV a percent; devices of
       2.5 to 32 µm² give σVm of 11 to 20 mV, so ten samples all inside 30 to
       60 mV with a probability of about 0.14.
     - major
     - σVm ≤ 3 mV over pair, diodes and mirrors (PMOS mirrors ≥ 500 µm², NMOS
       ≥ 170 µm², pair and diodes ≥ 25 µm²); Vm centred at 42 mV.
     - idle_margin_mismatch (10 samples of idle) runs in every
       ``signoff run``: 41.96 to 45.65 mV over the ten samples in the CI run of
       commit 92c4198, a standard deviation of 1.3 mV, inside the σVm
       budget of 3 mV (ten samples only; no run of its own).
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
       v0_mismatch (10 samples). In the CI run of commit 92c4198 (extracted
       leaves): V0 49.55 / 49.51 / 49.65 mV; phase margin 70.6° at worst; V0
       47.48 to 51.23 mV over the mismatch samples. vg is 1.5 / 1.2 / 3.3 mV
       from vref when ph2e opens, and 1.6 / 3.6 / 4.2 mV under ripple, over the
       plan's 2.5 mV at ff_hot and under ripple. The V0 sum is restated with
       the measured figure: 4.2 mV of vg error is 0.84% of V0 (Cs·Δvg against
       Cs·vref), not 0.5%, so the worst-case sum is 7.4% against 12%; the
       ripple line (2%) is measured directly as v0_ripple, within 1.2% of v0
       at every corner.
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
     - The CPU time of the tt channel run and the wall time of the whole CI
       run, measured and written in the README. With the counter co-simulated
       (clk from a d_osc on the digital side, xtrtol = 7) the tt channel run
       took 357 s of CPU and 77,294 time points against 354 s and 75,824
       without it (2026-12-23); the CI run of commit 2945d99 took 43 min 48 s
       wall and 256 min 34 s CPU.
   * - 8. Large-signal leak absent from the model
     - In the burst x − u reaches 0.6 V; the linear law gives 35 spikes a
       window against 26 to 27 with a 3 nA limit, and ±10% in that limit moves
       the count by 2 to 3.
     - major
     - The model bench sweeps leak_ota's current into vg against x − u
       (−0.6 to +0.6 V at u = 0.6, 0.9 and 1.2 V) and the model uses it.
     - The same sweep runs as the ota bench at every corner, and the model
       bench sweeps it again for the model; model_agreement (at most 1 spike):
       0 / 1 / 1 in the CI run of commit 2945d99 (2026-12-23, 05:57 UTC).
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
     - signoff/encoder_core.toml extracts encoder_core flat with its wiring
       (DRC, LVS and extraction pass) and runs jump and ripple on it at every
       corner: V0 49.42 to 49.61 mV, 49.21 to 49.50 mV under ripple, no spike
       under ripple, in the CI run of commit 92c4198. signoff refuses these rows
       while bias_tree and leak_ota have no layout, so they stand on
       signoff/pending with a 'tool:' reason, and tools/check_core_rows holds
       them to their limits in ``make test``.

Third review: the changed plan and the first cut
------------------------------------------------

The plan's sections on the layout, the crossings, the faults and the model
were rewritten after the first cut was measured, and read again with the
specification, the locked limits and the landed netlists (findings 10 to
12). The first cut's netlists and waveforms were then read at every corner
(findings 13 to 16). Figures in the last column are from the run named
there.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10. τd misses its row at the slow-hot crossing
     - τd scales with UT and C at a fixed mirrored tail: the first cut read
       1.512 ms at ss_cold and 1.704 ms at ss, 1.62 V, 70 C with cap high.
     - major
     - leak_ota's tail from 11 stacked units in place of 13: τd 1.209 ms at tt.
     - jump at every corner in the CI run of commit 92c4198 (2026-12-22, 23:13 UTC): 1.209 / 1.321 /
       1.128 ms (extracted leaves); 1.00 to 1.48 ms at the nine crossings of
       crossings/crossings.toml (slow-hot 1.483 ms), recorded in
       doc/crossings.md.
   * - 11. Circuit faults stop reaching the simulated netlist once drawn
     - A patch to cells/comparator.spice alone no longer changes what comp
       simulates once the comparator has its layout key.
     - major
     - Each circuit fault patches the schematic and the layout script, and the
       fault entry rebuilds the GDS with ``make layout``.
     - The fault comparator_no_hysteresis in signoff/culspike.toml (24 cross
       units leave both files; LVS still matches and hysteresis reads 0.61 mV
       at tt on the patched copy's extraction). The faults cs_three_units and
       cs_three_units_model patch cells/cap_array.spice and the layout script
       together (LVS of the patched array matches with three Cs units): v0 and
       the model bench's V0 read 75.1 to 76.3 mV at the three corners in a run
       of the faults check on 2026-12-23.
   * - 12. MIM plate order against the kit
     - Drawn with met3 on A and x, a schematic written ``a b`` and ``x vg``
       reverses all 22 units in LVS.
     - major
     - cap_array writes the top plate first (``b a``, ``vg x``); the Miller
       capacitor is ``n1 out``, met3 on the driven output.
     - LVS of encoder_core in signoff/encoder_core.toml; v0 on the extracted
       core.
   * - 13. The busy latch parks at its metastable point
     - The set pulse ended itself a few gate delays after busy rose; later the
       reset did the same, and at the default reltol a 2 µs step landed the
       idle latch on its metastable point with no input at all (slow_burst,
       ff_hot: 390 µs at mid-rail). With the set and reset each held for
       microseconds and reltol = 1e-4, the extracted latch still fell from
       busy = 1.98 V to 0.82 V in one 0.19 µs step with set_n, reset_n and the
       refractory ramp all still (slow_burst, ff_hot: 7.5 ms at mid-rail).
     - critical
     - No latch: busy is the refractory ramp's sensor, inverted and squared by
       two inverters. The set (an OAI21 of trig and busy with armed) fills the
       ramp and holds it full until disarmed; an always-on 10 nA unit drains
       it. Each regenerative stage left is bistable only while its ramp
       crosses its window. reltol = 1e-4 in every run.
     - busy_mid_us on channel, jump, ripple and slow_burst, held under 1 µs by
       the project's rows busy_settles_* (slow_burst's row is new with the
       latch-free generator); slow_burst's onset and offset rows; the pulse
       rows pulse_refractory and pulse_ph2 at every corner and crossing. Runs:
       CI run of commit 935df0e (2026-12-23, 03:43 UTC): busy_mid_us at most
       0.05 µs in every bench at every corner, slow_burst 9 / 9 / 8 spikes in
       its onset window and none after, refractory 51.6 / 51.7 / 50.8 µs and
       ph2 12.6 / 12.2 / 13.0 µs (tt / ss_cold / ff_hot, extracted leaves);
       Crossings, section Third run.
   * - 14. Leakage of the pulse generator at ff_hot
     - 179 nA static at ff_hot with every node at a rail.
     - major
     - Logic at l = 0.5 µm; the start ramp's capacitor returned to vdd and MOS
       capacitors on start_n and spike_n for a certain power-up state.
     - The project's rows pulse_idle_current (at most 20 nA) and
       pulse_power_up (no spike with trig low): 0.098 / 0.082 / 0.167 nA and
       no spike in the CI run of commit 92c4198 (2026-12-22, 23:13 UTC).
   * - 15. Leak loop dynamics
     - The OTA's mirror pole delays the decay's start; at ss_cold x overshot
       about 30 mV after power-up.
     - minor
     - The pole is kept (moving it would cost the idle margin's matching);
       the jump bench prints lag_us and decay_undershoot_mv, idle prints
       settle_ms; the model is to carry τp ≈ lag.
     - The project's row decay_undershoot (at most 1 mV): 0.10 / 0.002 /
       0.44 mV; lag 202 / 206 / 199 µs; settle 1.6 / 4.5 / 2.8 ms; in
       the CI run of commit 92c4198 (2026-12-22, 23:13 UTC). The model bench
       fits τp to the same corner's decay: 354 / 351 / 364 µs (2026-12-23).
   * - 16. V0 against the threshold level
     - V0 was read only near x = 0.94 V.
     - minor
     - jump repeats the quiet run at u = 0.65 and 1.15 V.
     - v0_low_mv and v0_high_mv at every corner: 49.40 to 49.72 mV in
       the CI run of commit 92c4198 (2026-12-22, 23:13 UTC).

Fourth review: the latch-free pulse generator
---------------------------------------------

The pulse generator's busy latch was replaced by the sensed refractory ramp
(finding 13). The changed netlist was read, with the specification and the
plan's row for the generator, by a reviewer who had no part in the change, and
worked through in ngspice on the schematic at tt, ss_cold, ff_hot and ss at
70 °C: short and held triggers, triggers in the refractory time and at the
rearm, supply ripple, leakage, floating nodes, bistable stages, crowbar
charge and the phase sequence. The cases below failed; the others worked.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1. busy rings at every release
     - When busy falls, the keeper (w = 0.42, l = 20 µm, about 70 fF of gate
       on busy) turns on and its gate charge pulls the sense from 0.72 to
       0.31 V, back under the trip: busy falls and rises 5 times within
       40 ns at tt (9 at ff, 3 at ss), and ph1e opens 3 to 6 ns each time.
       Each edge is fast, so busy_mid_us does not see it.
     - major
     - The keeper split: a w = 0.42, l = 0.5 µm switch gated by busy, in
       series with the l = 20 µm limiter whose gate is at vss.
     - The pulse bench's extra_edges (busy rises and ph1e openings beyond one
       each a spike), held at 0 by the project's row pulse_clean_edges at
       every corner and crossing; 63 with the l = 20 µm keeper gated by busy
       (schematic, tt).
   * - P2. busy bounces at a near-critical trigger
     - Releasing the keeper's channel charge kicks the sense back up; with a
       10 ns trigger at tt busy rises, falls and rises within 7 ns.
     - minor
     - The same keeper split.
     - pulse_clean_edges, as P1.
   * - P3. A 10 ns trigger is lost at ss
     - The fill pmos (w = 0.42 µm) gives about 10 µA at 1.62 V and 0 °C, so
       a 10 ns trigger lifts the ramp to 0.42 V, under the keeper's trip, and
       it drains away; the shortest trigger that fires is 19.4 ns there, and
       the comment that a short trigger still fires a whole spike was false.
     - minor
     - Fill pmos w = 1.68 µm.
     - The pulse bench's 10 ns trigger: spikes_short held at exactly 1 by
       the project's row pulse_short_trigger at every corner and crossing.
   * - P4. The netlist's comment said "no latch"
     - With armed high, set_n, the ramp, the sense and busy form a loop that
       holds busy; broken at the set gate it balances at busy = 0.655 V (ss).
       The simulator was not made to park there.
     - minor
     - The comment says that the loop that holds busy runs through the
       310 fF ramp, whose charge moves at the ramp's rate.
     - busy_mid_us on every bench that prints it.

Fifth review: what landed, rerun at other conditions
----------------------------------------------------

Three reviewers read what landed of the built specification (the circuits; the
benches and their readers; the layout and its extraction), reran the project's
own decks at other conditions, and reported the faults below with their failing
cases (findings 17 to 28 of the plan's review; finding 27 concerns the
sixteen-channel bank and is kept for it). Figures in the last column are from
the run named there.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17. The bias at the pin is 13 to 23% over 50 nA
     - Every fixture pulled ibias with 50 nA and 100 Mohm in parallel: an
       operating point of bias_tree on it read V(ibias) = 0.896 / 0.656 /
       1.165 V, a pin current of 59.0 / 56.6 / 61.7 nA at tt / ss_cold /
       ff_hot, where every timing figure, τd and the power were taken.
     - critical
     - Every deck biases the pin with the 50 nA sink and its 1 pF alone
       (parameter ibias_pin); bias_tree's input diode is four units, so each
       line carries 12.5 nA, near the lines' former 11.3 to 12.3 nA.
     - Every deck's source line and ``.param ibias_pin=50n``; the bench
       late_bias and ``make crossings`` at 45 and 55 nA (doc/crossings.md,
       fourth run). In the CI run of commit 6f80b73 τd reads 1.168 ms and the
       power 0.749 µW at tt (extracted leaves).
   * - 18. The comparator is not rail-to-rail at 1.62 V
     - At ss_cold the extracted comparator read 3.9 mV of hysteresis at
       inn = 1.2 V, 32.3 mV and a 55 µs rising delay at 1.35 V and no trip
       at 1.5 V; at tt 6.7 mV at 0.2 V; at ff_hot a 32 µs falling delay at
       0.2 V.
     - critical
     - The nmos pair's loads are long lvt units (0.42 × 8 µm) that hold a
       and b about 0.5 V below vdd; the pmos pair is plain pfet_01v8; the nmos
       pair sets the trip points where both work. Redrawn.
     - The project's rows hysteresis_at_1v2 and comp_delay_at_1v2 (comp
       with inn = 1.2 V) at every corner: 13.88 / 12.60 / 12.07 mV and 8.08 / 8.81 / 7.26 µs in the CI run
       of commit 6f80b73 (extracted comparator). ``make crossings`` reads 0.3,
       0.6, 0.9, 1.2 V and vdd − 0.3 V at every crossing: met everywhere but
       fs_hot_high (6.99 mV at 1.2 V, 6.81 mV at vdd − 0.3 V) and sf_hot_high
       (17.43 mV at 0.3 V), listed on signoff/pending.
   * - 19. The extracted-core rows pending as 'tool:' rows
     - A kind analog row must hold on extracted netlists; leak_ota and
       bias_tree are schematics in signoff/encoder_core.toml, so each row
       reads "met on the schematic".
     - major
     - Draw leak_ota, bias_tree and the channel as one macro, extracted flat.
     - Not yet covered: the three rows stay on signoff/pending with their
       'tool:' reasons and tools/check_core_rows holds them until the channel
       is drawn.
   * - 20. CI does not fit two cores
     - 256.6 CPU minutes, about 130 minutes on two cores against CI's
       120-minute cut.
     - critical
     - reltol back to 1e-3 (no latch left; V0 at tt moved 0.003 mV); the comp
       bench's trip points from DC sweeps; V0 against the threshold level in a
       bench of its own that no row reads; the core's jump and ripple runs
       only what its rows read; the model's fitted parameters as a short
       bench that the Cs fault on the model's V0 reruns.
     - The CI run of commit 6f80b73, whose wall and CPU time README's
       Timings section gives.
   * - 21. The integrator's offset is V0's largest mismatch term
     - Over ten jump samples at tt vg sat 0.4 to 14.3 mV from vref when ph2e
       opened and V0 read 48.29 to 51.05 mV; the drawn mirror was two
       w = 0.5 µm fingers where the schematic had w = 1 µm.
     - major
     - A plain pfet_01v8 pair of four 8 µm² units a side in common
       centroid and a mirror of two 8 µm² units a side (offset sigma about
       1.9 mV on the extracted cell, 40 seeds, against 8.4 mV); a triode
       nulling resistor keeps the phase margin; drawn device for device as
       the schematic.
     - The project's rows v0_within_2pct (V0 49 to 51 mV over the ten jump
       samples: 49.46 to 50.42 mV in the CI run of commit 6f80b73) and vg_error (vg
       within 10 mV of vref over the samples: 0.52 to 8.90 mV; a run of the same
       seeds with the earlier comparator and leak OTA read one sample at
       11.84 mV); vg_settled (2.5 mV without mismatch) misses at ss_cold
       (10.39 mV) and is on signoff/pending; integrator_stability at every
       corner (72.0 / 85.9 / 62.8 deg).
   * - 22. Trip points read on a 50 mV/ms ramp
     - With the cross-coupled loads cut, the ramp still read 0.61 mV of
       hysteresis, all of it delay.
     - minor
     - Each trip point is found on a 50 µV/µs ramp and re-crossed over
       4 mV at 2 µV/µs (at most 0.03 mV late at 15 µs of delay) with the pulse
       generator's trigger parked low; the delay steps start from those trip
       points. The model's comparator deck does the same. A DC sweep was tried
       and jumped between branches.
     - comp at every corner (hysteresis 14.32 / 13.16 / 12.33 mV in the CI run of commit
       6f80b73); the fault comparator_no_hysteresis reads 0.097 mV at ss_cold
       on the patched copy's extraction (signoff sim, 2026-12-23).
   * - 23. The leak OTA's linear range is not shown
     - lin_err_pct was printed and held by nothing; VL = Isat/Gm was 153 mV
       at tt and about 139 mV at 0 °C by its UT/κeff scaling.
     - major
     - A bump pair from the tail node to vdd (three lvt units on sx in
       series with three on su) widens VL by about 1.4 without moving Vm, with
       a tail of 8 stacked units; the ota bench prints vl_mv and the 10% span
       and fails a sweep whose ends have not saturated.
     - The project's row ota_linearity (VL at least 150 mV) at every corner:
       186.2 / 170.9 / 208.5 mV in the CI run of commit 6f80b73; 170 to 210 mV at the nine
       crossings; the datasheet's curve of the current against x − u − Vm;
       tests/test_ota_bench.py on known currents.
   * - 24. Bias that arrives after the supply
     - Every bench had the bias from t = 0; with ibias absent x drifts on
       10 pF, and the channel restarts from there.
     - major
     - The bench late_bias: vdd ramped at 0, the 50 nA sink ramped in at
       2 ms, idle tone, 12 ms.
     - The project's rows late_bias_quiet (no spike from 5 ms after the
       bias) and late_bias_margin (30 to 60 mV at 10 ms after it) at every
       corner: 0 / 0 / 0 spikes and 43.94 / 39.85 / 50.89 mV in the CI run of commit 6f80b73; no
       spike at any crossing.
   * - 25. Layout scripts route from the netlist
     - layout/pulse_gen.py read cells/pulse_gen.spice and assigned tracks
       with a channel router; comparator.py packed tracks; encoder_core.py
       searched for via landings.
     - minor
     - comparator.py and integrator_amp.py are now placement and a
       table of named tracks. pulse_gen.py still reads its netlist and routes,
       and encoder_core.py still searches for via landings.
     - Not yet covered for pulse_gen.py and encoder_core.py: they are
       rewritten with the channel's drawing.
   * - 26. Readers that pass on nothing
     - tools/check_core_rows read nan as met; benches/logic held failures
       but never the number of checks; the flags figure read speech only;
       the comparator fault deleted 24 devices from two files.
     - minor
     - check_core_rows fails a value that is not finite; benches/logic
       reads the benches' checks (1,362) and samples (170,792) and fails
       under a floor of 1,000 and 100,000; flag_errors counts a window
       whose speech, onset or offset breaks its sequence; the comparator fault is one slip, the nmos pair's
       cross units with their gates on their own drains, in the schematic and
       the layout script.
     - tests/test_check_core_rows.py (nan and infinities), test_logic_bench.py
       (a count under its floor, missing or zero), test_figures.py (onset
       and offset missing, held two windows, late, swapped, a glitch; an
       edge counted once); the fault comparator_no_hysteresis caught by the row hysteresis in
       the CI run of commit 6f80b73.
   * - 28. Hysteresis over-read by the ramp
     - A trip cannot register before the delay at small overdrive, so each
       trip read late by at least ramp rate × delay: 0.8 to 1.5 mV of
       hysteresis over-read at 8 to 15 µs.
     - medium
     - As finding 22.
     - comp at every corner (hysteresis 14.32 / 13.16 / 12.33 mV in the CI run of commit
       6f80b73); the fault comparator_no_hysteresis reads 0.097 mV at ss_cold
       on the patched copy's extraction (signoff sim, 2026-12-23).
   * - Later: power-up spikes reach the counter
     - rst_n released 5 µs after the supply: nine power-up spikes raise
       speech and onset.
     - minor
     - Datasheet: rst_n low 5 ms past vdd and ibias; start-up rows'
       windows.
     - Rows startup, late_bias_quiet, CI run of cc99fd0.

# Crossings

Each block's shortest bench (comp, jump, idle, late_bias, intloop, pulse and ota) runs once at
the nine crossings that the specification's ranges allow, outside CI, with
`make crossings` (crossings/crossings.toml, the drawn leaves extracted, bias_tree
and leak_ota as schematics). The configuration repeats the specification's limits
and the project's own rows for these benches, so its table reads each crossing
against them.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 | 70 | high |
| ff_hot_low | ff | 1.62 | 70 | low |
| ff_cold_high | ff | 1.98 | 0 | low |
| sf_cold_low | sf | 1.62 | 0 | nominal |
| sf_hot_high | sf | 1.98 | 70 | nominal |
| fs_cold_low | fs | 1.62 | 0 | nominal |
| fs_hot_high | fs | 1.98 | 70 | nominal |
| ss_cold_passives_low | ss | 1.62 | 0 | low |
| ff_hot_passives_high | ff | 1.98 | 70 | high |

## First run: the second-cut comparator (2026-12-22, from 21:48 UTC)

This run had the comparator with unequal w = 6 and 7.8 um loads, before its loads
became identical units, and leaves partly drawn. Least and greatest over the nine
crossings:

| row | limit | least | greatest | worst at |
|---|---|---|---|---|
| idle_margin | 30 to 60 mV | 39.79 | 50.90 | sf_hot_high |
| startup | no spike | 0 | 0 | |
| comp_delay | at most 15 us | 11.31 | 12.49 | ss_cold_passives_low |
| hysteresis | 7 to 17 mV | 10.87 | 12.93 | sf_cold_low |
| integrator_stability | at least 60 deg | 70.42 | 76.42 | ss_cold_passives_low |
| pulse_idle_current | at most 20 nA | 0.081 | 0.220 | sf_hot_high |
| pulse_power_up | no spike | 0 | 0 | |

jump failed at sf_cold_low: with u at 1.15 V (the run for v0_high_mv) the 80 mV,
20 us step fired no packet, so the bench gave no figures there, and the run left
v0, tau_d, decay_undershoot and busy_settles_jump unmeasured at every crossing.
The quiet, ripple and 0.65 V runs at that crossing each fired one packet. The same
bench on the unit-load comparator's schematic at sf, 1.62 V, 0 C reads v0_high_mv
49.71 mV (`signoff sim` with that corner added to a scratch configuration), and the
comparator alone with both inputs at 1.19 V there trips with 13.3 us of delay and
20 mV of hysteresis, its pmos pair out of headroom.

## Second run: the design as committed (2026-12-22, from 23:14 UTC)

`make crossings` on commit 3f17bad's design (the unit-load comparator with 50 and
40 nA tails, every leaf drawn and extracted), while the CI run shared the cores.
Every row that ran is met:

| crossing | hysteresis (mV) | comp_delay (us) | idle_margin (mV) | startup | integrator pm (deg) | pulse_gen idle (nA) | power-up spikes |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 12.76 | 11.07 | 50.54 | 0 | 71.98 | 0.103 | 0 |
| ff_hot_low | 12.66 | 10.45 | 50.85 | 0 | 70.56 | 0.128 | 0 |
| ff_cold_high | 10.81 | 10.49 | 40.15 | 0 | 71.05 | 0.118 | 0 |
| sf_cold_low | 9.94 | 11.39 | 40.19 | 0 | 71.50 | 0.082 | 0 |
| sf_hot_high | 13.00 | 10.22 | 50.90 | 0 | 70.98 | 0.220 | 0 |
| fs_cold_low | 10.45 | 11.46 | 39.79 | 0 | 73.07 | 0.081 | 0 |
| fs_hot_high | 13.21 | 10.44 | 50.56 | 0 | 76.42 | 0.135 | 0 |
| ss_cold_passives_low | 10.34 | 11.71 | 39.85 | 0 | 70.44 | 0.082 | 0 |
| ff_hot_passives_high | 13.08 | 10.00 | 50.85 | 0 | 72.62 | 0.167 | 0 |

The pulse bench's timing at the crossings, which no row reads:

| crossing | ph2 (us) | refractory (us) | non-overlap (ns) | ph2e lead (ns) | ph1e early (ns) | spikes in 300 us held |
|---|---|---|---|---|---|---|
| ss_hot_low | 14.69 | 52.6 | 362 | 921 | 190 | 7 |
| ff_hot_low | 12.48 | 43.6 | 273 | 717 | 136 | **13** |
| ff_cold_high | 14.70 | 50.7 | 287 | 831 | 140 | 7 |
| sf_cold_low | 13.75 | 48.8 | 367 | 945 | 194 | 8 |
| sf_hot_high | 16.78 | 58.1 | 359 | 969 | 183 | 6 |
| fs_cold_low | 12.79 | 45.8 | 307 | 806 | 153 | **13** |
| fs_hot_high | 15.86 | 55.4 | 307 | 847 | 148 | 6 |
| ss_cold_passives_low | 11.93 | 42.6 | 300 | 784 | 154 | **14** |
| ff_hot_passives_high | **18.10** | 63.0 | 380 | 1028 | 194 | 5 |

Two failures of the pulse generator show here (both mended in the third run
below):

- At ff_hot_low, fs_cold_low and ss_cold_passives_low it fires 13 or 14 times
  during the 300 us of held trigger, where the refractory time allows 7. The
  first two firings are a refractory time apart, so later firings come early.
  This is probably the race that the layout showed between the rearm (about 7 us
  after busy falls) and the refill of the refractory ramp: a ramp rearmed before
  it is refilled gives a short refractory time. The latch-free generator of the
  third run has no refill.
- At ff_hot_passives_high ph2 lasts 18.1 us, over the plan's 10 to 16 us; the
  refractory time (63 us) is still inside 30 to 70 us.

The ota bench did not run in this configuration: it has no row there, and the
configuration runs only the benches that its rows read. Its figures at the three
corners come from the CI run.

jump ran past its 30-minute time-out at every crossing while the cores were
shared, so it was run again at each crossing on its own (`signoff sim
crossings/crossings.toml jump --corner CROSSING`, 2026-12-22, 23:59 UTC, nine at
once; the bench now sets a 60-minute time-out). Every figure is inside its limit:

| crossing | tau_d (ms) | v0 (mV) | v0 under ripple (mV) | v0 at u = 0.65 / 1.15 V (mV) | undershoot (mV) | lag (us) | vg error, quiet / ripple (mV) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 1.483 | 49.58 | 49.22 | 49.49 / 49.47 | 0.000 | 237 | 1.6 / 2.6 |
| ff_hot_low | 1.209 | 49.58 | 49.26 | 49.66 / 49.60 | 0.40 | 219 | 3.4 / 1.3 |
| ff_cold_high | 1.004 | 49.58 | 49.87 | 49.59 / 49.59 | 0.67 | 172 | 1.6 / 0.05 |
| sf_cold_low | 1.191 | 49.53 | 49.41 | 49.46 / 49.59 | 0.10 | 195 | 0.4 / 2.3 |
| sf_hot_high | 1.247 | 49.55 | 49.69 | 49.55 / 49.55 | 0.05 | 208 | 2.0 / 8.6 |
| fs_cold_low | 1.204 | 49.65 | 50.35 | 49.65 / 49.58 | 0.21 | 207 | 1.8 / 3.0 |
| fs_hot_high | 1.277 | 50.32 | 53.35 | 50.60 / 50.22 | 0.02 | 221 | 12.6 / 17.9 |
| ss_cold_passives_low | 1.093 | 49.64 | 49.38 | 49.61 / 49.66 | 0.45 | 189 | 1.3 / 2.3 |
| ff_hot_passives_high | 1.366 | 49.83 | 48.95 | 49.60 / 49.57 | 0.00 | 217 | 3.4 / 4.5 |

τd spans 1.00 to 1.48 ms over the crossings, inside 0.8 to 1.7 ms with the
slow-hot crossing 0.22 ms under its limit, and the u = 1.15 V packet that failed
in the first run fires at sf_cold_low. fs_hot_high is the weak case: vg is 12.6 mV
from vref when ph2e opens (17.9 mV under ripple), and V0 under ripple reads
53.35 mV, 2.65 mV inside the 56 mV limit. The integrator's settling at fast pmos
and slow nmos, hot, is the place to look next.

## Third run: the latch-free pulse generator (2026-12-23, from 03:06 UTC)

`make crossings` on the design committed with this record (the pulse generator
without a busy latch, its keeper split into a switch and a limiter, its fill
pmos w = 1.68 um, its width capacitor cut from 77 to 55 fF to take up the
extracted wiring, every leaf drawn and extracted), with nothing else running:
SIGNOFF PASS, all 15 rows met, 588 s for the benches. The configuration now also
holds the pulse generator's refractory time (30 to 70 us), its ph2 width (10 to
16 us), one busy edge and one ph1e opening a spike (extra_edges = 0) and one
spike from a lone 10 ns trigger at every crossing. The jump figures were read
with the decay fitted on an even time grid. An earlier try of this run on the
design before the keeper split, fitted on the simulator's own points, stopped
at ff_hot_passives_high: the points crowded at the ripple's edges left the fit
of the ripple run with no decay.

| crossing | hysteresis (mV) | comp_delay (us) | idle_margin (mV) | startup | integrator pm (deg) | pulse_gen idle (nA) | power-up spikes |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 12.76 | 10.98 | 50.54 | 0 | 71.98 | 0.095 | 0 |
| ff_hot_low | 12.51 | 10.54 | 50.85 | 0 | 70.56 | 0.119 | 0 |
| ff_cold_high | 10.81 | 10.53 | 40.15 | 0 | 71.05 | 0.113 | 0 |
| sf_cold_low | 10.00 | 11.30 | 40.18 | 0 | 71.50 | 0.076 | 0 |
| sf_hot_high | 13.02 | 10.23 | 50.90 | 0 | 70.98 | 0.206 | 0 |
| fs_cold_low | 10.46 | 11.41 | 39.79 | 0 | 73.07 | 0.075 | 0 |
| fs_hot_high | 13.20 | 10.41 | 50.56 | 0 | 76.42 | 0.128 | 0 |
| ss_cold_passives_low | 10.32 | 11.65 | 39.85 | 0 | 70.44 | 0.076 | 0 |
| ff_hot_passives_high | 13.08 | 10.03 | 50.85 | 0 | 72.62 | 0.159 | 0 |

| crossing | ph2 (us) | refractory (us) | non-overlap (ns) | ph2e lead (ns) | ph1e early (ns) | spikes in 300 us held | spikes from 10 ns | extra edges |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 12.43 | 52.4 | 407 | 918 | 205 | 6 | 1 | 0 |
| ff_hot_low | 10.77 | 43.3 | 309 | 714 | 147 | 7 | 1 | 0 |
| ff_cold_high | 12.73 | 50.0 | 340 | 832 | 160 | 6 | 1 | 0 |
| sf_cold_low | 11.72 | 48.6 | 419 | 943 | 214 | 7 | 1 | 0 |
| sf_hot_high | 14.35 | 57.7 | 413 | 968 | 206 | 6 | 1 | 0 |
| fs_cold_low | 10.94 | 45.4 | 350 | 805 | 166 | 7 | 1 | 0 |
| fs_hot_high | 13.60 | 54.6 | 354 | 845 | 164 | 6 | 1 | 0 |
| ss_cold_passives_low | 10.31 | 41.9 | 343 | 783 | 168 | 8 | 1 | 0 |
| ff_hot_passives_high | 15.35 | 62.7 | 436 | 1027 | 218 | 5 | 1 | 0 |

The number of firings in 300 us of held trigger now follows the refractory
time at every crossing: 5 at 63 us, 8 at 42 us.

| crossing | tau_d (ms) | v0 (mV) | v0 under ripple (mV) | v0 at u = 0.65 / 1.15 V (mV) | undershoot (mV) | lag (us) | vg error, quiet / ripple (mV) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 1.484 | 49.65 | 49.30 | 49.66 / 49.64 | 0.00 | 237 | 2.1 / 2.5 |
| ff_hot_low | 1.208 | 49.72 | 48.97 | 49.74 / 49.71 | 0.40 | 215 | 3.6 / 0.5 |
| ff_cold_high | 1.003 | 49.71 | 49.08 | 49.70 / 49.71 | 0.67 | 169 | 0.0 / 2.4 |
| sf_cold_low | 1.192 | 49.67 | 48.98 | 49.67 / 49.70 | 0.10 | 194 | 1.7 / 3.2 |
| sf_hot_high | 1.246 | 49.66 | 49.66 | 49.64 / 49.67 | 0.05 | 204 | 0.1 / 0.6 |
| fs_cold_low | 1.205 | 49.76 | 49.33 | 49.77 / 49.75 | 0.21 | 205 | 2.2 / 0.6 |
| fs_hot_high | 1.275 | 50.63 | 50.62 | 50.73 / 50.53 | 0.02 | 212 | 12.8 / 11.2 |
| ss_cold_passives_low | 1.092 | 49.64 | 49.02 | 49.69 / 49.65 | 0.45 | 187 | 1.6 / 0.4 |
| ff_hot_passives_high | 1.367 | 49.73 | 49.95 | 49.74 / 49.79 | 0.00 | 219 | 0.9 / 4.3 |

fs_hot_high is still the weak case for the integrator: vg is 12.8 mV from vref
when ph2e opens (11.2 mV under ripple), and V0 reads 50.63 mV there, against
49.6 to 49.8 mV at the other crossings, well inside 44 to 56 mV. The ota bench
again did not run, as no row of this configuration reads it.

## Fourth run: the true 50 nA bias and the review repairs (2026-12-23, from 16:44 UTC)

`make crossings` on commit f2ed553: every deck biased with a 50 nA sink at the
pin and no shunt resistor (12.5 nA a bias line), the redesigned comparator and
integrator amplifier drawn and extracted, the leak OTA with its bump pair (a
schematic). The configuration now also reads the comparator at inn = 0.3, 0.6
and 1.2 V and at vdd - 0.3 V, vg's distance from vref when ph2e opens, the late
bias bench, the OTA's linear range, and the rows that the bias sets at 45 and
55 nA at the pin. It ended SIGNOFF FAIL on six rows, listed below, in 1,322 s of
wall time and 9,696 s of user cpu, with other simulation jobs sharing the
machine.

| crossing | tau_d (ms) | v0 (mV) | vg error (mV) | undershoot (mV) | idle margin (mV) | startup | late bias spikes | integrator pm (deg) | VL (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 1.407 | 50.26 | 7.47 | 0.00 | 50.51 | 0 | 0 | 81.5 | 210 |
| ff_hot_low | 1.143 | 49.55 | 1.58 | 0.35 | 50.81 | 0 | 0 | 68.2 | 207 |
| ff_cold_high | 0.991 | 49.56 | 0.43 | 0.59 | 40.17 | 0 | 0 | 65.3 | 171 |
| sf_cold_low | 1.094 | 50.06 | 4.20 | 0.08 | 40.17 | 0 | 0 | 74.5 | 170 |
| sf_hot_high | 1.251 | 49.50 | 0.43 | 0.03 | 50.93 | 0 | 0 | 66.2 | 210 |
| fs_cold_low | 1.122 | 50.77 | 11.52 | 0.19 | 39.79 | 0 | 0 | 84.0 | 171 |
| fs_hot_high | 1.290 | 49.50 | 0.60 | 0.01 | 50.65 | 0 | 0 | 69.3 | 209 |
| ss_cold_passives_low | 1.011 | 50.59 | 9.50 | 0.41 | 39.85 | 0 | 0 | 80.5 | 171 |
| ff_hot_passives_high | 1.383 | 49.51 | 0.41 | 0.00 | 50.89 | 0 | 0 | 68.2 | 209 |

vg error is vg less vref when ph2e opens after one packet. It passes 2.5 mV at
ss_hot_low (7.47 mV), sf_cold_low (4.20), fs_cold_low (11.52) and
ss_cold_passives_low (9.50): the redesigned integrator settles slowly at slow
nmos and cold, as it does at ss_cold (9.24 mV). V0 reads 49.50 to 50.77 mV
everywhere, well inside 44 to 56 mV. This miss is on signoff/pending.

| crossing | ph2 (us) | refractory (us) | pulse_gen idle (nA) | extra edges | spikes from 10 ns |
|---|---|---|---|---|---|
| ss_hot_low | 11.49 | 48.5 | 0.095 | 0 | 1 |
| ff_hot_low | 10.00 | 40.2 | 0.119 | 0 | 1 |
| ff_cold_high | 12.30 | 48.2 | 0.113 | 0 | 1 |
| sf_cold_low | 10.53 | 43.7 | 0.076 | 0 | 1 |
| sf_hot_high | 14.02 | 56.5 | 0.206 | 0 | 1 |
| fs_cold_low | 9.99 | 41.4 | 0.075 | 0 | 1 |
| fs_hot_high | 13.50 | 54.3 | 0.128 | 0 | 1 |
| ss_cold_passives_low | 9.32 | 37.9 | 0.076 | 0 | 1 |
| ff_hot_passives_high | 15.14 | 61.9 | 0.159 | 0 | 1 |

ph2 is under its 10 us minimum at ss_cold_passives_low (9.32 us) and fs_cold_low
(9.99 us), and ff_hot_low reads 10.00 us. With the pin held at exactly 50 nA the
width capacitor's current no longer rises with V(ibias) at the fast corners, as
it did through the old fixture's 100 Mohm, so ph2 now spans 9.32 to 15.14 us,
1.62 times, against the row's 10 to 16 us (1.6 times). Moving the whole range
cannot fit it; the pulse generator's ph2 timing needs less spread. This miss is
on signoff/pending.

| crossing | hysteresis (mV) at 0.3 / 0.6 / 0.9 / 1.2 V / vdd - 0.3 V | delay (us) at 0.3 / 0.6 / 0.9 / 1.2 V / vdd - 0.3 V |
|---|---|---|
| ss_hot_low | 15.87 / 16.24 / 15.74 / 15.19 / 14.87 | 13.44 / 8.83 / 9.63 / 8.94 / 8.86 |
| ff_hot_low | 12.48 / 12.40 / 12.11 / 11.80 / 11.66 | 7.75 / 7.10 / 6.95 / 6.49 / 6.41 |
| ff_cold_high | 14.34 / 13.76 / 13.39 / 13.03 / 12.35 | 11.16 / 7.40 / 7.35 / 7.06 / 6.88 |
| sf_cold_low | 14.26 / 13.71 / 13.21 / 12.45 / 10.74 | 11.44 / 9.10 / 9.30 / 8.90 / 9.15 |
| sf_hot_high | 17.43 / 16.95 / 16.48 / 16.03 / 14.88 | 10.37 / 9.09 / 9.07 / 9.04 / 8.94 |
| fs_cold_low | 14.78 / 12.58 / 12.22 / 11.84 / 11.68 | 10.21 / 7.38 / 6.58 / 6.68 / 6.42 |
| fs_hot_high | 9.08 / 7.19 / 7.09 / 6.99 / 6.81 | 9.33 / 8.34 / 8.32 / 7.97 / 6.31 |
| ss_cold_passives_low | 14.61 / 13.65 / 13.16 / 12.61 / 12.20 | 10.28 / 9.00 / 9.12 / 8.84 / 8.68 |
| ff_hot_passives_high | 12.63 / 12.58 / 12.32 / 12.07 / 11.62 | 8.01 / 7.36 / 7.31 / 7.58 / 6.80 |

The comparator holds 7 to 17 mV and at most 15 us at every level of every
crossing but two: at fs_hot_high (fs, 1.98 V, 70 °C) the window falls to
6.99 mV at 1.2 V and 6.81 mV at vdd - 0.3 V, and at sf_hot_high it reaches
17.43 mV at 0.3 V. The lvt loads of the nmos stage lose more of their cross
ratio where they sit few kT/q below vdd, hot and with fast pmos. This miss is on
signoff/pending. The longest delay is 13.44 us (ss_hot_low, 0.3 V).

The bias pin at 45 and 55 nA (50 nA less and more 10%):

| crossing | bias (nA) | tau_d (ms) | v0 (mV) | idle margin (mV) | hysteresis (mV) | comp delay (us) | ph2 (us) | refractory (us) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 45 | 1.548 | 50.10 | 50.62 | 15.71 | 9.99 | 12.79 | 53.9 |
| ss_hot_low | 55 | 1.290 | 50.67 | 50.42 | 15.77 | 8.42 | 10.43 | 44.0 |
| ff_hot_low | 45 | 1.260 | 49.35 | 50.94 | 11.96 | 7.24 | 11.14 | 44.7 |
| ff_hot_low | 55 | 1.049 | 49.81 | 50.72 | 12.24 | 6.44 | 9.07 | 36.5 |
| ff_cold_high | 45 | 1.091 | 49.46 | 40.22 | 13.35 | 7.90 | 13.68 | 53.6 |
| ff_cold_high | 55 | 0.908 | 49.65 | 40.13 | 13.43 | 6.74 | 11.17 | 44.0 |
| sf_cold_low | 45 | 1.205 | 49.81 | 40.19 | 13.17 | 10.72 | 11.72 | 48.6 |
| sf_cold_low | 55 | 1.002 | 50.41 | 40.16 | 13.24 | 8.87 | 9.56 | 39.7 |
| sf_hot_high | 45 | 1.376 | 49.42 | 51.05 | 16.46 | 9.66 | 15.61 | 62.8 |
| sf_hot_high | 55 | 1.147 | 49.58 | 50.83 | 16.51 | 8.29 | 12.73 | 51.2 |
| fs_cold_low | 45 | 1.237 | 50.76 | 39.83 | 12.17 | 7.69 | 11.12 | 46.0 |
| fs_cold_low | 55 | 1.028 | 50.93 | 39.77 | 12.27 | 6.53 | 9.07 | 37.6 |
| fs_hot_high | 45 | 1.424 | 49.47 | 50.81 | 6.79 | 9.24 | 15.02 | 60.3 |
| fs_hot_high | 55 | 1.181 | 49.54 | 50.53 | 7.35 | 8.01 | 12.25 | 49.3 |
| ss_cold_passives_low | 45 | 1.114 | 50.25 | 39.88 | 13.13 | 9.93 | 10.37 | 42.2 |
| ss_cold_passives_low | 55 | 0.926 | 50.93 | 39.83 | 13.20 | 8.37 | 8.46 | 34.5 |
| ff_hot_passives_high | 45 | 1.522 | 49.46 | 51.03 | 12.17 | 7.96 | 16.87 | 68.8 |
| ff_hot_passives_high | 55 | 1.266 | 49.53 | 50.79 | 12.45 | 6.73 | 13.75 | 56.3 |

At 45 and 55 nA τd stays within 0.908 to 1.548 ms, V0, the margin and the
comparator's delay within their limits. The pulse generator's ph2 leaves 10 to
16 us at 55 nA at ss_cold_passives_low (8.46 us), ff_hot_low and fs_cold_low
(9.07 us), sf_cold_low (9.56 us), and at 45 nA at ff_hot_passives_high
(16.87 us); hysteresis at fs_hot_high and 45 nA reads 6.79 mV. These are
records of the bias's ±10% range, which no row of the specification holds.

# Crossings

Each block's shortest bench (comp, jump, idle, intloop, pulse and ota) runs once at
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

SECOND_RUN

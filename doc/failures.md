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

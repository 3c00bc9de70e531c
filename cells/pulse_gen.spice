* refractory and width come from nb units discharging mim ramps; each ramp is
* sensed by a unit nmos against a unit pmos load, so it trips near nb and the
* time is c*(vdd - nb)/10 na. every slow node ends in a long-channel or
* regenerative stage, and all bias is off while idle. the start ramp's
* capacitor returns to vdd and start_n and spike_n carry a mos capacitor to
* vdd, so the supply ramp leaves the generator idle; the other ramps return to
* vss, so that supply ripple can't step them across their sensors. logic is
* l = 0.5: at l = 0.15 it leaked 179 na at ff_hot
.subckt pulse_gen trig ph1 ph1e ph2 ph2e spike nb vdd vss

* schmitt input
xst1 trig_p trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52    $ long stack limits crowbar
xst2 trig_n trig trig_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ sized as xst1
xst3 trig_n trig trig_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long stack limits crowbar, n side
xst4 trig_m trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xst1
xst5 vss trig_n trig_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ hysteresis feedback
xst6 vdd trig_n trig_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ hysteresis feedback
xit1 trig_s trig_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum inverter
xit2 trig_s trig_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ sized as xst6

* fire when triggered, armed and not in reset: the reset input gates the set, so
* a trigger held through power-up or through a whole refractory time can never
* hold set and reset of the latch at once
xsa1 set_n trig_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum nand3
xsa2 set_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xsa1
xsa5 set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xsa1
xsa3 set_n trig_s set_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsa1
xsa4 set_m armed set_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsa1
xsa6 set_r reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsa1

* busy latch, nand pair
xla1 busy set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36    $ minimum nand
xla2 busy busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xla1
xla3 busy set_n busy_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xla1
xla4 busy_m busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xla1
xlb1 busy_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum nand
xlb2 busy_n busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xlb1
xlb3 busy_n reset_n busy_o vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xlb1
xlb4 busy_o busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xlb1

* power-up leaves the latch idle: busy held to vss, busy_n to vdd
xlc1 vss busy vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68          $ about 35 ff
xlc2 vdd busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68         $ about 35 ff

* disarm after start rises, rearm about 7 us after busy falls
xar1 arm_ramp start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ fast precharge: disarms only once start has risen, so the set is held about 0.6 us and drives the latch fully over
xar2 arm_ramp start_n arm_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xar1
xar3 arm_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68           $ 10 na unit
xar9 arm_ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2                                      $ 77 fF: rearms about 7 us after busy falls, after the refractory ramp is refilled
xar7 armed arm_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xar8 armed arm_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input, n side

* phase 1 to phase 2 gap after busy rises
xsd1 start_ramp busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ fast precharge
xsd2 start_ramp busy start_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsd1
xsd3 start_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68          $ 40 na, four units
xsd4 start_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xsd3
xsd5 start_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xsd3
xsd6 start_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xsd3
xsd7 start_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                          $ 32 fF: 0.6 us at 40 nA, twice the early lead, and 3x the 10 fF of start_m so charge sharing can't trip it
xsd8 start start_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xsd9 start start_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsd8
xsn1 start_n start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum inverter
xsn2 start_n start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsn1

* gated pmos bias for the ramp sensors
xpb1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68         $ unit diode
xpb2 pbias busy pbias_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52 $ off while idle
xpb3 pbias_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68          $ 10 na unit
xpb4 pbias busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52    $ holds loads off

* width ramp, runs while start is high
xwr1 width_ramp start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ fast precharge
xwr2 width_ramp start width_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xwr1
xwr3 width_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68          $ 10 na unit
xwr4 width_ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2                                      $ 77 fF: ph2 of 12 us with the lead, at 10 nA down to the sensor trip
xws1 width_sense width_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ unit, trips near nb
xws2 width_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68   $ 10 na load
xws3 width_fb start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ regeneration, gated
xws4 width_sense width_sense_n width_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.14 as=0.14 pd=1.52 ps=1.52    $ long: loses to xws1 until the ramp nears nb
xws5 width_sense_n width_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xws6 width_sense_n width_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xws5
xws7 width_done width_sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum inverter
xws8 width_done width_sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xws7

* refractory ramp, runs while busy. the reset is held until a 40 nA source
* has lifted the ramp past the sensor's release, about 2 us, whatever busy does
* meanwhile; only after the reset is the ramp refilled fast. a reset that
* ended as busy began to fall once left the latch at its metastable point
xrr1 refr_p busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.14 as=0.14 pd=1.52 ps=1.52   $ refill, about 0.3 uA, once idle
xrr5 refr_ramp refr_sense refr_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ and not in reset
xrr2 refr_ramp busy refr_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ discharge while busy
xrr3 refr_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68           $ 10 na unit
xrr4 refr_ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5                                    $ 310 fF: 40 us at 10 nA down to the sensor trip near nb

* reset-time lift of the refractory ramp, 40 nA, on only while refr_sense is high
xrl1 rbias rbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68           $ unit diode
xrl2 rbias refr_sense rbias_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ off outside the reset
xrl3 rbias_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68           $ 10 na unit
xrl4 rbias refr_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ holds the mirror off
xrl5 refr_ramp rbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68        $ 10 na unit, four make the lift
xrl6 refr_ramp rbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xrl5
xrl7 refr_ramp rbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xrl5
xrl8 refr_ramp rbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xrl5
xrs1 refr_sense refr_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ unit, trips near nb
xrs2 refr_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68    $ 10 na load
xrs4 refr_sense reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.14 as=0.14 pd=1.52 ps=1.52     $ regeneration, about 2 uA: holds the reset until the ramp is lifted past about 0.75 V
xrs5 reset_n refr_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xrs6 reset_n refr_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xrs5

* ph2e request
xpe1 p2e_p start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum nor
xpe2 p2e width_done p2e_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xpe1
xpe3 p2e start_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xpe1
xpe4 p2e width_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xpe1

* ph2 outlasts ph2e
xld1 lead_ramp width_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ fast precharge
xld2 lead_ramp width_done lead_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xld1
xld3 lead_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68           $ 40 na, four units
xld4 lead_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xld3
xld5 lead_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xld3
xld6 lead_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xld3
xld9 lead_ramp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                          $ 32 fF: ph2e leads ph2 by about 0.5 us at 40 nA
xld7 lead_done lead_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xld8 lead_done lead_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xld7

* ph2 request
xpt1 p2_p start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum nor
xpt2 p2 lead_done p2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xpt1
xpt3 p2 start_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xpt1
xpt4 p2 lead_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xpt1

* phase 2 to phase 1 gap
xgp1 gap_ramp lead_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ fast precharge
xgp2 gap_ramp lead_done gap_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xgp1
xgp3 gap_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68            $ 40 na, four units
xgp4 gap_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xgp3
xgp5 gap_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xgp3
xgp6 gap_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xgp3
xgp9 gap_ramp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                          $ 32 fF: 0.5 us non-overlap at 40 nA
xgp7 gap_done gap_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xgp8 gap_done gap_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xgp7

* phase 1 open from busy until the gap ends
xop1 open_p busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum nor
xop2 open gap_done open_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xop1
xop3 open busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xop1
xop4 open gap_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xop1

* ph1 opens after ph1e
xea1 early_ramp open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ fast precharge
xea2 early_ramp open early_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xea1
xea3 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68          $ 80 na, eight units
xea4 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xea3
xea5 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xea3
xea6 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xea3
xea7 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xea3
xea8 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xea3
xea9 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xea3
xea10 early_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ same unit as xea3
xea13 early_ramp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                         $ 32 fF: ph1e opens about 0.3 us before ph1 at 80 nA
xea11 early_done early_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xea12 early_done early_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xea11

* output drivers
xo11 ph1e open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36     $ switch gate and inverter
xo12 ph1e open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo11
xo21 ph1 early_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ switch gate and inverter
xo22 ph1 early_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo21
xo31 p2e_n p2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36      $ minimum inverter
xo32 p2e_n p2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo31
xo33 ph2e p2e_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36     $ switch gate and inverter
xo34 ph2e p2e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo33
xo41 p2_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36        $ minimum inverter
xo42 p2_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo41
xo43 ph2 p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36       $ switch gate and inverter
xo44 ph2 p2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo43
xo51 spike_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36     $ minimum inverter
xo52 spike_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo51
xo53 spike spike_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ counter input
xo54 spike spike_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xo53

* power-up leaves spike low: start_n and spike_n ride up with vdd
xsc3 vdd start_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68        $ about 35 ff
xsc1 vdd spike_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68        $ about 35 ff
xsc2 vss spike vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68          $ about 35 ff
.ends pulse_gen

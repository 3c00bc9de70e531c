* refractory and width come from nb units discharging mim ramps; each ramp is
* sensed by a unit nmos against a unit pmos load, so it trips near nb and the
* time is c*(vdd - nb)/10 na. busy is the refractory ramp sensed, so the loop
* that holds it runs through that ramp's capacitor, and the sensors and the
* schmitt input are bistable only while their inputs cross their windows. all
* bias is off while idle. the start ramp's capacitor returns to vdd and start_n
* and spike_n carry a mos capacitor to vdd, so the supply ramp leaves the
* generator idle; the other ramps return to vss, so that supply ripple can't
* step them across their sensors. logic is l = 0.5: at l = 0.15 it leaked
* 179 na at ff_hot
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

* fire when armed and triggered, and stay set while busy until disarmed, so a
* short trigger still fills the refractory ramp and fires a whole spike
xsa1 set_p trig_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum oai21
xsa5 set_n busy set_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xsa1
xsa2 set_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ sized as xsa1
xsa3 set_n trig_s set_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsa1
xsa6 set_n busy set_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsa5
xsa4 set_m armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xsa2

* disarm after start rises, rearm about 7 us after busy falls
xar1 arm_ramp start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ fast precharge: disarms only once start has risen, so the set is held about 0.6 us
xar2 arm_ramp start_n arm_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xar1
xar3 arm_m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68           $ 10 na unit
xar9 arm_ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2                                      $ 77 fF: rearms about 7 us after busy falls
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
xwr4 width_ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2                                      $ 55 fF and about 13 fF of wiring: ph2 of 12.5 us with the lead, at 10 nA down to the sensor trip
xws1 width_sense width_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ unit, trips near nb
xws2 width_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68   $ 10 na load
xws3 width_fb start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ regeneration, gated
xws4 width_sense width_sense_n width_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.14 as=0.14 pd=1.52 ps=1.52    $ long: loses to xws1 until the ramp nears nb
xws5 width_sense_n width_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xws6 width_sense_n width_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xws5
xws7 width_done width_sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum inverter
xws8 width_done width_sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xws7

* refractory ramp: the set fills it in tens of ns and holds it full until
* disarmed, then a 10 na unit drains it; busy lasts until it drains to the
* sensor's trip. the sense moves at the subthreshold slope of its unit, so two
* inverters square busy before it fans out. the loop that holds busy while
* armed runs through this 310 ff ramp, so its state is a charge that moves at
* the ramp's rate. a latch of two logic nodes held busy here before, and a
* large time step parked it at its metastable point for milliseconds with no
* input moving
xrr1 refr_ramp set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.57 as=0.57 pd=4.04 ps=4.04  $ fill, about 40 ua at ss_cold: a 10 ns trigger fills the ramp past the keeper
xrr3 refr_ramp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68           $ 10 na unit, always on: holds the empty ramp at vss while idle, at no current
xrr4 refr_ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5                                    $ 310 fF and its wiring: about 50 us at 10 nA down to the sensor trip near nb
xrs1 refr_sense refr_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68  $ unit, trips near nb
xrs2 refr_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.34 as=0.34 pd=2.68 ps=2.68    $ 10 na load while busy
xrs3 keep_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.14 as=0.14 pd=1.52 ps=1.52      $ keeper's limit, about 0.3 ua: weak, so the window it opens below the trip is crossed in a few us
xrs4 refr_sense busy keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ keeper's switch, on while idle. a small gate: the l = 20 device's 70 ff gate on busy kicked the sense back under its trip, and busy rang at every release
xrs5 busy_s refr_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ long, slow input
xrs6 busy_s refr_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xrs5
xbn1 busy_n busy_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum inverter
xbn2 busy_n busy_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xbn1
xbb1 busy busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.29 as=0.29 pd=2.36 ps=2.36  $ minimum inverter
xbb2 busy busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.14 as=0.14 pd=1.52 ps=1.52  $ n side of the gate of xbb1

* power-up leaves the generator idle: the sense rides up with vdd, and its
* inverter's output is held to vss
xlc1 vss busy_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68        $ about 35 ff
xlc2 vdd refr_sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.68 as=0.68 pd=4.68 ps=4.68     $ about 35 ff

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

* rail-to-rail: an nmos and a pmos pair, each with diode plus cross-coupled
* loads for hysteresis; their currents meet at the push-pull node o. the nmos
* pair's loads are lvt: plain pfet_01v8 loads (|vt| near 1 v) took the pair out
* of saturation near 1 v of input at 1.62 v. short lvt units sit so few ut
* below vdd that the off diode steals the cross current (5.9 mV of window at
* tt with w = 1, l = 2); long narrow ones hold a and b about 0.5 v below vdd
* at ss_cold, so the pair stays saturated to vdd - 0.3 v. the pmos pair's
* copies into o are two units of five, so wherever both pairs work the nmos
* pair sets the trip points: two windows of equal weight made the trip points
* depend on how far the input had gone. loads and mirrors are identical
* units, so the cross to diode ratios (4:3 and 6:5) hold whatever the model's
* width bins do
.subckt comparator inp inn out pb nb vdd vss

* nmos pair stage, 50 nA tail
xtn1 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 12.5 nA unit
xtn2 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtn1
xtn3 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtn1
xtn4 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xtn1
xmn1 a inp tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=0.84 as=0.84 pd=6.28 ps=6.28   $ 12 um2 of lvt gate for offset; on from about 0.45 v of input at ss_cold
xmn2 b inn tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=0.84 as=0.84 pd=6.28 ps=6.28   $ sized as xmn1
xpad1 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ lvt load diode, three units, long so that it sits well below vdd
xpad2 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpad3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpax1 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cross, four units: 4:3 makes up for the lvt loads' loss
xpax2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpax3 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpax4 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpbd1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpbd2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpbd3 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpbx1 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpbx2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpbx3 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpbx4 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as xpad1

* pmos pair stage, 50 nA tail
xtp1 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 12.5 nA unit
xtp2 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtp1
xtp3 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtp1
xtp4 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xtp1
xmp1 c inp tp tp sky130_fd_pr__pfet_01v8 w=6 l=2 ad=0.84 as=0.84 pd=6.28 ps=6.28   $ 12 um2, plain vt: an lvt pair left c and d no headroom at 0.3 v (fs_cold_low)
xmp2 d inn tp tp sky130_fd_pr__pfet_01v8 w=6 l=2 ad=0.84 as=0.84 pd=6.28 ps=6.28   $ sized as xmp1
xncd1 c c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ load diode, five units; narrow for speed where this pair works alone
xncd2 c c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncd3 c c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncd4 c c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncd5 c c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncx1 c d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ cross, six units: 1.2 of the diode
xncx2 c d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncx3 c d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncx4 c d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncx5 c d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xncx6 c d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndd1 d d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndd2 d d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndd3 d d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndd4 d d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndd5 d d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndx1 d c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndx2 d c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndx3 d c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndx4 d c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndx5 d c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xndx6 d c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ same unit as xncd1

* push-pull node o: sources i(mn1) and i(mp2), sinks i(mn2) and i(mp1); the
* nmos pair's copies are as many units as their diodes, the pmos pair's two of five
xpoa1 o a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ copy of the a diode
xpoa2 o a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpoa3 o a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpf1 f b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the b diode
xpf2 f b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpf3 f b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xnf1 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ turns i(mn2) into a sink
xnf2 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xnf1
xnf3 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xnf1
xnof1 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ copy of the f diode
xnof2 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xnf1
xnof3 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xnf1
xnoc1 o c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ copy of the c diode, two units of five
xnoc2 o c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ same unit as xncd1
xne1 e d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.084 as=0.084 pd=0.88 ps=0.88   $ copy of the d diode, two units of five
xne2 e d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ same unit as xncd1
xpe1 e e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ turns i(mp2) into a source
xpe2 e e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1
xpoe1 o e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ copy of the e diode
xpoe2 o e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0588 as=0.0588 pd=0.7 ps=0.7   $ same unit as xpad1

* common-source stage, 12.5 nA pull-up
xn3 p o vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.14 pd=2.58 ps=1.28   $ strong pull-down
xp3 p pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 12.5 nA unit

* output inverter, long channel to bound crowbar on the slow p edge
xpi out p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12   $ a few uA peak
xni out p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ n side of the output inverter, long against crowbar
.ends comparator

* rail-to-rail: an nmos and a pmos pair, each with diode plus cross-coupled
* loads for hysteresis; the four pair currents meet at the push-pull node o.
* every load and mirror is built from identical w = 1.2, l = 2 units, so the
* cross to diode ratio of 6:5 holds whatever the model's width bins do: drawn
* as unequal single devices (w = 6 against 7.8) the window came half from a
* bin step. the nmos stage has the larger tail, so near 0.9 V it decides the
* trip points and the two windows never partly cancel. every device in the
* signal path counts about equally in the offset
.subckt comparator inp inn out pb nb vdd vss

* nmos pair stage, 50 nA tail
xtn1 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.14 as=0.29 pd=1.28 ps=2.58   $ 10 nA unit
xtn2 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtn1
xtn3 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtn1
xtn4 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.14 as=0.29 pd=1.28 ps=2.58   $ same unit as xtn1
xtn5 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.14 as=0.29 pd=1.28 ps=2.58   $ same unit as xtn1
xmn1 a inp tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=0.84 as=0.84 pd=7.12 ps=7.12   $ 12 um2, offset sigma 2.5 mV in all
xmn2 b inn tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=0.84 as=0.84 pd=7.12 ps=7.12   $ sized as xmn1
xpad1 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ load diode, five units
xpad2 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpad3 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpad4 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpad5 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpax1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ cross, six units: 1.2 of the diode
xpax2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpax3 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpax4 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpax5 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpax6 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbd1 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbd2 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbd3 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbd4 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbd5 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbx1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbx2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbx3 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbx4 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ same unit as xpad1
xpbx5 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpbx6 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1

* pmos pair stage, 40 nA tail
xtp1 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.14 pd=2.58 ps=1.28   $ 10 nA unit
xtp2 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtp1
xtp3 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ same unit as xtp1
xtp4 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.14 pd=2.58 ps=1.28   $ same unit as xtp1
xmp1 c inp tp tp sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=0.84 as=0.84 pd=7.12 ps=7.12   $ 12 um2 for offset
xmp2 d inn tp tp sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=0.84 as=0.84 pd=7.12 ps=7.12   $ sized as xmp1
xncd1 c c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ load diode, five units
xncd2 c c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncd3 c c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncd4 c c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncd5 c c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncx1 c d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ cross, six units: 1.2 of the diode
xncx2 c d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncx3 c d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncx4 c d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncx5 c d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xncx6 c d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndd1 d d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndd2 d d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndd3 d d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndd4 d d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndd5 d d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndx1 d c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndx2 d c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndx3 d c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndx4 d c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ same unit as xncd1
xndx5 d c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xndx6 d c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1

* push-pull node o: sources i(mn1) and i(mp2), sinks i(mn2) and i(mp1); each copy is
* five units, as its diode
xpoa1 o a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ copy of the a diode
xpoa2 o a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpoa3 o a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpoa4 o a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpoa5 o a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpf1 f b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ copy of the b diode
xpf2 f b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpf3 f b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpf4 f b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpf5 f b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xnf1 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ turns i(mn2) into a sink
xnf2 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnf3 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnf4 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnf5 f f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnof1 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ copy of the f diode
xnof2 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnof3 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnof4 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnof5 o f vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnoc1 o c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ copy of the c diode
xnoc2 o c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnoc3 o c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnoc4 o c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xnoc5 o c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xne1 e d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ copy of the d diode
xne2 e d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xne3 e d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xne4 e d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xncd1
xne5 e d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ same unit as xncd1
xpe1 e e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ turns i(mp2) into a source
xpe2 e e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpe3 e e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpe4 e e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpe5 e e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.168 pd=2.98 ps=1.48   $ same unit as xpad1
xpoe1 o e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ copy of the e diode
xpoe2 o e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpoe3 o e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpoe4 o e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1
xpoe5 o e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.168 as=0.168 pd=1.48 ps=1.48   $ same unit as xpad1

* common-source stage, 20 nA pull-up
xn3 p o vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.24 pd=2.58 ps=1.48   $ strong pull-down
xp3a p pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 10 nA unit
xp3b p pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.24 pd=1.28 ps=1.48  $ same unit as xp3a

* output inverter, long channel to bound crowbar on the slow p edge
xpi out p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2016 pd=2.26 ps=1.32   $ a few uA peak
xni out p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ n side of the output inverter, long against crowbar
.ends comparator

* rail-to-rail: an nmos and a pmos pair, each with diode plus cross-coupled
* loads for hysteresis; the four pair currents meet at the push-pull node o
.subckt comparator inp inn out pb nb vdd vss

* nmos pair stage, 20 nA tail
xtn1 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 nA unit
xtn2 tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xtn1
xmn1 a inp tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ 10 um2 for offset
xmn2 b inn tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ sized as xmn1
xpad a a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ load diode
xpax a b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ cross, 1.2 of diode for hysteresis
xpbd b b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ sized as xpad
xpbx b a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ sized as xpax

* pmos pair stage, 20 nA tail
xtp1 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 nA unit
xtp2 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xtp1
xmp1 c inp tp tp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ 10 um2 for offset
xmp2 d inn tp tp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ sized as xmp1
xncd c c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ load diode
xncx c d vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ cross, 1.2 of diode for hysteresis
xndd d d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sized as xncd
xndx d c vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ sized as xncx

* push-pull node o: sources i(mn1) and i(mp2), sinks i(mn2) and i(mp1)
xpo1 o a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ copy of the a diode
xpf f b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ copy of the b diode
xnf f f vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns i(mn2) into a sink
xno1 o f vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sized as xnf
xno2 o c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of the c diode
xne e d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of the d diode
xpe e e vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ turns i(mp2) into a source
xpo2 o e vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ sized as xpe

* common-source stage, 20 nA pull-up
xn3 p o vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-down
xp3a p pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 nA unit
xp3b p pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xp3a

* output inverter, long channel to bound crowbar on the slow p edge
xpi out p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ a few uA peak
xni out p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ n side of the output inverter, long against crowbar

* estimated wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_out out vss 3f
cw_pb pb vss 5f
cw_nb nb vss 5f
cw_tn tn vss 2f
cw_tp tp vss 2f
cw_a a vss 3f
cw_b b vss 3f
cw_c c vss 3f
cw_d d vss 3f
cw_e e vss 2f
cw_f f vss 2f
cw_o o vss 3f
cw_p p vss 2f
.ends comparator

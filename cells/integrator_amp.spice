* inp is vref and inn is vg; the first stage output sits on the inp side, so a
* dip of vg starves the output nmos and the pmos source lifts out
.subckt integrator_amp inp inn out pb ph2 vdd vss

* tail, 40 nA
xmt1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 10 nA unit
xmt2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 10 nA unit
xmt3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 10 nA unit
xmt4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 10 nA unit

* input pair, lvt for headroom at 0.5 V in and 1.62 V supply
xm1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56  $ 4 um2, offset about 2 mV
xm2 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56  $ 4 um2, offset about 2 mV

* mirror load
xm3 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.14 as=0.14 pd=1.56 ps=1.56   $ one output unit
xm4 n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.14 as=0.14 pd=1.56 ps=1.56   $ one output unit

* output stage: five mirror units against 100 nA sets no systematic offset
xm5a out n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ output unit
xm5b out n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm5a
xm5c out n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm5a
xm5d out n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm5a
xm5e out n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm5a
xm6a out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 10 nA unit, pull-up 100 nA
xm6b out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6c out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6d out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6e out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6f out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6g out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6h out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6i out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a
xm6j out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xm6a

* packet boost: 100 nA more pull-up while ph2 is high, 4 nA mean at 3000 spikes/s
xmb0 boost ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch, drop under 10 mV
xmba out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28   $ 10 nA unit
xmbb out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbc out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbd out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbe out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbf out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbg out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbh out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbi out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xmbj out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.14 as=0.14 pd=1.28 ps=1.28  $ same unit as xmba
xip ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum inverter
xin ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ n side of the minimum ph2 inverter

* miller compensation
xcc n1 out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 0.5 pF, one array unit; met3 on the driven output

.ends integrator_amp

* inp is vref and inn is vg; the first stage output sits on the inp side, so a
* dip of vg starves the output nmos and the pmos source lifts out. the input
* offset moves v0 by v0*vos/vref: pair and mirror are sized by area for sigma
* vos near 2.5 mV (avt 5.9 mV um pmos, 3.4 mV um nmos)
.subckt integrator_amp inp inn out pb ph2 vdd vss

* tail, 50 nA
xmta tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 12.5 nA unit
xmtb tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmta
xmtc tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmta
xmtd tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmta

* input pair, four units a side, common centroid: 32 um2 a side for 1.5 mV of
* pair sigma; w/l 8 a side keeps the tail 0.23 V under vdd at ss_cold, 1.62 V
xm1a n1 inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8 um2 unit, 4 um wide so the row stays under 5 um tall
xm1b n1 inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as xm1a
xm1c n1 inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as xm1a
xm1d n1 inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as xm1a
xm2a n2 inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as xm1a
xm2b n2 inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as xm1a
xm2c n2 inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as xm1a
xm2d n2 inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as xm1a

* mirror load, two units a side: 16 um2 a side; more area puts the n2 pole
* into the loop's crossover
xm3a n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8 um2 unit
xm3b n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same unit as xm3a
xm4a n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same unit as xm3a
xm4b n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same unit as xm3a

* output stage: w/l 3.5 against the mirror's 1 a side carries 3.5 x 25 nA, the
* pull-up's 87.5 nA, so n1 sits at n2 and sets no systematic offset; small
* units keep n1 light
xm5a out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ w/l 0.5 unit, 0.5 um2
xm5b out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same unit as xm5a
xm5c out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same unit as xm5a
xm5d out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same unit as xm5a
xm5e out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same unit as xm5a
xm5f out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same unit as xm5a
xm5g out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same unit as xm5a
xm6a out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 12.5 nA unit, pull-up 87.5 nA
xm6b out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xm6a
xm6c out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xm6a
xm6d out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xm6a
xm6e out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xm6a
xm6f out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xm6a
xm6g out pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xm6a

* packet boost: 137.5 nA more pull-up while ph2 is high, 5 nA mean at 3000 spikes/s
xmb0 boost ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch, drop under 10 mV
xmba out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 12.5 nA unit
xmbb out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbc out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbd out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbe out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbf out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbg out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbh out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbi out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbj out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xmbk out pb boost vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as xmba
xip ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xin ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ n side of the minimum ph2 inverter

* miller compensation with a nulling resistor: two triode units on vdd put a
* left-half-plane zero above the crossover; 0.55 pF keeps 60 deg at ff_hot
* with the extracted loads
xmza n1 vdd nzm vss sky130_fd_pr__nfet_01v8 w=0.42 l=18.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long triode unit
xmzb nzm vdd nz vss sky130_fd_pr__nfet_01v8 w=0.42 l=18.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ same unit as xmza
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4   $ 0.55 pF; met3 on the driven output

.ends integrator_amp

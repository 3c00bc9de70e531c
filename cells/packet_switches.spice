* every switched node sits near 0.5 V, so single nmos switches with 1.3 V of
* overdrive serve; the inverted phases drive half-size dummies that take back
* the channel charge on the charge-sensitive b and vg sides
.subckt packet_switches a b vg vref ph1 ph1e ph2 ph2e vdd vss

* plate a: vref in phase 1, vss in phase 2
xma1 a ph1 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 1 pF in 0.1 us
xma2 a ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1 pF in 0.1 us

* plate b: vref in phase 1, vg in phase 2
xmb1 b ph1e vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small for low injection
xmb2 b ph2e vg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ small for low injection

* dummies, source and drain shorted
xdb1 b ph1eb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ half of xmb1
xdb2 vg ph2eb vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of xmb2

* inverted early phases for the dummies
xip1 ph1eb ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum inverter
xin1 ph1eb ph1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ n side of the gate of xip1
xip2 ph2eb ph2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum inverter
xin2 ph2eb ph2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ n side of the gate of xip2

.ends packet_switches

* every line is 12.5 nA, a quarter of the 50 nA pin current, into one w = 1,
* l = 4 diode of its own type. narrow devices do not scale with w in
* subthreshold, so blocks mirror with whole w = 1, l = 4 units, repeated
.subckt bias_tree ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd vss

* input diode
xmp0a ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 50 nA in as four 12.5 nA units
xmp0b ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmp0a
xmp0c ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmp0a
xmp0d ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmp0a

* pmos copies into the nmos lines
xmp1 nb_comp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 12.5 nA
xmp2 nb_int ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 12.5 nA
xmp3 nb_ota ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 12.5 nA
xmp4 nb_pg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 12.5 nA

* nmos line diodes
xmn1 nb_comp nb_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ line reference, 1/4
xmn2 nb_int nb_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ line reference, 1/4
xmn3 nb_ota nb_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ line reference, 1/4
xmn4 nb_pg nb_pg vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ line reference, 1/4

* pmos lines, fed from the nmos lines
xmn5 pb_comp nb_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12.5 nA
xmn6 pb_int nb_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 12.5 nA
xmp5 pb_comp pb_comp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ line reference, 1/4
xmp6 pb_int pb_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ line reference, 1/4

* line decoupling to the source rail, so ripple moves gate and source together
xcn1 vss nb_comp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 0.15 pF
xcn2 vss nb_int vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ about 0.15 pF
xcn3 vss nb_ota vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ about 0.15 pF
xcn4 vss nb_pg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ about 0.15 pF
xcp1 vdd pb_comp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 0.15 pF
xcp2 vdd pb_int vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ about 0.15 pF
xcp0 vdd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ about 0.15 pF

* estimated wire loads
cw_ibias ibias vss 5f
cw_nb_comp nb_comp vss 10f
cw_pb_comp pb_comp vss 10f
cw_nb_int nb_int vss 10f
cw_pb_int pb_int vss 10f
cw_nb_ota nb_ota vss 10f
cw_nb_pg nb_pg vss 10f
.ends bias_tree

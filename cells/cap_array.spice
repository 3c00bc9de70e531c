* unit 15.66 x 15.66 um drawn, 15.81 um after the kit's edge bias: 0.5 pF.
* c0 is the bottom plate (met3), kept on the driven nodes a and x
.subckt cap_array a b x vg

* packet capacitor cs, 2 units
xcs1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 0.5 pF unit
xcs2 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 0.5 pF unit

* integrating capacitor c, 20 units
xc01 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xc02 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc03 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc04 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc05 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc06 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc07 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc08 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc09 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc10 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc11 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc12 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc13 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc14 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc15 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc16 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc17 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc18 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc19 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc20 x vg sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01

* estimated plate and wire loads to the substrate under the 5 x 5 array with
* its dummy ring: met3 bottom plates about 30 aF/um2, top plates only wire
cw_a a 0 20f
cw_b b 0 3f
cw_x x 0 150f
cw_vg vg 0 8f
.ends cap_array

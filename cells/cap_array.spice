* unit 15.66 x 15.66 um drawn, 15.81 um after the kit's edge bias: 0.5 pF.
* a mim's top plate (capm) is its first terminal; the bottom plates (met3) are
* kept on the driven nodes a and x
.subckt cap_array a b x vg

* packet capacitor cs, 2 units
xcs1 b a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 0.5 pF unit
xcs2 b a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 0.5 pF unit

* integrating capacitor c, 20 units
xc01 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xc02 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc03 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc04 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc05 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc06 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc07 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc08 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc09 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc10 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc11 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc12 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc13 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc14 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc15 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc16 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc17 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc18 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc19 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01
xc20 vg x sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ same unit as xc01

.ends cap_array

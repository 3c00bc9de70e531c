.subckt leak_ota inp inn out nb vdd vss

* tail, 8 stacked units
xmt1 t nb t1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 1.9 nA from a 12.5 nA line, 2.75 times a side at balance with the bump: tau_d near 1.17 ms at tt
xmt2 t1 nb t2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmt1
xmt3 t2 nb t3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmt1
xmt4 t3 nb t4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmt1
xmt5 t4 nb t5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmt1
xmt6 t5 nb t6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmt1
xmt7 t6 nb t7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmt1
xmt8 t7 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as xmt1

* degeneration diodes
xdx1 sx sx t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ two 30 um2 units, low vgs
xdx2 sx sx t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xdx1
xdu1 su su t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xdx1
xdu2 su su t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xdx1

* bump, a series pair from t to vdd that copies both diodes
xmb1 bm sx t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 3 units on 2 diodes: takes 1.5*ix*iu/(ix+iu), vl up 1.4
xmb2 bm sx t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xmb1
xmb3 bm sx t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xmb1
xmb4 vdd su bm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units on su, bump centred at balance
xmb5 vdd su bm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xmb1
xmb6 vdd su bm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xmb1

* input pair, 1 against 4 units
xmx dx inp sx vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ one unit, vm = ut*ln4/k
xmu1 du inn su vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ four units, 30 um2 each
xmu2 du inn su vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xmu1
xmu3 du inn su vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xmu1
xmu4 du inn su vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized as xmu1

* x side mirror into out
xpx1 dx dx pxa1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ lvt for headroom, 1000 um2
xpx2 pxa1 dx pxa2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx3 pxa2 dx pxa3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx4 pxa3 dx pxa4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx5 pxa4 dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx6 out dx pxb1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx7 pxb1 dx pxb2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx8 pxb2 dx pxb3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx9 pxb3 dx pxb4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1
xpx10 pxb4 dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpx1

* u side mirror, folded
xpu1 du du pua1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ lvt for headroom, 1000 um2
xpu2 pua1 du pua2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu3 pua2 du pua3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu4 pua3 du pua4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu5 pua4 du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu6 nd du pub1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu7 pub1 du pub2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu8 pub2 du pub3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu9 pub3 du pub4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1
xpu10 pub4 du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sized as xpu1

* u side sink from out
xnu1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ 180 um2 a side, matching
xnu2 nd nd vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ sized as xnu1
xnu3 out nd vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ sized as xnu1
xnu4 out nd vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ sized as xnu1

* estimated wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_out out vss 10f
cw_nb nb vss 5f
cw_vdd vdd vss 10f
cw_t t vss 3f
cw_t1 t1 vss 1f
cw_t2 t2 vss 1f
cw_t3 t3 vss 1f
cw_t4 t4 vss 1f
cw_t5 t5 vss 1f
cw_t6 t6 vss 1f
cw_t7 t7 vss 1f
cw_pxa1 pxa1 vss 1f
cw_pxa2 pxa2 vss 1f
cw_pxa3 pxa3 vss 1f
cw_pxa4 pxa4 vss 1f
cw_pxb1 pxb1 vss 1f
cw_pxb2 pxb2 vss 1f
cw_pxb3 pxb3 vss 1f
cw_pxb4 pxb4 vss 1f
cw_pua1 pua1 vss 1f
cw_pua2 pua2 vss 1f
cw_pua3 pua3 vss 1f
cw_pua4 pua4 vss 1f
cw_pub1 pub1 vss 1f
cw_pub2 pub2 vss 1f
cw_pub3 pub3 vss 1f
cw_pub4 pub4 vss 1f
cw_sx sx vss 3f
cw_su su vss 3f
cw_bm bm vss 3f
cw_dx dx vss 5f
cw_du du vss 5f
cw_nd nd vss 5f
.ends leak_ota

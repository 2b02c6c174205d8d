* ===========================================================================
* vco_ring.spice  Varactor-loaded three-stage current-starved ring
* ===========================================================================
.subckt vco_ring vdd vss top bot vip vin n1 n2 n3

* ---------------------------------------------------------------------------
* Inverters
* ---------------------------------------------------------------------------
* Sized so that the ring drops about 1.3 V at 30 uA. With the common mode
* near 0.78 V the low level then sits at V(bot), about 0.16 V, where the
* varactors start to invert, and the source keeps 0.35 V of headroom.
xp1 n2 n1 top vdd sky130_fd_pr__pfet_01v8 w=4   l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn1 n2 n1 bot vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xp2 n3 n2 top vdd sky130_fd_pr__pfet_01v8 w=4   l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn2 n3 n2 bot vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xp3 n1 n3 top vdd sky130_fd_pr__pfet_01v8 w=4   l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn3 n1 n3 bot vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* ---------------------------------------------------------------------------
* Varactor pairs
* ---------------------------------------------------------------------------
* Inversion-mode pfet_01v8 with the body on vdd. L = 0.18 um gave the
* largest charge change over the swing in varactor_cv. W = 120 um sets
* about 150 fF a node for 51.2 MHz at 30 uA.
xvp1 vip n1 vip vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=4 ad=17.4 as=26.1 pd=62.3 ps=93.5
xvn1 vin n1 vin vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=4 ad=17.4 as=26.1 pd=62.3 ps=93.5
xvp2 vip n2 vip vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=4 ad=17.4 as=26.1 pd=62.3 ps=93.5
xvn2 vin n2 vin vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=4 ad=17.4 as=26.1 pd=62.3 ps=93.5
xvp3 vip n3 vip vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=4 ad=17.4 as=26.1 pd=62.3 ps=93.5
xvn3 vin n3 vin vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=4 ad=17.4 as=26.1 pd=62.3 ps=93.5

* ---------------------------------------------------------------------------
* Common-mode capacitors
* ---------------------------------------------------------------------------
* The ring's common mode integrates on these, so they set the
* common-mode loop's crossover with the sink transconductance.
xctop top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot bot vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_n1  n1  vss 6f
cw_n2  n2  vss 6f
cw_n3  n3  vss 6f
cw_top top vss 8f
cw_bot bot vss 8f
cw_vip vip vss 15f
cw_vin vin vss 15f

.ends vco_ring

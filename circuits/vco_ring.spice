* ===========================================================================
* vco_ring.spice  Varactor-loaded three-stage current-starved ring
* ===========================================================================
.subckt vco_ring vdd vss top bot vip vin n1 n2 n3

* ---------------------------------------------------------------------------
* Inverters
* ---------------------------------------------------------------------------
* Low-threshold devices with the PMOS wells on top, so the ring drops about
* 0.75 V at tt and 0.83 V at ss_cold at 64 MHz. A low ring keeps the high
* level down, where the varactors' overlap and depletion charge would
* otherwise dilute the inversion charge that carries the law, and leaves
* the top source over 0.6 V at 1.62 V. The PMOS is at the lvt minimum
* length.
xp1 n2 n1 top top sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3
xn1 n2 n1 bot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 n3 n2 top top sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3
xn2 n3 n2 bot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 n1 n3 top top sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3
xn3 n1 n3 bot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Varactor pairs
* ---------------------------------------------------------------------------
* Inversion-mode pfet_01v8 with the body on vdd. L = 0.18 um gave the
* largest charge change over the swing in varactor_cv. W = 120 um holds
* about 80% of each node and sets 64 MHz at about 25 uA.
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

.ends vco_ring

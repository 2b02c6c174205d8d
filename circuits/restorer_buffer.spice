* ===========================================================================
* restorer_buffer.spice  Inverter chain from restorer stage to logic clock
* ===========================================================================
.subckt restorer_buffer vdd vss in ring_clk

* first inverter
* The stage's edges take about 2 ns, so L = 0.3 um holds the crossing
* current here (3 uA less than at 0.15 um at ff_hot). The wide PMOS puts
* the trip point near VDD/2 and the clock duty within 2.5 points of 50%.
xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, 20 fF clock load
xmp2  ring_clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.54 ps=4.54
xmn2  ring_clk mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_mid mid vss 1f

.ends restorer_buffer

* ===========================================================================
* restorer_dummy.spice  Load copy of restorer_stage for n2, n3
* ===========================================================================
.subckt restorer_dummy vdd vss node

* ---------------------------------------------------------------------------
* Copy of restorer_stage
* ---------------------------------------------------------------------------
* The stage loads its node mostly through the feedback resistor, whose
* current depends on the inverter's gain, so the copy runs biased and
* draws the stage's current.
xcc   gate  node  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrf1  out   fb1   vss  sky130_fd_pr__res_high_po w=0.35 l=150
xrf2  fb1   fb2   vss  sky130_fd_pr__res_high_po w=0.35 l=150
xrf3  fb2   fb3   vss  sky130_fd_pr__res_high_po w=0.35 l=150
xrf4  fb3   gate  vss  sky130_fd_pr__res_high_po w=0.35 l=150
xmp   out   gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn   out   gate  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Output load
* ---------------------------------------------------------------------------
* input gates of restorer_buffer, channels tied off
xmpl  vdd   out   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmnl  vss   out   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_gate gate vss 1f
cw_out  out  vss 1f

.ends restorer_dummy

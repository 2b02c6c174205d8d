* ===========================================================================
* restorer_dummy.spice  Input load copy of restorer_stage for n2, n3
* ===========================================================================
.subckt restorer_dummy vdd vss node

* input gates of restorer_stage, channels tied off
xmn1  vss  node  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1  vdd  node  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends restorer_dummy

* ===========================================================================
* restorer_stage.spice  Squaring inverter on ring node n1
* ===========================================================================
.subckt restorer_stage vdd vss n1 cm_sense out

* ---------------------------------------------------------------------------
* Squaring inverter
* ---------------------------------------------------------------------------
* n1 swings from V(bot) to V(top), about 0.16 to 1.46 V, so the NMOS is off
* at the low level and the PMOS (VSG = 0.34 V) at the high level, and the
* inverter draws current only while switching. Its trip point sits near
* the ring's common mode. cm_sense is left unconnected, so it draws
* nothing: a complementary self-biased pair referred to cm_sense needs four
* devices in series and lost its gain at 1.62 V in the slow corner.
xmp  out  n1  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn  out  n1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_out out vss 1f

.ends restorer_stage

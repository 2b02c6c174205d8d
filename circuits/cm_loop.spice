* ===========================================================================
* cm_loop.spice  Common-mode loop and bottom sinks of the ring
* ===========================================================================
.subckt cm_loop vdd vss n1 n2 n3 bot vbn vip vin coarse4 coarse3 coarse2 coarse1
+ coarse0 cm_sense

* ---------------------------------------------------------------------------
* Common-mode sense
* ---------------------------------------------------------------------------
* 800 kOhm a branch, in four segments so that the ring nodes see the
* distributed poly-to-substrate capacitance rather than half of it lumped.
* At the ring frequency the branches still load each node with about 7 fF
* and draw about 1.2 uA each, which lowers the ring frequency by about 4%.
* The same capacitance holds cm_sense near 40 fF, so the MIM is small.
xrs1a n1  s1a      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs1b s1a s1b      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs1c s1b s1c      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs1d s1c cm_sense vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs2a n2  s2a      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs2b s2a s2b      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs2c s2b s2c      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs2d s2c cm_sense vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs3a n3  s3a      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs3b s3a s3b      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs3c s3b s3c      vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs3d s3c cm_sense vss sky130_fd_pr__res_high_po w=0.35 l=200
xcs   cm_sense vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* vcm_ref = 0.86 x (vip + vin)/2. A ring common mode at VDD/2 leaves the
* varactors barely inverted (3.4% law at 0.45 V); at 0.775 V the law is
* 4.9%. The lower leg is 3.07 times one upper leg.
xra1 vip vcm_ref vss sky130_fd_pr__res_high_po w=0.35 l=1000
xra2 vin vcm_ref vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrb  vcm_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=3083

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------
* The sense side's current is mirrored into a diode, so the steered sink
* sees a low-impedance gate and the ring's common-mode capacitance is the
* loop's only integrator. A rise of cm_sense raises the sink current.
* Low-threshold inputs leave the tail 0.2 V at 1.62 V and 0 C, and xdump
* gives the reference side the same drain voltage as the sense side.
xtail  tail  vbn      vss  vss sky130_fd_pr__nfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp   mir   cm_sense tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xinn   dump  vcm_ref  tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmird  mir   mir      vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump  dump  dump     vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiro  steer mir      vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio   steer steer    vss  vss sky130_fd_pr__nfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Steered sink
* ---------------------------------------------------------------------------
* 4.2 times the diode: 0 to 10.5 uA, 0 to 30% of the ring current. At
* 2.8 times the range ended near 7 uA at ff_hot, where the loop sat 51 mV
* off vcm_ref and overshot by 24% at the coarse carry.
xsteer bot   steer vss  vss sky130_fd_pr__nfet_01v8     w=8.4 l=1 nf=2 ad=1.22  as=2.44  pd=9.0   ps=18.0

* ---------------------------------------------------------------------------
* Copy of the trim source
* ---------------------------------------------------------------------------
* 0.9 x I_main and 0.9 x 2^k x 1.5% x I_main at the vbn unit's density
* (4 um per 2.5 uA, L = 1 um), so every leg stays in moderate inversion at
* the 0.12 V to 0.19 V that bot leaves it. The main copy is 7% wider than
* its share, because at V(bot) = 0.19 V the legs carry less than the unit
* and the steered leg then sat near its top, 38 mV off vcm_ref at tt.
xmain  bot   vbn   vss  vss sky130_fd_pr__nfet_01v8     w=43    l=1 nf=10 ad=6.92  as=6.92  pd=51.3  ps=51.3
xc4    bot   vbn   s4   vss sky130_fd_pr__nfet_01v8     w=8.29  l=1 nf=1  ad=2.4   as=2.4   pd=17.2  ps=17.2
xc3    bot   vbn   s3   vss sky130_fd_pr__nfet_01v8     w=4.15  l=1 nf=1  ad=1.2   as=1.2   pd=8.88  ps=8.88
xc2    bot   vbn   s2   vss sky130_fd_pr__nfet_01v8     w=2.07  l=1 nf=1  ad=0.6   as=0.6   pd=4.72  ps=4.72
xc1    bot   vbn   s1   vss sky130_fd_pr__nfet_01v8     w=1.04  l=1 nf=1  ad=0.302 as=0.302 pd=2.66  ps=2.66
xc0    bot   vbn   s0   vss sky130_fd_pr__nfet_01v8     w=0.52  l=1 nf=1  ad=0.151 as=0.151 pd=1.62  ps=1.62

* ---------------------------------------------------------------------------
* Coarse switches
* ---------------------------------------------------------------------------
* The legs are switched in the source, not at the gate. Gate switching
* dragged about 40 fC from vbn at each MSB carry, which every sink mirrored,
* and the common mode jumped by 37 mV. The switches drop under 2 mV.
xs4    s4    coarse4 vss vss sky130_fd_pr__nfet_01v8   w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xs3    s3    coarse3 vss vss sky130_fd_pr__nfet_01v8   w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xs2    s2    coarse2 vss vss sky130_fd_pr__nfet_01v8   w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xs1    s1    coarse1 vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xs0    s0    coarse0 vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_cm_sense cm_sense vss 5f
cw_vcm_ref  vcm_ref  vss 5f
cw_tail     tail     vss 2f
cw_mir      mir      vss 2f
cw_dump     dump     vss 2f
cw_steer    steer    vss 4f
cw_s4       s4       vss 1f
cw_s3       s3       vss 1f
cw_s2       s2       vss 1f
cw_s1       s1       vss 1f
cw_s0       s0       vss 1f

.ends cm_loop

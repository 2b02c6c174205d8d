* ===========================================================================
* sign_comparator.spice  StrongARM sign comparator with NAND latch
* ===========================================================================
* sign = 1 when inp < inn (negative input), else 0. The decision is taken
* at the rising edge of clk and held until the next rising edge.
.subckt sign_comparator vdd vss inp inn clk sign

* ---------------------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------------------
* 16 um^2 a side for about 3 mV of offset sigma
xinp   dip   inp   tail  vss sky130_fd_pr__nfet_01v8 w=8    l=2    nf=2 ad=1.16  as=2.32  pd=8.58 ps=17.2
xinn   din   inn   tail  vss sky130_fd_pr__nfet_01v8 w=8    l=2    nf=2 ad=1.16  as=2.32  pd=8.58 ps=17.2
xtail  tail  clk   vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Regenerative latch
* ---------------------------------------------------------------------------
* outp falls first when inp is the higher input
xlnp   outp  outn  dip   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xlnn   outn  outp  din   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xlpp   outp  outn  vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xlpn   outn  outp  vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Precharge
* ---------------------------------------------------------------------------
xrop   outp  clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xron   outn  clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdp   dip   clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdn   din   clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Latch buffers
* ---------------------------------------------------------------------------
* Two inverters a side keep the NAND latch's state-dependent input
* capacitance off outp and outn, where its imbalance left a hysteresis of
* about 2 mV.
xbp1p  outpb outp  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1n  outpb outp  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2p  setp  outpb vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2n  setp  outpb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn1p  outnb outn  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn1n  outnb outn  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn2p  setn  outnb vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn2n  setn  outnb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* NAND SR latch
* ---------------------------------------------------------------------------
* Both inputs sit high during precharge, so the latch holds the last
* decision. A falling setn sets q.
xq1p   q     setn  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2p   q     qb    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq1n   q     setn  qs    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2n   qs    qb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb1p  qb    setp  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb2p  qb    q     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb1n  qb    setp  qbs   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb2n  qbs   q     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
xbufp  sign  qb    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn  sign  qb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_tail tail vss 1f
cw_dip  dip  vss 1f
cw_din  din  vss 1f
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_outpb outpb vss 0.5f
cw_outnb outnb vss 0.5f
cw_setp setp vss 1f
cw_setn setn vss 1f
cw_q    q    vss 1f
cw_qb   qb   vss 1f
cw_qs   qs   vss 0.5f
cw_qbs  qbs  vss 0.5f

.ends sign_comparator

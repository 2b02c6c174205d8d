* ===========================================================================
* bias_gen.spice  Temperature-shaped current reference with start-up
* ===========================================================================
.subckt bias_gen vdd vss vbp vbn

* ---------------------------------------------------------------------------
* PTAT core
* ---------------------------------------------------------------------------
* Beta multiplier, K = 4, about 1 uA a branch. LVT mirror so that the
* diode stack still fits at 1.62 V in the slow corner.
xmp1  ng   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp2  pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn1  ng   ng   vss  vss  sky130_fd_pr__nfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn2a pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn2b pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn2c pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn2d pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xr1   ns   vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=70

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The long pull-up stack keeps su high, so xms pulls pg down, until the
* core's own diode voltage on ng turns xmsd on. The stack draws about
* 0.15 uA for good. W = 0.55 um because the slow model of W = 0.42 um,
* L = 20 um fails its parameter check.
xmsu1 su1  vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsu2 su2  vss  su1  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsu3 su3  vss  su2  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsu4 su   vss  su3  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsd  su   ng   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xms   pg   su   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* CTAT branch
* ---------------------------------------------------------------------------
* xmna runs the PTAT current in weak inversion and xmnb forces its
* gate-source voltage across xr2, so the current in xmp6 falls about
* 0.2 %/K. No start-up of its own is needed because xmna is fed by the core.
xmp5  cd   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmna  cd   cr   vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb  pc   cd   cr   vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xr2   cr   vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=425
xmp6a pc   pc   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp6b pc   pc   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Summing and outputs
* ---------------------------------------------------------------------------
* PTAT and CTAT shares add in the vbn diode. The W of xmp7 and xmp8c set
* the temperature coefficient so that the ring, fed from this reference,
* holds its frequency from 0 to 70 C. Every mirror device stays in one
* model W bin (1 to 3 um), because ratios across bins drift with temperature.
xmp7  vbn  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.9 l=2 ad=0.55 as=0.55 pd=4.38 ps=4.38
xmp8a vbn  pc   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp8b vbn  pc   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp8c vbn  pc   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.44 as=0.44 pd=3.58  ps=3.58
xmn3  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn4  vbp  vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp4  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_pg  pg  vss 3f
cw_ng  ng  vss 3f
cw_ns  ns  vss 2f
cw_su  su  vss 2f
cw_cd  cd  vss 2f
cw_cr  cr  vss 3f
cw_pc  pc  vss 2f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f

.ends bias_gen

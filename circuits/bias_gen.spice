* ===========================================================================
* bias_gen.spice  Process-tracking current reference with start-up
* ===========================================================================
.subckt bias_gen vdd vss vbp vbn

* ---------------------------------------------------------------------------
* PTAT core
* ---------------------------------------------------------------------------
* Beta multiplier, K = 4, about 0.8 uA a branch. The NMOS pair runs near
* weak inversion and is matched by area. The PMOS mirrors from pg run in
* strong inversion at L = 20 um, because in weak inversion their VT
* mismatch set most of the output spread. xr1 is two narrow strips in
* parallel to keep the narrow-width corner shift of xr2 and xr3.
xmp1  ng   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=20   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=3 mult=3
xmp2  pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=20   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=3 mult=3
xmn1  ng   ng   vss  vss  sky130_fd_pr__nfet_01v8     w=2.8  l=8.4  ad=0.81 as=0.81 pd=6.18  ps=6.18  m=3 mult=3
xmn2a pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2.8  l=8.4  ad=0.81 as=0.81 pd=6.18  ps=6.18  m=3 mult=3
xmn2b pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2.8  l=8.4  ad=0.81 as=0.81 pd=6.18  ps=6.18  m=3 mult=3
xmn2c pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2.8  l=8.4  ad=0.81 as=0.81 pd=6.18  ps=6.18  m=3 mult=3
xmn2d pg   ng   ns   vss  sky130_fd_pr__nfet_01v8     w=2.8  l=8.4  ad=0.81 as=0.81 pd=6.18  ps=6.18  m=3 mult=3
xr1a  ns   vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=140
xr1b  ns   vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=140

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The long pull-up stack keeps su high, so xms pulls pg down, until the
* core's own diode voltage on ng turns xmsd on. The stack draws about
* 0.15 uA for good. W = 0.55 um because the slow model of W = 0.42 um,
* L = 20 um fails its parameter check. xmsd is W = 4 um because at
* W = 1 um it left su at 0.48 V at ss, 0 C and 1.98 V.
xmsu1 su1  vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20   ad=0.16 as=0.16 pd=1.68  ps=1.68
xmsu2 su2  vss  su1  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20   ad=0.16 as=0.16 pd=1.68  ps=1.68
xmsu3 su3  vss  su2  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20   ad=0.16 as=0.16 pd=1.68  ps=1.68
xmsu4 su   vss  su3  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20   ad=0.16 as=0.16 pd=1.68  ps=1.68
xmsd  su   ng   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xms   pg   su   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Ring replica branch
* ---------------------------------------------------------------------------
* xmf forces the source-gate voltage of the xmc stack across xr2, about
* 3.1 uA into vbn at tt. The stack copies the ring's short LVT PMOS, whose
* source-gate voltage moves about 16% from tt to ss or ff where an
* L = 2 um device moves 11%. Twelve L = 0.35 um segments in series keep that
* short-channel threshold with 23 um2 of gate for matching. xmca biases
* the stack from the core, so no start-up of its own is needed.
xmca  cd   ng   vss  vss  sky130_fd_pr__nfet_01v8     w=2.8  l=8.4  ad=0.81 as=0.81 pd=6.18  ps=6.18  m=3 mult=3
xmc1  cs1  cr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc2  cs2  cr   cs1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc3  cs3  cr   cs2  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc4  cs4  cr   cs3  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc5  cs5  cr   cs4  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc6  cs6  cr   cs5  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc7  cs7  cr   cs6  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc8  cs8  cr   cs7  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc9  cs9  cr   cs8  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc10 cs10 cr   cs9  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc11 cs11 cr   cs10 vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
xmc12 cd   cr   cs11 vdd  sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18  ps=4.18  m=3 mult=3
* Own well on cr, because with the well on vdd the body effect left cd
* near 0.1 V at ss, 0 C and 1.62 V.
xmf   vbn  cd   cr   cr   sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2   vdd  cr   vss       sky130_fd_pr__res_high_po   w=0.35 l=158

* ---------------------------------------------------------------------------
* NMOS branch, subtracted
* ---------------------------------------------------------------------------
* xmnb forces the gate-source voltage of xmna across xr3 and draws that
* current, about 2.6 uA, out of vbn. It falls with temperature and moves
* little with the MOS corner, so taking it away adds a positive slope
* without the full resistor spread that a larger PTAT share would bring.
xmp5  cdn  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=20   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=3 mult=3
xmna  cdn  crn  vss  vss  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb  vbn  cdn  crn  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xr3   crn  vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=193

* ---------------------------------------------------------------------------
* Summing and outputs
* ---------------------------------------------------------------------------
* vbn carries replica + PTAT - NMOS branch, about 2.5 uA at tt. The W of
* xmp7 sets the PTAT weight and so the temperature slope of the output.
* xmn3 and xmn4 run at L = 16 um to stay near strong inversion. xmp4 is
* copied by xmru in trim_source.
xmp7  vbn  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.85 l=20   ad=0.54 as=0.54 pd=4.28  ps=4.28  m=8 mult=8
xmn3  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=16   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=8 mult=8
xmn4  vbp  vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=16   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=8 mult=8
xmp4  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.3  l=8    ad=0.67 as=0.67 pd=5.18  ps=5.18  m=4 mult=4

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_pg  pg  vss 3f
cw_ng  ng  vss 3f
cw_ns  ns  vss 2f
cw_su  su  vss 2f
cw_cd  cd  vss 2f
cw_cr  cr  vss 3f
cw_cdn cdn vss 2f
cw_crn crn vss 3f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f

.ends bias_gen

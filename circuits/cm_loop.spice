* ===========================================================================
* cm_loop.spice  Common-mode loop and bottom sinks of the ring
* ===========================================================================
.subckt cm_loop vdd vss n1 n2 n3 bot vbp sink_ref vip vin coarse4 coarse3
+ coarse2 coarse1 coarse0 cm_sense

* Every resistor is a string of one res_high_po unit, w = 0.35 um and
* l = 150 um (about 150 kOhm), so every weight below is a ratio of unit
* counts. The poly capacitance grows with the length, so a string's own
* delay goes with its length squared, and longer units would slow the loop.

* ---------------------------------------------------------------------------
* Common-mode sense
* ---------------------------------------------------------------------------
* At the ring frequency each branch is already a long RC line, so its load
* on the node hardly depends on its length. It is about 4 fF a node.
xsa1   n1         sa1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xsa2   sa1        sa2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xsa3   sa2        cm_sense   vss sky130_fd_pr__res_high_po w=0.35 l=150
xsb1   n2         sb1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xsb2   sb1        sb2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xsb3   sb2        cm_sense   vss sky130_fd_pr__res_high_po w=0.35 l=150
xsc1   n3         sc1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xsc2   sc1        sc2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xsc3   sc2        cm_sense   vss sky130_fd_pr__res_high_po w=0.35 l=150
xcs    cm_sense   vss        sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---------------------------------------------------------------------------
* Replica stage and reference diode
* ---------------------------------------------------------------------------
* The two sums below hold the ring's node average at
*   (vip + vin)/2 - vdd/2 + V(ref_gate) - 3/8 V(rep_mid) + V(bot)/4.
* A diode-connected ring stage swings about 2.5 times as much over the
* corners as the ring's own span, because its voltage follows the
* thresholds while the ring's follows its charge, so it cannot carry the
* level. The regular-threshold diode carries it, and 3/8 of the replica's
* NMOS voltage, subtracted, sets the corner slope. With a quarter, V(bot)
* sat at 0.118 V at ss_cold against 0.103 V at ff_hot and cost the slow
* corner a tenth of its law; 3/8 puts V(bot) near 0.10 V at both and
* 0.11 V at tt (doc/law.rst, attempt 5).
* quarter-width ring stage, 1.2 uA
xrsrc  rep_top    vbp        vdd     vdd     sky130_fd_pr__pfet_01v8     w=2   l=4    ad=0.58  as=0.58  pd=4.58 ps=4.58
xrp    rep_mid    rep_mid    rep_top rep_top sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrn    rep_mid    rep_mid    vss     vss     sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference diode, 2.5 uA; W = 1.3 um raises the level by the 50 mV that
* the larger replica share takes away (W = 3 um with a quarter)
xgsrc  ref_gate   vbp        vdd     vdd     sky130_fd_pr__pfet_01v8     w=2   l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
xgref  ref_gate   ref_gate   vss     vss     sky130_fd_pr__nfet_01v8     w=1.3 l=2    ad=0.377 as=0.377 pd=3.18 ps=3.18

* ---------------------------------------------------------------------------
* Sense-side sum
* ---------------------------------------------------------------------------
* Weights of 10.5: node average 4, vdd 2, rep_mid 1.5, vss 3. The node
* average reaches sum_sense through the three branches in parallel (one
* unit) and two more units, so cm_sense sits a third of the way towards
* sum_sense, 2 to 27 mV above the node average over the corners. This side
* is the loop path, so its strings are kept short.
xka1   cm_sense   ka1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xka2   ka1        sum_sense  vss sky130_fd_pr__res_high_po w=0.35 l=150
xkd1   vdd        kd1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkd2   kd1        kd2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkd3   kd2        kd3        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkd4   kd3        kd4        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkd5   kd4        kd5        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkd6   kd5        sum_sense  vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm1   rep_mid    km1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm2   km1        km2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm3   km2        km3        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm4   km3        km4        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm5   km4        km5        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm6   km5        km6        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm7   km6        km7        vss sky130_fd_pr__res_high_po w=0.35 l=150
xkm8   km7        sum_sense  vss sky130_fd_pr__res_high_po w=0.35 l=150
xks1   sum_sense  ks1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xks2   ks1        ks2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xks3   ks2        ks3        vss sky130_fd_pr__res_high_po w=0.35 l=150
xks4   ks3        vss        vss sky130_fd_pr__res_high_po w=0.35 l=150

* ---------------------------------------------------------------------------
* Reference-side sum
* ---------------------------------------------------------------------------
* Weights of 10.5: vip 2, vin 2, ref_gate 4, vss 1.5, bot 1, on the same
* total conductance as the sense side, so the ring follows the inputs'
* common mode one for one. The fixed sink's output conductance at
* V(bot) = 0.12 V (15 to 25 uS) opposes the loop, and alone it held the
* ring to a third of an input common-mode step. The bot string feeds a
* quarter of V(bot) into the reference, which cancels most of it.
xrp1   vip        rp1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrp2   rp1        rp2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrp3   rp2        rp3        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrp4   rp3        rp4        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrp5   rp4        rp5        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrp6   rp5        sum_ref    vss sky130_fd_pr__res_high_po w=0.35 l=150
xrn1   vin        rn1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrn2   rn1        rn2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrn3   rn2        rn3        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrn4   rn3        rn4        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrn5   rn4        rn5        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrn6   rn5        sum_ref    vss sky130_fd_pr__res_high_po w=0.35 l=150
xrg1   ref_gate   rg1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrg2   rg1        rg2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrg3   rg2        sum_ref    vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs1   sum_ref    rs1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs2   rs1        rs2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs3   rs2        rs3        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs4   rs3        rs4        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs5   rs4        rs5        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs6   rs5        rs6        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs7   rs6        rs7        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs8   rs7        vss        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb1   bot        rb1        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb2   rb1        rb2        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb3   rb2        rb3        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb4   rb3        rb4        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb5   rb4        rb5        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb6   rb5        rb6        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb7   rb6        rb7        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb8   rb7        rb8        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb9   rb8        rb9        vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb10  rb9        rb10       vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb11  rb10       rb11       vss sky130_fd_pr__res_high_po w=0.35 l=150
xrb12  rb11       sum_ref    vss sky130_fd_pr__res_high_po w=0.35 l=150

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------
* Both input devices work into diodes, and the output diode takes three
* times the difference of their currents on top of a bias, so every node
* is low impedance and the ring's common-mode capacitance is the loop's
* only integrator. A rise of the ring's common mode lowers the sense-side
* current, raises the reference-side current and raises the sink current.
* The pair runs in weak inversion.
xtail  tail       vbp        vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
xins   load_sens  sum_sense  tail    tail    sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xinr   load_ref   sum_ref    tail    tail    sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xlds   load_sens  load_sens  vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=3   ad=0.29 as=0.29 pd=2.58 ps=2.58
xldr   load_ref   load_ref   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=3   ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference side, tripled and turned up
xmr    flip       load_ref   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
xflip  flip       flip       vdd     vdd     sky130_fd_pr__pfet_01v8     w=3 l=3   ad=0.87 as=0.87 pd=6.58 ps=6.58
* bias from three sink cells, so the balance point follows I_main
xbn    bias_p     sink_ref   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
xbp    bias_p     bias_p     vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=3   ad=0.58 as=0.58 pd=4.58 ps=4.58
* tripled difference and bias into the output diode
xfo    drive      flip       vdd     vdd     sky130_fd_pr__pfet_01v8     w=3 l=3   ad=0.87 as=0.87 pd=6.58 ps=6.58
xms    drive      load_sens  vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
xbias  drive      bias_p     vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=3   ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv   drive      drive      vss     vss     sky130_fd_pr__nfet_01v8     w=3 l=1   ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* Steered sink
* ---------------------------------------------------------------------------
* Eight times the output diode, about 17% of the ring current at balance.
* The range is far wider than the 30% the loop needs, because with a
* 0 to 30% range the pair's tanh limits the loop transconductance to about
* 13 uS. L = 1 um keeps the output pole near 10 MHz.
xsteer bot        drive      vss     vss     sky130_fd_pr__nfet_01v8     w=3 l=1   ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8

* ---------------------------------------------------------------------------
* Copy of the trim source
* ---------------------------------------------------------------------------
* One cell is W = 1 um, L = 2 um. The diode has 7 cells at I_main/14, so a
* cell at the 0.10 to 0.12 V that bot leaves it carries about 0.91/100 of
* I_main, in moderate inversion. Two cells copy one coarse LSB (2.1% of
* I_main) at 0.86, and 94 cells copy the main leg, so the fixed sink
* takes about 83% of the top current at every code.
xsrd   sink_ref   sink_ref   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7   mult=7
xmain  bot        sink_ref   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=94  mult=94
xc4    bot        sink_ref   cs4     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32  mult=32
xc3    bot        sink_ref   cs3     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16  mult=16
xc2    bot        sink_ref   cs2     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8   mult=8
xc1    bot        sink_ref   cs1     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4   mult=4
xc0    bot        sink_ref   cs0     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2   mult=2

* ---------------------------------------------------------------------------
* Coarse switches
* ---------------------------------------------------------------------------
* The legs are switched in the source, and each switch is sized to its leg
* current, so every switch drops under 1 mV. Switching the gates dragged
* the bias line at every MSB carry in the first build.
xs4    cs4        coarse4    vss     vss     sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xs3    cs3        coarse3    vss     vss     sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xs2    cs2        coarse2    vss     vss     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xs1    cs1        coarse1    vss     vss     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0    cs0        coarse0    vss     vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends cm_loop

* ===========================================================================
* dayspike_core.spice  Analog core of the ADC macro
* ===========================================================================
.subckt dayspike_core vdd vss vip vin sample ring_clk sign
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0

* ---------------------------------------------------------------------------
* Bias and top source
* ---------------------------------------------------------------------------
xbias vdd vss vbp vbn bias_gen
xtrim vdd vss vbp top sink_ref
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0
+ trim_source

* ---------------------------------------------------------------------------
* Ring and common-mode loop
* ---------------------------------------------------------------------------
xring vdd vss top bot vip vin n1 n2 n3 vco_ring
xcm   vdd vss n1 n2 n3 bot vbp sink_ref vip vin
+ coarse4 coarse3 coarse2 coarse1 coarse0 cm_sense cm_loop

* ---------------------------------------------------------------------------
* Restorer
* ---------------------------------------------------------------------------
* n2 and n3 carry a copy of the restorer's input load, so the three stages
* stay equal and the ring's duty cycle is not skewed.
xrs    vdd vss n1 cm_sense restored restorer_stage
xdum2  vdd vss n2 restorer_dummy
xdum3  vdd vss n3 restorer_dummy
xbuf   vdd vss restored ring_clk restorer_buffer

* ---------------------------------------------------------------------------
* Sign comparator
* ---------------------------------------------------------------------------
* The comparator is clocked by sample inverted, so it decides at the falling
* edge of sample, in the middle of the window, and its output is steady for
* half a window on each side of the capture.
xpsinv sample_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinv sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcmp   vdd vss vip vin sample_n sign sign_comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_vbp      vbp      vss 10f
cw_vbn      vbn      vss 10f
cw_cm_sense cm_sense vss 5f
cw_sink_ref sink_ref vss 5f
cw_restored restored vss 3f
cw_sample_n sample_n vss 4f

.ends dayspike_core

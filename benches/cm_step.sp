Common-mode loop step bench
* ===========================================================================
* cm_step.sp  Common-mode loop response to coarse and fine trim steps
* ===========================================================================

* ===========================================================================
* Stimulus
* ===========================================================================
* Coarse 15 to 16 (all five bits change) at 2 us, fine 16 to 17 at 5 us.

vsupply vdd 0 {vdd}

* inputs at zero, through the source impedance
vsourcep sourcep 0 {vdd/2}
vsourcen sourcen 0 {vdd/2}
rsourcep sourcep vip 1k
rsourcen sourcen vin 1k
cinputp  vip 0 2p
cinputn  vin 0 2p

* trim pins through kit inverters, starting at coarse 15 and fine 16
.param ncoarse=15 nfine=16
.include $ROOT/benches/include/trim_pins.inc

* ===========================================================================
* Bias, top source, ring and loop
* ===========================================================================
xbias vdd 0 vbp vbn bias_gen
xtrim vdd 0 vbp top sink_ref
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0
+ trim_source
xring vdd 0 top bot vip vin n1 n2 n3 vco_ring
xcm   vdd 0 n1 n2 n3 bot vbp sink_ref vip vin
+ coarse4 coarse3 coarse2 coarse1 coarse0 cm_sense cm_loop

* the restorer stage and its dummies load the ring and cm_sense
xrs    vdd 0 n1 cm_sense restored restorer_stage
xdum2  vdd 0 n2 restorer_dummy
xdum3  vdd 0 n3 restorer_dummy
xbuf   vdd 0 restored ring_clk restorer_buffer

cw_vbp      vbp      0 10f
cw_vbn      vbn      0 10f
cw_cm_sense cm_sense 0 5f
cw_sink_ref sink_ref 0 5f
cw_restored restored 0 3f
cw_ring_clk ring_clk 0 10f

* ===========================================================================
* Common-mode probe
* ===========================================================================
* The node average goes through three 40 ns poles, which take out the
* ripple at the ring frequency and add about 120 ns of delay.
bprobe  probe  0 v = (v(n1) + v(n2) + v(n3))/3
rprobe1 probe  probe1 20k
cprobe1 probe1 0 2p
rprobe2 probe1 probe2 20k
cprobe2 probe2 0 2p
rprobe3 probe2 ringcm 20k
cprobe3 ringcm 0 2p

* kick the ring out of its metastable point
.ic v(n1)=0.12 v(n2)=0.85 v(n3)=0.12

* ===========================================================================
* Figures
* ===========================================================================
* The coarse carry changes the top current by about 1.5%, and the sink copy
* follows it, so the common mode moves by a few millivolts only. Overshoot
* and the 1% settling band are therefore taken against a 100 mV scale, or
* against the step where that is larger. 100 mV of common mode moves the
* law by about 1.2 points, and the proportional loop already leaves some
* 20 mV of code-dependent error. overshoot_pct takes the larger of the
* excursion past the final value and any excursion against the step, past
* the starting value, so that a switching glitch counts as well. A code
* step is a disturbance to the loop, whose reference does not move, so the
* peak distance from the starting value counts too, against the 100 mV
* scale: a loop that lets the common mode run off after the step has no
* overshoot past its own final value, but it does not hold.
.control
set num_threads=1
option nopage
save ringcm
stop when time = 2u
stop when time = 5u
tran 0.2n 7.5u 0 0.2n

* the code steps, each pin source taking the inverted level
alter vcoarse4 dc = 0
let level = @vsupply[dc]
foreach bit 0 1 2 3
  alter vcoarse$bit dc = $&level
end
resume
alter vfine16 dc = 0
resume

* the stimulus times again, as control vectors
let tc = 2e-6
let tf = 5e-6
let te = 7.5e-6
meas tran cm_start  avg v(ringcm) from=1.5u to=2u
meas tran cm_coarse avg v(ringcm) from=4.5u to=5u
meas tran cm_fine   avg v(ringcm) from=7u   to=7.5u

let step_coarse  = cm_coarse - cm_start
let scale_coarse = max(0.1, abs(step_coarse))
let scale_fine   = max(0.1, abs(cm_fine - cm_coarse))
let cm = v(ringcm)
let after = (time gt tc) and (time lt tf)
let direction = step_coarse/(abs(step_coarse) + 1e-12)
let past_final = vecmax(after*(cm - cm_coarse)*direction)
let against_step = vecmax(after*(cm_start - cm)*direction)
let deviation = vecmax(after*abs(cm - cm_start))
let overshoot_pct = 100*max(max(0, max(past_final, against_step))/scale_coarse, deviation/0.1)

let outside = (time gt tc) and (time lt tf) and (abs(cm - cm_coarse) gt 0.01*scale_coarse)
let settle_coarse_us = 1e6*max(0, vecmax(time*outside) - tc)
let outside_fine = (time gt tf) and (time lt te) and (abs(cm - cm_fine) gt 0.01*scale_fine)
let settle_fine_us = 1e6*max(0, vecmax(time*outside_fine) - tf)
print overshoot_pct settle_coarse_us settle_fine_us
.endc
.end

Common-mode loop on ideal bias and top current
* ===========================================================================
* cm_loop_ideal.sp  Common-mode loop on ideal bias and top current
* ===========================================================================
* Run from benches/blocks. The corner is the .lib section, .temp and vdd.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../circuits/vco_ring.spice
.include ../../circuits/cm_loop.spice

* ===========================================================================
* Supplies and bias
* ===========================================================================
.param vdd=1.8 imain=24u
vdd vdd 0 {vdd}
vss vss 0 0
ibn vdd vbn 2.5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ===========================================================================
* Inputs and trim
* ===========================================================================
vcm  cm 0 {vdd/2}
rip  cm vip 1k
cip  vip 0 2p
rin  cm vin 1k
cin  vin 0 2p

* coarse 15 to 16 at 3 us, fine 16 to 17 at 6 us on the top current
itop vdd top pwl(0 {imain*(1+0.015*15+0.0008*16)} 3u {imain*(1+0.015*15+0.0008*16)}
+ 3.001u {imain*(1+0.015*16+0.0008*16)} 6u {imain*(1+0.015*16+0.0008*16)}
+ 6.001u {imain*(1+0.015*16+0.0008*17)})
vc4 coarse4 0 pwl(0 0 3u 0 3.001u {vdd})
vc3 coarse3 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vc2 coarse2 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vc1 coarse1 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vc0 coarse0 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)

* ===========================================================================
* Ring and loop
* ===========================================================================
xring vdd vss top bot vip vin n1 n2 n3 vco_ring
xcm vdd vss n1 n2 n3 bot vbn vip vin coarse4 coarse3 coarse2 coarse1 coarse0
+ cm_sense cm_loop

* node average through three 40 ns poles, as in cm_step
bprobe  probe  0 v = (v(n1) + v(n2) + v(n3))/3
rprobe1 probe  probe1 20k
cprobe1 probe1 0 2p
rprobe2 probe1 probe2 20k
cprobe2 probe2 0 2p
rprobe3 probe2 ringcm 20k
cprobe3 ringcm 0 2p

.control
set num_threads=1
option nopage
save ringcm top bot cm_sense n1 xcm.steer xcm.vcm_ref
+ @m.xcm.xsteer.msky130_fd_pr__nfet_01v8[id] @m.xcm.xmain.msky130_fd_pr__nfet_01v8[id]
+ @r.xcm.xrs1a.rhead[i] vdd#branch
tran 0.1n 9u 0 0.1n
meas tran vtop   avg v(top)      from=2.5u to=3u
meas tran vbot   avg v(bot)      from=2.5u to=3u
meas tran vref   avg v(xcm.vcm_ref) from=2.5u to=3u
meas tran isteer avg @m.xcm.xsteer.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
meas tran imain  avg @m.xcm.xmain.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
meas tran isupply avg vdd#branch from=2.5u to=3u
let sense_abs = abs(@r.xcm.xrs1a.rhead[i])
meas tran isense avg sense_abs from=2.5u to=3u
meas tran tr1 when v(n1)=0.8 rise=40
meas tran tr2 when v(n1)=0.8 rise=140
let f_mhz = 100/(tr2-tr1)/1e6
print f_mhz

let tc = 3e-6
let tf = 6e-6
let te = 9e-6
meas tran cm_start  avg v(ringcm) from=2.5u to=3u
meas tran cm_coarse avg v(ringcm) from=5.5u to=6u
meas tran cm_fine   avg v(ringcm) from=8.5u to=9u
let step_coarse  = cm_coarse - cm_start
let scale_coarse = max(0.1, abs(step_coarse))
let scale_fine   = max(0.1, abs(cm_fine - cm_coarse))
let cm = v(ringcm)
let after = (time gt tc) and (time lt tf)
let direction = step_coarse/(abs(step_coarse) + 1e-12)
let past_final = vecmax(after*(cm - cm_coarse)*direction)
let against_step = vecmax(after*(cm_start - cm)*direction)
let overshoot_pct = 100*max(0, max(past_final, against_step))/scale_coarse
let outside = (time gt tc) and (time lt tf) and (abs(cm - cm_coarse) gt 0.01*scale_coarse)
let settle_coarse_us = 1e6*max(0, vecmax(time*outside) - tc)
let outside_fine = (time gt tf) and (time lt te) and (abs(cm - cm_fine) gt 0.01*scale_fine)
let settle_fine_us = 1e6*max(0, vecmax(time*outside_fine) - tf)

* signed extremes after the coarse step, relative to the final value
let excursion = after*(cm - cm_coarse)
let peak_up_mv = 1000*vecmax(excursion)
let peak_down_mv = 1000*vecmin(excursion)
print overshoot_pct settle_coarse_us settle_fine_us peak_up_mv peak_down_mv
.endc
.end

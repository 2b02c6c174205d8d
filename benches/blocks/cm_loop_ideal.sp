Common-mode loop on ideal bias and top current
* ===========================================================================
* cm_loop_ideal.sp  Common-mode loop on ideal bias and top current
* ===========================================================================
* Run from benches/blocks after replacing @HEADER@ with one of the corner
* headers (tt.lib, ss_cold.lib or ff_hot.lib), which set .temp and vdd.

.include @HEADER@
.include ../../circuits/vco_ring.spice
.include ../../circuits/cm_loop.spice

* ===========================================================================
* Corner settings
* ===========================================================================
* I_main puts the ring near 64 MHz at coarse 15, fine 16. iscale and dcm
* are stepped in the control section.
.param imain_corner = {vdd < 1.7 ? 22.4u : (vdd > 1.9 ? 18.8u : 20.8u)}
.param iscale=1 dcm=0
.param imain = {imain_corner*iscale}
.param itop_ref = {imain*1.24/(1 - 0.0096)}
.param itop_a = {imain*(1 + 0.015*15) + 16*0.0006*itop_ref}
.param itop_b = {imain*(1 + 0.015*16) + 16*0.0006*itop_ref}
.param itop_c = {imain*(1 + 0.015*16) + 17*0.0006*itop_ref}

* ===========================================================================
* Supplies and bias
* ===========================================================================
vdd      vdd      0    {vdd}
vloop    vdd      vdd_loop 0
ibp      vbp      0    2.5u
xbp      vbp      vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
isink    vdd      sink_ref {imain/20}

* ===========================================================================
* Inputs and trim
* ===========================================================================
vcm      cm       0    {vdd/2 + dcm}
rip      cm       vip  1k
cip      vip      0    2p
rin      cm       vin  1k
cin      vin      0    2p

* coarse 15 to 16 at 3 us, fine 16 to 17 at 6 us
itop     vdd      top  pwl(0 {itop_a} 3u {itop_a} 3.001u {itop_b} 6u {itop_b} 6.001u {itop_c})
vc4      coarse4  0    pwl(0 0      3u 0      3.001u {vdd})
vc3      coarse3  0    pwl(0 {vdd}  3u {vdd}  3.001u 0)
vc2      coarse2  0    pwl(0 {vdd}  3u {vdd}  3.001u 0)
vc1      coarse1  0    pwl(0 {vdd}  3u {vdd}  3.001u 0)
vc0      coarse0  0    pwl(0 {vdd}  3u {vdd}  3.001u 0)

* ===========================================================================
* Ring and loop
* ===========================================================================
xring vdd 0 top bot vip vin n1 n2 n3 vco_ring
xcm   vdd_loop 0 n1 n2 n3 bot vbp sink_ref vip vin
+ coarse4 coarse3 coarse2 coarse1 coarse0 cm_sense cm_loop

* restorer stage and dummies
cload1 n1 0 8f
cload2 n2 0 8f
cload3 n3 0 8f

* node average through three 40 ns poles, as in cm_step
bprobe  probe  0 v = (v(n1) + v(n2) + v(n3))/3
rprobe1 probe  probe1 20k
cprobe1 probe1 0 2p
rprobe2 probe1 probe2 20k
cprobe2 probe2 0 2p
rprobe3 probe2 ringcm 20k
cprobe3 ringcm 0 2p

* the reference the loop holds the node average to
bref    vcm_ref 0 v = (v(vip) + v(vin))/2 - v(vdd)/2 + v(xcm.ref_gate) - v(xcm.rep_mid)/4 + v(bot)/4

.ic v(n1)=0.2 v(n2)=1.4 v(n3)=0.2 v(top)=0.85 v(bot)=0.12 v(cm_sense)=0.53

* ===========================================================================
* Figures
* ===========================================================================
* Overshoot and the 1% band are taken against a 100 mV scale, or against
* the step where that is larger, as in cm_step.
.control
set num_threads=1
option nopage
save top bot ringcm cm_sense vcm_ref n1 vdd#branch vloop#branch
+ xcm.sum_sense xcm.sum_ref xcm.tail xcm.ref_gate xcm.rep_mid
+ @m.xcm.xsteer.msky130_fd_pr__nfet_01v8[id]
+ @m.xcm.xtail.msky130_fd_pr__pfet_01v8[id]
+ @m.xcm.xrsrc.msky130_fd_pr__pfet_01v8[id]
+ @m.xcm.xgsrc.msky130_fd_pr__pfet_01v8[id]
+ @m.xcm.xflip.msky130_fd_pr__pfet_01v8[id] @m.xcm.xfo.msky130_fd_pr__pfet_01v8[id]
+ @m.xcm.xbias.msky130_fd_pr__pfet_01v8[id] @m.xcm.xbp.msky130_fd_pr__pfet_01v8[id]
+ @r.xcm.xsa1.rhead[i] @r.xcm.xsb1.rhead[i] @r.xcm.xsc1.rhead[i]
+ @r.xcm.xka1.rhead[i] @itop[current]
tran 0.1n 9u 0 0.1n

* operating point before the coarse step
meas tran tr1 when v(n1)=0.5 rise=80
meas tran tr2 when v(n1)=0.5 rise=180
let f_mhz = 100/(tr2 - tr1)/1e6
meas tran vtop     avg v(top)       from=2.5u to=3u
meas tran vbot     avg v(bot)       from=2.5u to=3u
meas tran vsense   avg v(cm_sense)  from=2.5u to=3u
meas tran vring    avg v(ringcm)    from=2.5u to=3u
meas tran vref     avg v(vcm_ref)   from=2.5u to=3u
meas tran vsum_s   avg v(xcm.sum_sense) from=2.5u to=3u
meas tran vsum_r   avg v(xcm.sum_ref)   from=2.5u to=3u
meas tran vtail    avg v(xcm.tail)  from=2.5u to=3u
meas tran isteer   avg @m.xcm.xsteer.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
meas tran itail    avg @m.xcm.xtail.msky130_fd_pr__pfet_01v8[id]  from=2.5u to=3u
meas tran iflip    avg @m.xcm.xflip.msky130_fd_pr__pfet_01v8[id]  from=2.5u to=3u
meas tran ifo      avg @m.xcm.xfo.msky130_fd_pr__pfet_01v8[id]    from=2.5u to=3u
meas tran ibias    avg @m.xcm.xbias.msky130_fd_pr__pfet_01v8[id]  from=2.5u to=3u
meas tran ibp      avg @m.xcm.xbp.msky130_fd_pr__pfet_01v8[id]    from=2.5u to=3u
meas tran irep     avg @m.xcm.xrsrc.msky130_fd_pr__pfet_01v8[id]  from=2.5u to=3u
meas tran igate    avg @m.xcm.xgsrc.msky130_fd_pr__pfet_01v8[id]  from=2.5u to=3u
meas tran iloop    avg vloop#branch from=2.5u to=3u
let sense_abs = abs(@r.xcm.xsa1.rhead[i]) + abs(@r.xcm.xsb1.rhead[i]) + abs(@r.xcm.xsc1.rhead[i])
let sense_dc  = @r.xcm.xsa1.rhead[i] + @r.xcm.xsb1.rhead[i] + @r.xcm.xsc1.rhead[i]
meas tran isense_abs avg sense_abs from=2.5u to=3u
meas tran isense_dc  avg sense_dc  from=2.5u to=3u
meas tran itop_avg avg @itop[current] from=2.5u to=3u
let steer_pct = 100*isteer/itop_avg
let sense_minus_ref_mv = 1000*(vsense - vref)
let ring_minus_ref_mv = 1000*(vring - vref)
let sum_diff_mv = 1000*(vsum_s - vsum_r)
let ota_ua = 1e6*(itail + iflip + ifo + ibias + ibp)
let replica_ua = 1e6*(irep + igate)
let divider_ua = 1e6*iloop - ota_ua - replica_ua
print f_mhz vtop vbot vsense vring vref sense_minus_ref_mv ring_minus_ref_mv sum_diff_mv vtail
print itop_avg isteer steer_pct isense_abs isense_dc ota_ua replica_ua divider_ua
print v(xcm.ref_gate)[0] v(xcm.rep_mid)[0]

* step response of the node average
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
let after_fine = (time gt tf) and (time lt te)
let step_fine = cm_fine - cm_coarse
let direction_fine = step_fine/(abs(step_fine) + 1e-12)
let past_fine = vecmax(after_fine*(cm - cm_fine)*direction_fine)
let against_fine = vecmax(after_fine*(cm_coarse - cm)*direction_fine)
let overshoot_fine_pct = 100*max(0, max(past_fine, against_fine))/scale_fine
let outside_fine = after_fine and (abs(cm - cm_fine) gt 0.01*scale_fine)
let settle_fine_us = 1e6*max(0, vecmax(time*outside_fine) - tf)
let excursion = after*(cm - cm_coarse)
let peak_up_mv = 1000*vecmax(excursion)
let peak_down_mv = 1000*vecmin(excursion)
let step_coarse_mv = 1000*step_coarse
let step_fine_mv = 1000*step_fine
print overshoot_pct settle_coarse_us overshoot_fine_pct settle_fine_us
print step_coarse_mv step_fine_mv peak_up_mv peak_down_mv

* inputs' common mode 50 mV up and down
set bot_mid = "$&vbot"
set sense_mid = "$&vsense"
foreach shift 0.05 -0.05
  alterparam dcm = $shift
  reset
  save bot cm_sense
  tran 0.1n 3u 0 0.1n
  meas tran vbot_shift   avg v(bot)      from=2.5u to=3u
  meas tran vsense_shift avg v(cm_sense) from=2.5u to=3u
  let bot_move_mv = 1000*(vbot_shift - $bot_mid)
  let sense_move_mv = 1000*(vsense_shift - $sense_mid)
  echo "input common mode shift $shift V"
  print bot_move_mv sense_move_mv
end
alterparam dcm = 0

* I_main 15% low and high
foreach factor 0.85 1.15
  alterparam iscale = $factor
  reset
  save bot ringcm @m.xcm.xsteer.msky130_fd_pr__nfet_01v8[id] @itop[current]
  tran 0.1n 3u 0 0.1n
  meas tran vbot_scaled   avg v(bot)    from=2.5u to=3u
  meas tran vring_scaled  avg v(ringcm) from=2.5u to=3u
  meas tran isteer_scaled avg @m.xcm.xsteer.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
  meas tran itop_scaled   avg @itop[current] from=2.5u to=3u
  let steer_scaled_pct = 100*isteer_scaled/itop_scaled
  echo "I_main factor $factor"
  print vbot_scaled vring_scaled steer_scaled_pct
end
.endc
.end

trim_source_step  Settling of the top current after start-up and an MSB step
* ===========================================================================
* trim_source_step.sp  Top current settling after start-up and a code step
* ===========================================================================
.include @HEADER@
.include ../../circuits/bias_gen.spice
.include ../../circuits/trim_source.spice

* ---------------------------------------------------------------------------
* Supplies and loads
* ---------------------------------------------------------------------------
* The supply ramps in 0.2 us, and top is held at the ring's running level
* through 1 kOhm, so it moves about 0.3 mV a coarse step.
.param vtop_run = {vdd < 1.7 ? 0.96 : (vdd > 1.9 ? 0.77 : 0.88)}
.param tstep = 6u
vdd   vdd      0 pwl(0 0 0.2u {vdd})
vtop  topr     0 {vtop_run}
rtop  top      topr 1k
vsink sink_ref 0 0.55
xbias vdd 0 vbp vbn bias_gen

* ---------------------------------------------------------------------------
* Trim pins
* ---------------------------------------------------------------------------
* Coarse 15 to 16 at tstep with 1 ns edges, fine held at 16.
vc4  coarse4 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
vc3  coarse3 0 pwl(0 0 0.2u {vdd} {tstep} {vdd} {tstep+1n} 0)
vc2  coarse2 0 pwl(0 0 0.2u {vdd} {tstep} {vdd} {tstep+1n} 0)
vc1  coarse1 0 pwl(0 0 0.2u {vdd} {tstep} {vdd} {tstep+1n} 0)
vc0  coarse0 0 pwl(0 0 0.2u {vdd} {tstep} {vdd} {tstep+1n} 0)
vf31 fine31 0 0
vf30 fine30 0 0
vf29 fine29 0 0
vf28 fine28 0 0
vf27 fine27 0 0
vf26 fine26 0 0
vf25 fine25 0 0
vf24 fine24 0 0
vf23 fine23 0 0
vf22 fine22 0 0
vf21 fine21 0 0
vf20 fine20 0 0
vf19 fine19 0 0
vf18 fine18 0 0
vf17 fine17 0 0
vf16 fine16 0 0
vf15 fine15 0 pwl(0 0 0.2u {vdd})
vf14 fine14 0 pwl(0 0 0.2u {vdd})
vf13 fine13 0 pwl(0 0 0.2u {vdd})
vf12 fine12 0 pwl(0 0 0.2u {vdd})
vf11 fine11 0 pwl(0 0 0.2u {vdd})
vf10 fine10 0 pwl(0 0 0.2u {vdd})
vf9 fine9 0 pwl(0 0 0.2u {vdd})
vf8 fine8 0 pwl(0 0 0.2u {vdd})
vf7 fine7 0 pwl(0 0 0.2u {vdd})
vf6 fine6 0 pwl(0 0 0.2u {vdd})
vf5 fine5 0 pwl(0 0 0.2u {vdd})
vf4 fine4 0 pwl(0 0 0.2u {vdd})
vf3 fine3 0 pwl(0 0 0.2u {vdd})
vf2 fine2 0 pwl(0 0 0.2u {vdd})
vf1 fine1 0 pwl(0 0 0.2u {vdd})
vf0 fine0 0 pwl(0 0 0.2u {vdd})

xdut vdd 0 vbp top sink_ref coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim_source

.control
set num_threads=1
option nopage
* The default reltol of 1e-3 leaves a false tail of about 0.2% in i(vtop),
* wider than the band, so the tolerances are tightened.
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran 2n 12u 0 5n
let itop = i(vtop)*1e6

* ---------------------------------------------------------------------------
* Settling
* ---------------------------------------------------------------------------
* The band is half a fine unit (0.03% of I_top). Each settling time is the
* last exit from the band around the value at the end of its interval.
meas tran i_before avg itop from=5.5u to=6u
meas tran i_after avg itop from=11.5u to=12u
let band = 0.0003*i_after
let err_start = abs(itop - i_before) - band
let err_step = abs(itop - i_after) - band
meas tran t_start when err_start=0 fall=last from=0 to=6u
meas tran t_step when err_step=0 fall=last from=6u to=12u
let startup_us = t_start*1e6
let step_settle_us = (t_step - 6u)*1e6
let step_ua = i_after - i_before
echo "itop_c15_f16_ua = $&i_before"
echo "itop_c16_f16_ua = $&i_after"
echo "msb_step_ua = $&step_ua"
echo "startup_us = $&startup_us"
echo "step_settle_us = $&step_settle_us"
* The peak is the MSB drain's charge, dumped into top within a few ns.
meas tran i_peak max itop from=6u to=7u
meas tran i_dip min itop from=6u to=7u
let over_pct = (i_peak - i_after)/i_after*100
let under_pct = (i_dip - i_after)/i_after*100
echo "step_peak_pct = $&over_pct"
echo "step_dip_pct = $&under_pct"
let excess = itop - i_after
meas tran q_excess integ excess from=6u to=7u
let q_fc = q_excess*1e-6*1e15
echo "step_charge_fc = $&q_fc"
.endc
.end

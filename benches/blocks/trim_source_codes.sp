trim_source_codes  I_top of trim_source at selected trim codes
* ===========================================================================
* trim_source_codes.sp  Trim source output current versus code
* ===========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias_gen.spice
.include ../../circuits/trim_source.spice

.param vsupply=1.8 coarse=16 fine=16
vdd  vdd 0 {vsupply}
vtop top 0 1.45
xbias vdd 0 vbp vbn bias_gen

* ---------------------------------------------------------------------------
* Trim pins
* ---------------------------------------------------------------------------
vc4  coarse4 0 {vsupply*(floor(coarse/16) - 2*floor(coarse/32))}
vc3  coarse3 0 {vsupply*(floor(coarse/8) - 2*floor(coarse/16))}
vc2  coarse2 0 {vsupply*(floor(coarse/4) - 2*floor(coarse/8))}
vc1  coarse1 0 {vsupply*(floor(coarse/2) - 2*floor(coarse/4))}
vc0  coarse0 0 {vsupply*(floor(coarse/1) - 2*floor(coarse/2))}
vf31 fine31 0 {fine > 31 ? vsupply : 0}
vf30 fine30 0 {fine > 30 ? vsupply : 0}
vf29 fine29 0 {fine > 29 ? vsupply : 0}
vf28 fine28 0 {fine > 28 ? vsupply : 0}
vf27 fine27 0 {fine > 27 ? vsupply : 0}
vf26 fine26 0 {fine > 26 ? vsupply : 0}
vf25 fine25 0 {fine > 25 ? vsupply : 0}
vf24 fine24 0 {fine > 24 ? vsupply : 0}
vf23 fine23 0 {fine > 23 ? vsupply : 0}
vf22 fine22 0 {fine > 22 ? vsupply : 0}
vf21 fine21 0 {fine > 21 ? vsupply : 0}
vf20 fine20 0 {fine > 20 ? vsupply : 0}
vf19 fine19 0 {fine > 19 ? vsupply : 0}
vf18 fine18 0 {fine > 18 ? vsupply : 0}
vf17 fine17 0 {fine > 17 ? vsupply : 0}
vf16 fine16 0 {fine > 16 ? vsupply : 0}
vf15 fine15 0 {fine > 15 ? vsupply : 0}
vf14 fine14 0 {fine > 14 ? vsupply : 0}
vf13 fine13 0 {fine > 13 ? vsupply : 0}
vf12 fine12 0 {fine > 12 ? vsupply : 0}
vf11 fine11 0 {fine > 11 ? vsupply : 0}
vf10 fine10 0 {fine > 10 ? vsupply : 0}
vf9  fine9  0 {fine > 9 ? vsupply : 0}
vf8  fine8  0 {fine > 8 ? vsupply : 0}
vf7  fine7  0 {fine > 7 ? vsupply : 0}
vf6  fine6  0 {fine > 6 ? vsupply : 0}
vf5  fine5  0 {fine > 5 ? vsupply : 0}
vf4  fine4  0 {fine > 4 ? vsupply : 0}
vf3  fine3  0 {fine > 3 ? vsupply : 0}
vf2  fine2  0 {fine > 2 ? vsupply : 0}
vf1  fine1  0 {fine > 1 ? vsupply : 0}
vf0  fine0  0 {fine > 0 ? vsupply : 0}

xdut vdd 0 vbp top coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim_source

.control
set num_threads=1
option nopage

* coarse codes at fine 0, then fine counts at coarse 16
alterparam coarse = 0
alterparam fine = 0
reset
op
let itop = i(vtop)*1e6
echo "itop_c0_f0_ua = $&itop"
set c0f0 = $&itop

alterparam coarse = 1
alterparam fine = 0
reset
op
let itop = i(vtop)*1e6
echo "itop_c1_f0_ua = $&itop"
set c1f0 = $&itop

alterparam coarse = 15
alterparam fine = 0
reset
op
let itop = i(vtop)*1e6
echo "itop_c15_f0_ua = $&itop"
set c15f0 = $&itop

alterparam coarse = 16
alterparam fine = 0
reset
op
let itop = i(vtop)*1e6
echo "itop_c16_f0_ua = $&itop"
set c16f0 = $&itop

alterparam coarse = 31
alterparam fine = 0
reset
op
let itop = i(vtop)*1e6
echo "itop_c31_f0_ua = $&itop"
set c31f0 = $&itop

alterparam coarse = 16
alterparam fine = 1
reset
op
let itop = i(vtop)*1e6
echo "itop_c16_f1_ua = $&itop"
set c16f1 = $&itop

alterparam coarse = 16
alterparam fine = 16
reset
op
let itop = i(vtop)*1e6
echo "itop_c16_f16_ua = $&itop"
set c16f16 = $&itop

alterparam coarse = 16
alterparam fine = 32
reset
op
let itop = i(vtop)*1e6
echo "itop_c16_f32_ua = $&itop"
set c16f32 = $&itop

* step sizes relative to the main leg at coarse 0, fine 0
let main = $c0f0
let coarse_lsb_pct = ($c1f0 - $c0f0)/main*100
let coarse_msb_pct = ($c16f0 - $c15f0)/main*100
let coarse_step_avg_pct = ($c31f0 - $c0f0)/31/main*100
let fine_lsb_pct = ($c16f1 - $c16f0)/main*100
let fine_step_avg_pct = ($c16f32 - $c16f0)/32/main*100
let fine_range_pct = ($c16f32 - $c16f0)/main*100
echo "coarse_lsb_pct = $&coarse_lsb_pct"
echo "coarse_msb_step_pct = $&coarse_msb_pct"
echo "coarse_step_avg_pct = $&coarse_step_avg_pct"
echo "fine_lsb_pct = $&fine_lsb_pct"
echo "fine_step_avg_pct = $&fine_step_avg_pct"
echo "fine_range_pct = $&fine_range_pct"
.endc
.end

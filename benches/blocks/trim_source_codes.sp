trim_source_codes  Trim source output current versus code
* ===========================================================================
* trim_source_codes.sp  Trim source output current versus code
* ===========================================================================
.include @HEADER@
.include ../../circuits/bias_gen.spice
.include ../../circuits/trim_source.spice

* ---------------------------------------------------------------------------
* Supplies and loads
* ---------------------------------------------------------------------------
* V(top) is the ring's level at 64 MHz, picked by the header's supply
* (0.96 V at 1.62 V, 0.77 V at 1.98 V, else 0.88 V).
.param vtop_run = {vdd < 1.7 ? 0.96 : (vdd > 1.9 ? 0.77 : 0.88)}
vdd   vdd      0 {vdd}
vtop  top      0 {vtop_run}
vsink sink_ref 0 0.55
xbias vdd 0 vbp vbn bias_gen

* ---------------------------------------------------------------------------
* Trim pins
* ---------------------------------------------------------------------------
vc4  coarse4 0 0
vc3  coarse3 0 0
vc2  coarse2 0 0
vc1  coarse1 0 0
vc0  coarse0 0 0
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
vf15 fine15 0 0
vf14 fine14 0 0
vf13 fine13 0 0
vf12 fine12 0 0
vf11 fine11 0 0
vf10 fine10 0 0
vf9  fine9  0 0
vf8  fine8  0 0
vf7  fine7  0 0
vf6  fine6  0 0
vf5  fine5  0 0
vf4  fine4  0 0
vf3  fine3  0 0
vf2  fine2  0 0
vf1  fine1  0 0
vf0  fine0  0 0

xdut vdd 0 vbp top sink_ref coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim_source

.control
set num_threads=1
option nopage
op
let s = v(vdd)
set supply = $&s
let s = v(top)
set vrun = $&s

* ---------------------------------------------------------------------------
* Coarse sweep at fine 0
* ---------------------------------------------------------------------------
* Each op opens a new plot, so readings are kept in shell variables.
alter vc4 dc = $supply
alter vc3 dc = $supply
alter vc2 dc = $supply
alter vc1 dc = $supply
alter vc0 dc = $supply
op
let itop = i(vtop)*1e6
set i_c31f0 = $&itop
let c = 0
while c < 32
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alter vc4 dc = $supply * $&b4
  alter vc3 dc = $supply * $&b3
  alter vc2 dc = $supply * $&b2
  alter vc1 dc = $supply * $&b1
  alter vc0 dc = $supply * $&b0
  op
  let itop = i(vtop)*1e6
  if c = 0
    set i_c0f0 = $&itop
    let lsb = ($i_c31f0 - itop)/31
    set lsb = $&lsb
  else
    let dnl = (itop - $i_prev)/$lsb - 1
    echo "dnl_coarse_$&c = $&dnl"
  end
  set i_prev = $&itop
  let c = c + 1
end
let lsb_pct = $lsb/$i_c0f0*100
echo "itop_c0_f0_ua = $i_c0f0"
echo "coarse_lsb_ua = $lsb"
echo "coarse_lsb_pct_of_main = $&lsb_pct"

* ---------------------------------------------------------------------------
* Listed codes
* ---------------------------------------------------------------------------
* fine counts up the thermometer from fine0.
alter vc4 dc = $supply
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let itop = i(vtop)*1e6
echo "itop_c16_f0_ua = $&itop"
set i_c16f0 = $&itop
alter vf0 dc = $supply
op
let unit = (i(vtop)*1e6 - $i_c16f0)*1000
echo "fine0_unit_na = $&unit"
let k = 1
while k < 16
  alter vf$&k dc = $supply
  let k = k + 1
end
op
let itop = i(vtop)*1e6
let isink = i(vsink)*1e6
echo "itop_c16_f16_ua = $&itop"
echo "sink_ref_ua = $&isink"
set i_c16f16 = $&itop
let unit_pct = (itop - $i_c16f0)/16/itop*100
echo "fine_unit_avg_pct = $&unit_pct"

alter vtop dc = 0.75
op
let itop = i(vtop)*1e6
echo "itop_c16_f16_top_0v75_ua = $&itop"
set i_low = $&itop
alter vtop dc = 1.0
op
let itop = i(vtop)*1e6
echo "itop_c16_f16_top_1v0_ua = $&itop"
let change = (itop - $i_low)/$i_c16f16*100
echo "itop_change_0v75_to_1v0_pct = $&change"
alter vtop dc = $vrun

let k = 16
while k < 31
  alter vf$&k dc = $supply
  let k = k + 1
end
op
let itop = i(vtop)*1e6
echo "itop_c16_f31_ua = $&itop"
let span = (itop - $i_c16f0)/$lsb
echo "fine_31_units_over_lsb = $&span"

alter vc3 dc = $supply
alter vc2 dc = $supply
alter vc1 dc = $supply
alter vc0 dc = $supply
op
let itop = i(vtop)*1e6
echo "itop_c31_f31_ua = $&itop"
let other = -i(vdd)*1e6 - i(vtop)*1e6 - i(vsink)*1e6
echo "bias_and_reference_ua = $&other"
.endc
.end

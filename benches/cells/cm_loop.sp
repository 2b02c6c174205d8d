Common-mode loop current into bot against the ring level
* ===========================================================================
* cm_loop.sp  Loop transconductance at balance, code 18
* ===========================================================================
* The balance is the ring level at which the current into bot equals the
* ring's top current at code 18, 1.24 I_main (1 + 0.015*18).

* ===========================================================================
* Supplies and bias
* ===========================================================================
vdd      vdd      0        {vdd}
ibp      vbp      0        2.5u
xbp      vbp      vbp      vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbot     bot      0        0.12

* I_main follows the temperature through B sources, because .param cannot
* read temper. The node imain carries the current as a voltage.
bimain   imain    0        v = temper < 13.5 ? 22.4u : (temper > 48.5 ? 18.8u : 20.8u)
bsink    vdd      sink_ref i = v(imain)/20
btop     top_ref  0        v = 1.24*v(imain)*(1 + 0.015*18)

* ===========================================================================
* Inputs and code 18
* ===========================================================================
vring    ring     0        0.5
vip      vip      0        {vdd/2}
vin      vin      0        {vdd/2}
vc4      coarse4  0        {vdd}
vc3      coarse3  0        0
vc2      coarse2  0        0
vc1      coarse1  0        {vdd}
vc0      coarse0  0        0

xloop    vdd 0 ring ring ring bot vbp sink_ref vip vin
+        coarse4 coarse3 coarse2 coarse1 coarse0 cm_sense cm_loop

* ===========================================================================
* Figures
* ===========================================================================
.control
set num_threads=1
option nopage
dc vring 0.2 1.2 1m
let ibot = -i(vbot)
let excess = ibot - v(top_ref)
let slope = deriv(ibot)
meas dc balance_v when excess=0
meas dc slope_at find slope when excess=0
let gm = 1e6*slope_at
echo "balance_v = $&balance_v"
echo "gm_us = $&gm"
.endc
.end

bias_gen_startup  Start-up of bias_gen after a supply ramp
* ===========================================================================
* bias_gen_startup.sp  Start-up of bias_gen after a supply ramp
* ===========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias_gen.spice

.param vsupply=1.8
vdd  vdd 0 pwl(0 0 10u {vsupply})
xdut vdd 0 vbp vbn bias_gen

* ---------------------------------------------------------------------------
* Unit PMOS leg
* ---------------------------------------------------------------------------
* Loaded with the trim source's gate area (about 40 unit gates) on vbp.
vleg  leg 0 1.2
xleg  leg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

.save i(vleg) v(vbp) v(vbn) v(xdut.su) v(xdut.cd)
.control
set num_threads=1
option nopage
tran 20n 150u uic
meas tran ifinal avg i(vleg) from=130u to=150u
let ilimit = 0.95*ifinal
meas tran tsettle when i(vleg)=ilimit rise=last
let bias_us = tsettle*1e6
let ileg_ua = ifinal*1e6
echo "ileg_ua = $&ileg_ua"
echo "bias_us = $&bias_us"
.endc
.end

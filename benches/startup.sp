* startup.sp -- bias and clock start-up after a supply ramp
*
* The supply ramps from 0 to vdd in 10 us. A unit PMOS leg in the bench
* mirrors vbp into a fixed drain voltage, so its current is the bias
* current that the top source copies.

.include $ROOT/circuits/dayspike_core.spice

* ===========================================================================
* Stimulus
* ===========================================================================
.param ramp=10u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* inputs follow the supply's midpoint, through the source impedance
vsourcep sourcep 0 pwl(0 0 {ramp} {vdd/2})
vsourcen sourcen 0 pwl(0 0 {ramp} {vdd/2})
rsourcep sourcep vip 1k
rsourcen sourcen vin 1k
cinputp  vip 0 2p
cinputn  vin 0 2p

* trim pins at coarse 16, fine 16, rising with the supply
vcoarse0 coarse0 0 0
vcoarse1 coarse1 0 0
vcoarse2 coarse2 0 0
vcoarse3 coarse3 0 0
vcoarse4 coarse4 0 pwl(0 0 {ramp} {vdd})
vfine0  fine0  0 pwl(0 0 {ramp} {vdd})
vfine1  fine1  0 pwl(0 0 {ramp} {vdd})
vfine2  fine2  0 pwl(0 0 {ramp} {vdd})
vfine3  fine3  0 pwl(0 0 {ramp} {vdd})
vfine4  fine4  0 pwl(0 0 {ramp} {vdd})
vfine5  fine5  0 pwl(0 0 {ramp} {vdd})
vfine6  fine6  0 pwl(0 0 {ramp} {vdd})
vfine7  fine7  0 pwl(0 0 {ramp} {vdd})
vfine8  fine8  0 pwl(0 0 {ramp} {vdd})
vfine9  fine9  0 pwl(0 0 {ramp} {vdd})
vfine10 fine10 0 pwl(0 0 {ramp} {vdd})
vfine11 fine11 0 pwl(0 0 {ramp} {vdd})
vfine12 fine12 0 pwl(0 0 {ramp} {vdd})
vfine13 fine13 0 pwl(0 0 {ramp} {vdd})
vfine14 fine14 0 pwl(0 0 {ramp} {vdd})
vfine15 fine15 0 pwl(0 0 {ramp} {vdd})
vfine16 fine16 0 0
vfine17 fine17 0 0
vfine18 fine18 0 0
vfine19 fine19 0 0
vfine20 fine20 0 0
vfine21 fine21 0 0
vfine22 fine22 0 0
vfine23 fine23 0 0
vfine24 fine24 0 0
vfine25 fine25 0 0
vfine26 fine26 0 0
vfine27 fine27 0 0
vfine28 fine28 0 0
vfine29 fine29 0 0
vfine30 fine30 0 0
vfine31 fine31 0 0
vsample sample 0 0

.include $ROOT/benches/include/core_instance.inc
.include $ROOT/benches/include/logic_load.inc

* ===========================================================================
* Bias probe
* ===========================================================================
xprobe probe_drain xcore.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe probe_drain 0 0.9

.tran 0.4n 40u

.control
save v(ring_clk) i(vprobe)
run
meas tran bias_final avg i(vprobe) from=36u to=40u
let threshold = 0.95*bias_final
meas tran bias_time when i(vprobe)=$&threshold rise=1
let bias_us = bias_time*1e6
echo "bias_us = $&bias_us"
wrdata startup_clock.txt v(ring_clk)
.endc
.end

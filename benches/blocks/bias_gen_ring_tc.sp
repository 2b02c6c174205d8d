bias_gen_ring_tc  Ring frequency over temperature fed from bias_gen
* ===========================================================================
* bias_gen_ring_tc.sp  Ring frequency over temperature fed from bias_gen
* ===========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/vco_ring.spice
.include ../../circuits/bias_gen.spice

vdd   vdd 0 1.8
xbias vdd 0 vbp vbn bias_gen

* ---------------------------------------------------------------------------
* Ring top source
* ---------------------------------------------------------------------------
* 12 unit legs from vbp
xleg  top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

vbot  bot 0 0.16
vip   vip 0 0.9
vin   vin 0 0.9
xring vdd 0 top bot vip vin n1 n2 n3 vco_ring

.ic v(n1)=0.2 v(n2)=1.4 v(n3)=0.2 v(top)=1.45
.save v(n1) v(top)

.control
set num_threads=1
option nopage
foreach temperature 0 27 70
  option temp=$temperature
  tran 20p 3u
  meas tran t1 when v(n1)=0.8 td=2u rise=2
  meas tran t2 when v(n1)=0.8 td=2u rise=42
  meas tran vtop avg v(top) from=2u to=3u
  let f_mhz = 40/(t2 - t1)/1e6
  echo "temp = $temperature  f_mhz = $&f_mhz  vtop = $&vtop"
end
.endc
.end

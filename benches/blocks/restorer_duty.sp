restorer_duty  Restorer duty cycle and current on the running ring
* ===========================================================================
* restorer_duty.sp  Restorer duty cycle and current on the running ring
* ===========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/vco_ring.spice
.include ../../circuits/restorer_stage.spice
.include ../../circuits/restorer_buffer.spice
.include ../../circuits/restorer_dummy.spice

.param vsupply=1.8 iring=30u

* ---------------------------------------------------------------------------
* Ring, fed by an ideal source for this bench only
* ---------------------------------------------------------------------------
vdd   vdd  0 {vsupply}
itop  vdd  top {iring}
vbot  bot  0 0.16
vcm   vcm  0 {vsupply/2}
rvip  vcm  vip 1k
rvin  vcm  vin 1k
cvip  vip  0 2p
cvin  vin  0 2p
xring vdd 0 top bot vip vin n1 n2 n3 vco_ring

* ring common mode, averaged as in the common-mode loop
rcm1  n1 cm_sense 300k
rcm2  n2 cm_sense 300k
rcm3  n3 cm_sense 300k
ccm   cm_sense 0 2p

* ---------------------------------------------------------------------------
* Restorer on its own supply, dummies on n2 and n3
* ---------------------------------------------------------------------------
vddr  vddr 0 {vsupply}
xstage  vddr 0 n1 cm_sense sq restorer_stage
xbuffer vddr 0 sq ring_clk restorer_buffer
xdum2   vdd 0 n2 restorer_dummy
xdum3   vdd 0 n3 restorer_dummy
cclk    ring_clk 0 20f

.ic v(n1)=0.2 v(n2)=1.4 v(n3)=0.2 v(top)=1.45 v(cm_sense)=0.78
.save v(n1) v(ring_clk) v(sq) i(vddr) v(cm_sense) v(vddr) v(top)

.control
set num_threads=1
option nopage
foreach current 18u 31u 49u
  alterparam iring = $current
  reset
  tran 20p 3u uic
  meas tran tr1 when v(ring_clk)=0.9 td=2u rise=1
  meas tran tf1 when v(ring_clk)=0.9 td=2u fall=1
  meas tran tr2 when v(ring_clk)=0.9 td=2u rise=21
  meas tran ir avg i(vddr) from=tr1 to=tr2
  meas tran high_time avg v(ring_clk) from=tr1 to=tr2
  meas tran vcm avg v(cm_sense) from=tr1 to=tr2
  meas tran vsup avg v(vddr) from=tr1 to=tr2
  let freq_mhz = 20/(tr2 - tr1)/1e6
  let duty_pct = high_time/vsup*100
  let idd_ua = -ir*1e6
  echo "iring = $current  freq_mhz = $&freq_mhz  duty_pct = $&duty_pct  idd_ua = $&idd_ua  cm_v = $&vcm"
end
.endc
.end

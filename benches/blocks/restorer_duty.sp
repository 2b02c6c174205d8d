Restorer duty cycle, current and settling on the running ring
* ===========================================================================
* restorer_duty.sp  Restorer duty, current and settling on the ring
* ===========================================================================
* Replace @HEADER@ with a corner header (models, .temp and vdd) and run
* from benches/blocks. The ring currents are picked from vdd, so that each
* corner runs near 64, 70 and 76 MHz.

.include @HEADER@
.include ../../circuits/vco_ring.spice
.include ../../circuits/restorer_stage.spice
.include ../../circuits/restorer_buffer.spice
.include ../../circuits/restorer_dummy.spice

.param iring=26u vbot=0.12 tramp=100n
.csparam vsupply={vdd}

* ===========================================================================
* Ring on ideal top current and bottom source
* ===========================================================================
vdd    vdd  0    {vdd}
itop   vdd  top  {iring}
vbot   bot  0    {vbot}
vcm    vcm  0    {vdd/2}
rvip   vcm  vip  1k
rvin   vcm  vin  1k
cvip   vip  0    2p
cvin   vin  0    2p
xring  vdd  0    top  bot  vip  vin  n1  n2  n3  vco_ring

* common-mode sense
rcm1   n1   cm_sense  300k
rcm2   n2   cm_sense  300k
rcm3   n3   cm_sense  300k
ccm    cm_sense  0    2p

* ===========================================================================
* Restorer on ramped supplies
* ===========================================================================
* Every restorer node starts at 0 V and its supplies ramp after the ring
* has started, so the stage's bias settles as it would after power-up.
* vsense carries the stage's input current for the load figures.
vstage  vstage  0  pwl(0 0 {tramp} {vdd})
vbuf    vbuf    0  pwl(0 0 {tramp} {vdd})
vdummy  vdummy  0  pwl(0 0 {tramp} {vdd})
vsense  n1  n1s  0
xstage  vstage  0  n1s  cm_sense  sq  restorer_stage
xbuffer vbuf    0  sq   ring_clk  restorer_buffer
xdum2   vdummy  0  n2   restorer_dummy
xdum3   vdummy  0  n3   restorer_dummy
cclk    ring_clk  0  20f

.ic v(n1)=0.2 v(n2)=0.8 v(n3)=0.2 v(top)=0.85 v(cm_sense)=0.5
.save v(n1) v(top) v(sq) v(ring_clk) v(xstage.gate) i(vsense) i(vstage) i(vbuf) i(vdummy)

* ===========================================================================
* Measurements
* ===========================================================================
.control
option nopage

* ring currents for about 64, 70 and 76 MHz
set currents = ( 24.8u 27.9u 31.1u )
if vsupply lt 1.7
  set currents = ( 27.9u 31.2u 34.5u )
end
if vsupply gt 1.9
  set currents = ( 19.6u 23.4u 27.5u )
end

let window = 100n
let windows = 25
let tmeas = 2.5u
let half = vsupply/2
echo "vdd = $&vsupply  ring currents = $currents"

foreach current $currents
  alterparam iring = $current
  reset
  tran 20p 3u uic

  * steady state, 20 ring periods from the second rise, because ngspice can
  * misplace a first rise that falls in the first time step after td
  meas tran t1 when v(n1)=0.5 td=$&tmeas rise=2
  meas tran t2 when v(n1)=0.5 td=$&tmeas rise=22
  let period = (t2 - t1)/20
  let f_mhz = 1e-6/period
  let high_sum = 0
  let k = 1
  while k le 20
    let edge = k + 1
    meas tran t_rise when v(ring_clk)=$&half td=$&t1 rise=$&edge
    meas tran t_fall when v(ring_clk)=$&half td=$&t_rise fall=1
    let high_sum = high_sum + t_fall - t_rise
    let k = k + 1
  end
  let duty_pct = 100*high_sum/(t2 - t1)
  meas tran i_stage avg i(vstage) from=t1 to=t2
  meas tran i_buffer avg i(vbuf) from=t1 to=t2
  meas tran i_dummies avg i(vdummy) from=t1 to=t2
  meas tran clk_high max v(ring_clk) from=t1 to=t2
  meas tran clk_low min v(ring_clk) from=t1 to=t2
  meas tran node_min min v(n1) from=t1 to=t2
  meas tran node_max max v(n1) from=t1 to=t2
  meas tran gate_min min v(xstage.gate) from=t1 to=t2
  meas tran gate_max max v(xstage.gate) from=t1 to=t2
  meas tran gate_final avg v(xstage.gate) from=t1 to=t2
  let stage_ua = -1e6*i_stage
  let buffer_ua = -1e6*i_buffer
  let dummy_ua = -0.5e6*i_dummies

  * stage input admittance at the ring frequency, as G and C
  let w = 2*pi/period
  let vc = v(n1)*cos(w*time)
  let vs = v(n1)*sin(w*time)
  let ic = i(vsense)*cos(w*time)
  let is = i(vsense)*sin(w*time)
  meas tran vc_int integ vc from=t1 to=t2
  meas tran vs_int integ vs from=t1 to=t2
  meas tran ic_int integ ic from=t1 to=t2
  meas tran is_int integ is from=t1 to=t2
  let v_sq = vc_int^2 + vs_int^2
  let load_us = 1e6*(ic_int*vc_int + is_int*vs_int)/v_sq
  let load_ff = 1e15*(ic_int*vs_int - is_int*vc_int)/v_sq/w

  * stage settling over four clock periods from every 100 ns
  let settle_gate = 0
  let settle_clk = 0
  let k = 0
  while k lt windows
    let t_start = k*window
    let t_stop = t_start + window
    let t_a = 0
    let t_b = 0
    let gate_window = 0
    meas tran t_a when v(ring_clk)=$&half td=$&t_start rise=2
    meas tran t_b when v(ring_clk)=$&half td=$&t_start rise=6
    if t_b gt t_a
      meas tran gate_window avg v(xstage.gate) from=$&t_a to=$&t_b
    end
    if abs(gate_window - gate_final) gt 0.01*gate_final
      let settle_gate = t_stop
    end
    if abs((t_b - t_a)/4 - period) gt 0.01*period
      let settle_clk = t_stop
    end
    let k = k + 1
  end
  let settle_gate_us = 1e6*settle_gate
  let settle_clk_us = 1e6*settle_clk

  echo "row iring=$current f_mhz=$&f_mhz duty_pct=$&duty_pct stage_ua=$&stage_ua buffer_ua=$&buffer_ua dummy_ua=$&dummy_ua clk_high=$&clk_high clk_low=$&clk_low"
  echo "row_detail iring=$current node=$&node_min/$&node_max gate=$&gate_min/$&gate_max load_us=$&load_us load_ff=$&load_ff settle_gate_us=$&settle_gate_us settle_clk_us=$&settle_clk_us"
end
.endc
.end

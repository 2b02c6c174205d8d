Restorer stage alone on a ring-like input
* ===========================================================================
* restorer_stage.sp  Restorer stage duty on a 64 MHz ring swing
* ===========================================================================
* The input copies the ring's node at 64 MHz, 0.12 to 0.87 V with 4 ns
* edges, and the output drives a buffer input of about 4 fF.

.param period=15.625n

vdd    vdd   0    {vdd}
vn1    n1    0    pulse(0.12 0.87 0 4n 4n {period/2 - 4n} {period})
xstage vdd   0    n1   cm_sense  out  restorer_stage
cload  out   0    4f

.ic v(xstage.gate)=0.9
.save v(out)

.control
option nopage
tran 0.05n 6u
meas tran t_rise when v(out)=0.9 rise=300
meas tran t_fall when v(out)=0.9 fall=300
meas tran t_next when v(out)=0.9 rise=301
let high = t_fall - t_rise
if high < 0
  let high = high + (t_next - t_rise)
end
let duty = 100*high/(t_next - t_rise)
echo "duty_pct = $&duty"
.endc
.end

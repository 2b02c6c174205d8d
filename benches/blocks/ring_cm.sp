* ring_cm.sp -- ring frequency against the inputs' and the ring's common mode
*
* Block characterisation only, run through make ring-cm. An ideal current
* feeds top and a source holds bot. The inputs and V(bot) are moved by
* 10 mV apart and together, so the frequency's sensitivity to each, and to
* the one-for-one following that the common-mode loop makes, can be read.

.lib @LIB@ tt
.temp 27
.include @ROOT@/circuits/vco_ring.spice

.param dcm=0 dbot=0
vdd  vdd 0 1.8
vip  vip 0 {0.9+dcm}
vin  vin 0 {0.9+dcm}
itop vdd top 26u
vbot bot 0 {0.12+dbot}
xring vdd 0 top bot vip vin n1 n2 n3 vco_ring
cload1 n1 0 8f
cload2 n2 0 8f
cload3 n3 0 8f

.ic v(n1)=0.1 v(n2)=0.8 v(n3)=0.1 v(top)=0.9

.control
set num_threads=1
option nopage
echo "columns: input_shift_v bot_shift_v f_mhz"
alterparam dcm = 0
alterparam dbot = 0
reset
tran 0.05n 4u uic
meas tran t1 when v(n1)=0.45 rise=40
meas tran t2 when v(n1)=0.45 rise=240
let f = 200/(t2-t1)/1e6
echo "row 0 0 $&f"
alterparam dcm = 0.01
alterparam dbot = 0
reset
tran 0.05n 4u uic
meas tran t1 when v(n1)=0.45 rise=40
meas tran t2 when v(n1)=0.45 rise=240
let f = 200/(t2-t1)/1e6
echo "row 0.01 0 $&f"
alterparam dcm = 0
alterparam dbot = 0.01
reset
tran 0.05n 4u uic
meas tran t1 when v(n1)=0.45 rise=40
meas tran t2 when v(n1)=0.45 rise=240
let f = 200/(t2-t1)/1e6
echo "row 0 0.01 $&f"
alterparam dcm = 0.01
alterparam dbot = 0.01
reset
tran 0.05n 4u uic
meas tran t1 when v(n1)=0.45 rise=40
meas tran t2 when v(n1)=0.45 rise=240
let f = 200/(t2-t1)/1e6
echo "row 0.01 0.01 $&f"
.endc
.end

Ring alone, frequency excursion from Vdiff 0 to 0.4 V
* ===========================================================================
* vco_ring.sp  Ring excursion near 64 MHz with ideal top and bot
* ===========================================================================
* The top current follows the corner temperature so that each corner runs
* near 64 MHz: 28 uA at 0 C, 26 uA at 27 C and 24 uA at 70 C. Each node
* carries 8 fF for the sense branches and the restorer outside the cell.

.param vcm={vdd/2} vdiff=0 vbot=0.12

vdd    vdd   0    {vdd}
vip    vip   0    {vcm+vdiff/2}
vin    vin   0    {vcm-vdiff/2}
btop   vdd   top  i = temper < 13.5 ? 28u : (temper < 48.5 ? 26u : 24u)
vbot   bot   0    {vbot}
xring  vdd   0    top  bot  vip  vin  n1  n2  n3  vco_ring
cload1 n1    0    8f
cload2 n2    0    8f
cload3 n3    0    8f

.ic v(n1)=0.1 v(n2)=0.8 v(n3)=0.1 v(top)=0.9
.save v(n1) v(top)

.control
set num_threads=1
option nopage

* frequency over 80 periods after 40 to settle
alterparam vdiff = 0
reset
tran 0.05n 3u uic
meas tran t_first when v(n1)=0.45 rise=40
meas tran t_last when v(n1)=0.45 rise=120
let f0 = 80/(t_last - t_first)/1e6
echo "f0_mhz = $&f0"
set f0 = $&f0

alterparam vdiff = 0.4
reset
tran 0.05n 3u uic
meas tran t_first when v(n1)=0.45 rise=40
meas tran t_last when v(n1)=0.45 rise=120
let f4 = 80/(t_last - t_first)/1e6

let excursion = $f0 - f4
echo "excursion_mhz = $&excursion"
.endc
.end

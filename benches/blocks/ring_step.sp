* ring_step.sp -- time-step convergence of the ring frequency
*
* Block characterisation only, run through make ring-step. The ring of
* ring_law.sp is run at four maximum steps, each half the one before, and
* the frequency is printed for each.

.lib @LIB@ @SECTION@
.temp @TEMP@
.include @ROOT@/circuits/vco_ring.spice

.param vdd=1.8 vcm=0.9 vdiff=0 iring=31u vbot=0.16

vdd  vdd 0 {vdd}
vip  vip 0 {vcm+vdiff/2}
vin  vin 0 {vcm-vdiff/2}
itop vdd top {iring}
vbot bot 0 {vbot}
xring vdd 0 top bot vip vin n1 n2 n3 vco_ring

.ic v(n1)=0.2 v(n2)=1.4 v(n3)=0.2 v(top)=1.45

.control
set num_threads=1
option nopage
alterparam iring = 31u
echo "columns: max_step f_mhz"
foreach step 0.4n 0.2n 0.1n 0.05n
  reset
  tran $step 2u 0 $step uic
  meas tran t1 when v(n1)=0.8 rise=20
  meas tran t2 when v(n1)=0.8 rise=90
  let f = 70/(t2-t1)/1e6
  echo "row $step $&f"
end
.endc
.end

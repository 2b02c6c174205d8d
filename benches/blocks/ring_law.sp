* ring_law.sp -- ring operating point and law with ideal supplies
*
* Block characterisation only, run through make ring-law. An ideal current
* feeds top and a voltage source holds bot, so the ring's common mode is
* set by hand. The product's top source and common-mode loop replace both.

.lib @LIB@ @SECTION@
.temp @TEMP@
.include @ROOT@/circuits/vco_ring.spice

.param vdd=1.8 vcm=0.9 vdiff=0 iring=32u vbot=0.16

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
echo "columns: iring vbot vdiff f_mhz top_v low_v high_v node_avg_v"
foreach point @POINTS@
  alterparam iring = $point
  foreach bot @BOTS@
    alterparam vbot = $bot
    foreach vd 0 0.4 0.45
      alterparam vdiff = $vd
      reset
      tran 0.1n 3u uic
      meas tran t1 when v(n1)=0.8 rise=40
      meas tran t2 when v(n1)=0.8 rise=120
      let f = 80/(t2-t1)/1e6
      meas tran vtop avg v(top) from=1.5u to=3u
      meas tran nmin min v(n1) from=1.5u to=3u
      meas tran nmax max v(n1) from=1.5u to=3u
      meas tran navg avg v(n1) from=1.5u to=3u
      echo "row $point $bot $vd $&f $&vtop $&nmin $&nmax $&navg"
    end
  end
end
.endc
.end

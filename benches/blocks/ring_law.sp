* ring_law.sp -- ring operating point and law with ideal supplies
*
* Block characterisation only, run through make ring-law. An ideal current
* feeds top and a voltage source holds bot, so the ring's low level is set
* by hand. The product's top source and common-mode loop replace both.
* Each node carries 8 fF more for the sense branches and the restorer.

.lib @LIB@ @SECTION@
.temp @TEMP@
.include @ROOT@/circuits/vco_ring.spice

.param vdd=@VDD@ vcm={vdd/2} vdiff=0 iring=26u vbot=0.12

vdd  vdd 0 {vdd}
vip  vip 0 {vcm+vdiff/2}
vin  vin 0 {vcm-vdiff/2}
itop vdd top {iring}
vbot bot 0 {vbot}
xring vdd 0 top bot vip vin n1 n2 n3 vco_ring
cload1 n1 0 8f
cload2 n2 0 8f
cload3 n3 0 8f

.ic v(n1)=0.1 v(n2)=0.8 v(n3)=0.1 v(top)=0.9

.control
set num_threads=1
option nopage
echo "corner @SECTION@ @TEMP@ C @VDD@ V"
echo "columns: iring vbot vdiff f_mhz top_v low_v high_v node_avg_v"
foreach point @POINTS@
  alterparam iring = $point
  foreach bot @BOTS@
    alterparam vbot = $bot
    foreach vd 0 0.4 0.45
      alterparam vdiff = $vd
      reset
      tran 0.05n 3u uic
      meas tran t1 when v(n1)=0.45 rise=40
      meas tran t2 when v(n1)=0.45 rise=120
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

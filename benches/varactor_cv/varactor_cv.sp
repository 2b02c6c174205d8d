* varactor_cv.sp -- varactor charge over one ring swing
*
* Run through make varactor_cv, which fills in the corner. The gate of
* one node's varactor pair is ramped over the ring swing, and the charge
* it draws is integrated at Vdiff = 0 and 0.4 V for each length, low
* level and high level. The expected excursion is scaled to 64 MHz.

.lib @LIB@ @SECTION@
.temp @TEMP@

* ===========================================================================
* Operating point
* ===========================================================================
.param vdd=1.8 vcm=0.9 vdiff=0 wvar=10 lvar=0.5
.param vlow=0.2 vhigh=1.6 tedge=4n

vdd  vdd 0 {vdd}
vip  vip 0 {vcm+vdiff/2}
vin  vin 0 {vcm-vdiff/2}
vg   node 0 pwl(0 {vhigh} 2n {vhigh} {2n+tedge} {vlow} {4n+tedge} {vlow} {4n+2*tedge} {vhigh} {6n+2*tedge} {vhigh})

* ===========================================================================
* Varactor pair on one node
* ===========================================================================
* source and drain shorted on the input, body on vdd
xvp vip node vip vdd sky130_fd_pr__pfet_01v8 w={wvar} l={lvar} nf=1
+ ad={wvar*0.29} as={wvar*0.29} pd={2*wvar+0.58} ps={2*wvar+0.58}
xvn vin node vin vdd sky130_fd_pr__pfet_01v8 w={wvar} l={lvar} nf=1
+ ad={wvar*0.29} as={wvar*0.29} pd={2*wvar+0.58} ps={2*wvar+0.58}

.tran 10p {6n+2*tedge}

.control
set num_threads=1
option nopage
echo "corner = @CORNER@"
echo "columns: lvar_um vlow_v vhigh_v q0_fc q4_fc excursion_mhz_share85 excursion_mhz_share100"
foreach length 0.15 0.18 0.25
  foreach low 0.10 0.12 0.16
    foreach high 0.85 0.95 1.1 1.6
      alterparam lvar = $length
      alterparam vlow = $low
      alterparam vhigh = $high
      alterparam vdiff = 0
      reset
      tran 10p 14n
      meas tran qfall0 integ i(vg) from=2n to=6n
      set q0text = "$&qfall0"
      alterparam vdiff = 0.4
      reset
      tran 10p 14n
      meas tran qfall4 integ i(vg) from=2n to=6n
      let q0 = abs($q0text)*1e15
      let q4 = abs(qfall4)*1e15
      let fix85 = q0*0.15/0.85
      let e85 = 64 - 64*(q0+fix85)/(q4+fix85)
      let e100 = 64 - 64*q0/q4
      echo "row $length $low $high $&q0 $&q4 $&e85 $&e100"
    end
  end
end
.endc
.end

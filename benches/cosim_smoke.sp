* cosim_smoke.sp  Conversion logic RTL inside an ngspice transient
* ===========================================================================
* cosim_smoke.sp  Conversion logic RTL inside an ngspice transient
* ===========================================================================
* Run from the repository root after make logic-cosim, which builds the
* Icarus image named in the d_cosim model below.

* ===========================================================================
* Stimulus
* ===========================================================================
* Ring clock at 48 MHz, sample at 16 kHz with its first rising edge at 5 us.
* Both sample windows then hold 3000 ring edges.
.param vdd=1.8 tring={1/48e6} tedge=1n tsample=62.5u tfirst=5u

vclk   ring_clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {tring/2-tedge} {tring})
vrst   rst_n    0 pwl(0 0 1u 0 {1u+tedge} {vdd})
vsmp   sample   0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tsample/2-tedge} {tsample})
vsign  sign     0 {vdd}

* Target 3000
vt12 target12 0 0
vt11 target11 0 {vdd}
vt10 target10 0 0
vt9  target9  0 {vdd}
vt8  target8  0 {vdd}
vt7  target7  0 {vdd}
vt6  target6  0 0
vt5  target5  0 {vdd}
vt4  target4  0 {vdd}
vt3  target3  0 {vdd}
vt2  target2  0 0
vt1  target1  0 0
vt0  target0  0 0

* ===========================================================================
* Logic through the XSPICE bridges
* ===========================================================================
* The bridges default to 1 ns delays, longer than a ring edge, so they are
* set to 10 ps. Both bit lists are in the order of the wrapper vectors.
aadc [ring_clk rst_n sample sign target12 target11 target10 target9 target8
+     target7 target6 target5 target4 target3 target2 target1 target0]
+    [d_ring_clk d_rst_n d_sample d_sign d_target12 d_target11 d_target10
+     d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3
+     d_target2 d_target1 d_target0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

alogic [d_ring_clk d_rst_n d_sample d_sign d_target12 d_target11 d_target10
+       d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3
+       d_target2 d_target1 d_target0]
+      [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+       d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_valid] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["build/logic/dayspike_cosim.vvp"]

adac [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+     d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_valid]
+    [code7 code6 code5 code4 code3 code2 code1 code0
+     count12 count11 count10 count9 count8 count7 count6 count5 count4
+     count3 count2 count1 count0 valid] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.tran 5n 135u

.control
set num_threads=1
save count12 count11 count10 count9 count8 count7 count6 count5 count4 count3
+ count2 count1 count0 code7 code6 code5 code4 code3 code2 code1 code0 valid
run
let count_value = 0
let code_value = 0
foreach name count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
  meas tran level find v($name) at=134u
  let count_value = 2 * count_value + (level gt 0.9)
end
foreach name code7 code6 code5 code4 code3 code2 code1 code0
  meas tran level find v($name) at=134u
  let code_value = 2 * code_value + (level gt 0.9)
end
meas tran valid_last find v(valid) at=134u
meas tran valid_first find v(valid) at=60u
echo "count_last = $&count_value"
echo "code_last = $&code_value"
quit
.endc

.end

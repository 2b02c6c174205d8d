* cells_smoke.sp  Transistor-level smoke run of the logic cells
* ===========================================================================
* cells_smoke.sp  Transistor-level smoke run of the logic cells
* ===========================================================================

.lib @LIB@ tt
.include @CELLS@
.include @NETLIST@

* ===========================================================================
* Supplies and stimulus
* ===========================================================================
* Ring clock at the top of its range to keep the run short. Sample rises
* twice, six ring periods apart, so the second window holds 6 edges.
.param vdd=1.8 tring=13.7n tedge=0.1n tfirst=60n

vvdd   vdd      0 {vdd}
vvss   vss      0 0
vclk   ring_clk 0 pulse(0 {vdd} {tring/2} {tedge} {tedge} {tring/2-tedge} {tring})
vrst   rst_n    0 pwl(0 0 15n 0 15.1n {vdd})
vsmp   sample   0 pwl(0 0 {tfirst} 0 {tfirst+0.1n} {vdd} {tfirst+3*tring} {vdd} {tfirst+3*tring+0.1n} 0
+                     {tfirst+6*tring} 0 {tfirst+6*tring+0.1n} {vdd})
vsign  sign     0 {vdd}

* Target 9, so the 6-edge window reads magnitude 3
vt12 target12 0 0
vt11 target11 0 0
vt10 target10 0 0
vt9  target9  0 0
vt8  target8  0 0
vt7  target7  0 0
vt6  target6  0 0
vt5  target5  0 0
vt4  target4  0 0
vt3  target3  0 {vdd}
vt2  target2  0 0
vt1  target1  0 0
vt0  target0  0 {vdd}

* ===========================================================================
* Logic on cells
* ===========================================================================
xlogic vdd vss ring_clk rst_n sample sign
+ target12 target11 target10 target9 target8 target7 target6 target5 target4
+ target3 target2 target1 target0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ count12 count11 count10 count9 count8 count7 count6 count5 count4 count3
+ count2 count1 count0 valid dayspike_logic_gates

.tran 0.2n 270n

.control
set num_threads=1
run
let count_value = 0
let code_value = 0
foreach name count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
  meas tran level find v($name) at=260n
  let count_value = 2 * count_value + (level gt 0.9)
end
foreach name code7 code6 code5 code4 code3 code2 code1 code0
  meas tran level find v($name) at=260n
  let code_value = 2 * code_value + (level gt 0.9)
end
meas tran valid_last find v(valid) at=260n
meas tran supply_charge integ i(vvdd) from=0 to=270n
echo "count_last = $&count_value"
echo "code_last = $&code_value"
quit
.endc

.end

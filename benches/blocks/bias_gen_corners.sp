bias_gen_corners  Trim source output at code 16/16 fed from bias_gen
* ===========================================================================
* bias_gen_corners.sp  Trim source output at code 16/16 over corners
* ===========================================================================
.include @HEADER@
.include ../../circuits/bias_gen.spice
.include ../../circuits/trim_source.spice

* ---------------------------------------------------------------------------
* Supplies and loads
* ---------------------------------------------------------------------------
* bias_gen has its own supply source so that its current is read alone.
* V(top) is held at 0.88 V at every corner and supply.
vdd   vdd      0 {vdd}
vbias vdd_bias 0 {vdd}
vtop  top      0 0.88
vsink sink_ref 0 0.55
xbias vdd_bias 0 vbp vbn bias_gen

* ---------------------------------------------------------------------------
* Trim source at code 16/16
* ---------------------------------------------------------------------------
* coarse4 and fine0 to fine15 are tied to vdd, every other code pin to vss.
xdut vdd 0 vbp top sink_ref vdd 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ trim_source

.control
option nopage
foreach supply 1.62 1.8 1.98
  alter vdd dc = $supply
  alter vbias dc = $supply
  foreach temperature 0 27 70
    option temp=$temperature
    op
    let itop = i(vtop)*1e6
    let ibias = -i(vbias)*1e6
    echo "row vdd=$supply temp=$temperature itop_ua= $&itop ibias_ua= $&ibias vbp= $&v(vbp) vbn= $&v(vbn)"
  end
end
.endc
.end

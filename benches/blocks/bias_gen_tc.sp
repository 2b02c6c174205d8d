bias_gen_tc  Unit mirror legs of bias_gen over temperature
* ===========================================================================
* bias_gen_tc.sp  Unit mirror leg currents of bias_gen versus temperature
* ===========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias_gen.spice

vdd  vdd 0 1.8
xdut vdd 0 vbp vbn bias_gen

* ---------------------------------------------------------------------------
* Unit legs
* ---------------------------------------------------------------------------
* The PMOS leg sits at the ring top voltage, the NMOS leg at mid-supply.
vleg_p  leg_p 0 1.45
vleg_n  leg_n 0 0.9
xleg_p  leg_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg_n  leg_n vbn 0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
option nopage
foreach temperature 0 27 70
  option temp=$temperature
  op
  let ileg_p = i(vleg_p)*1e6
  let ileg_n = -i(vleg_n)*1e6
  let itotal = -i(vdd)*1e6
  echo "temp = $temperature  ileg_p_ua = $&ileg_p  ileg_n_ua = $&ileg_n  itotal_ua = $&itotal"
end
.endc
.end

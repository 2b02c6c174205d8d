Sign comparator offset bench
* ===========================================================================
* comparator.sp  Sign comparator input offset by binary search
* ===========================================================================
.param mc_mm_switch=1

* ===========================================================================
* Stimulus
* ===========================================================================
* vdiff is inp - inn at the sources. The search moves it with alterparam,
* and the mismatch of the run stays put across the resets.
.param vdiff=0 vcm={vdd/2}

vsupply vdd 0 {vdd}

vsourcep sourcep 0 {vcm + vdiff/2}
vsourcen sourcen 0 {vcm - vdiff/2}
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
cinputp  inp 0 2p
cinputn  inn 0 2p

* 10 MHz sample from a kit inverter, then through the core's inverter, so
* clk rises at 50 and 150 ns
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vsample sample_n 0 pulse(0 {vdd} 49n 1n 1n 49n 100n)
xsample sample_n 0 0 vdd vdd sample sky130_fd_sc_hd__inv_1
xpsinv clk sample vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinv clk sample 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
cwire_clk clk 0 4f

* ===========================================================================
* Comparator and logic load
* ===========================================================================
xdut vdd 0 inp inn clk sign sign_comparator

xsgnloadp sgn_load sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgnloadn sgn_load sign 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_sign sign     0 5f
csgn_load  sgn_load 0 2f

* ===========================================================================
* Search
* ===========================================================================
* Each step reads the second decision, at the end of a 200 ns run. sign = 1 means the
* comparator saw inp below inn, so the threshold lies above vdiff.
.control
set num_threads=1
option nopage
save sign
let low  = -0.1
let high = 0.1
let step = 0
while step < 16
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 0.1n 200n
  let decided = sign[length(sign) - 1]
  if decided > 0.9
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let offset_mv = 1000*(low + high)/2
print offset_mv
.endc
.end

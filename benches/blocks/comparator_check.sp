Sign comparator offset check with a known offset
* ===========================================================================
* comparator_check.sp  Offset readback with a known offset and swap
* ===========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/sign_comparator.spice
.param vdd=1.8 vos=0.02 swap=0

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

* 10 MHz sample through the core's inverter, rising clk at 50 and 150 ns
vsample sample 0 pulse({vdd} 0 49n 1n 1n 49n 100n)
xpsinv clk sample vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinv clk sample 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
cwire_clk clk 0 4f

* ===========================================================================
* Comparator and logic load
* ===========================================================================
* known offset in series with inp, and the pins swapped on request
bpina pina 0 v = (1 - swap)*v(inp) + swap*v(inn) - vos
bpinb pinb 0 v = (1 - swap)*v(inn) + swap*v(inp)
xdut vdd 0 pina pinb clk sign sign_comparator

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
foreach common 0.9 0.88 0.92
foreach known 0.02 0 -0.02
foreach swapped 0 1
alterparam vcm = $common
alterparam vos = $known
alterparam swap = $swapped
let low  = -0.1
let high = 0.1
let step = 0
while step < 16
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 0.1n 200n
  let decided = sign[length(sign) - 1]
  if $swapped = 1
    let decided = 1.8 - decided
  end
  if decided > 0.9
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let offset_mv = 1000*(low + high)/2
echo "vcm = $common vos = $known swap = $swapped offset_mv = $&offset_mv"
end
end
end
.endc
.end

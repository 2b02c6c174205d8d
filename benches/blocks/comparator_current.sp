Sign comparator supply current at 16 kS/s
* ===========================================================================
* comparator_current.sp  Sign comparator supply current at 16 kS/s
* ===========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/sign_comparator.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vcomp   vddc 0 {vdd}

* input positive in even windows and negative in odd ones, through the
* source impedance
vsourcep sourcep 0 pulse({vdd/2 - 0.01} {vdd/2 + 0.01} 0 1n 1n 62.5u 125u)
vsourcen sourcen 0 {vdd/2}
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
cinputp  inp 0 2p
cinputn  inn 0 2p

* 16 kHz sample through the core's inverter
vsample sample 0 pulse(0 {vdd} 0 1n 1n 31.25u 62.5u)
xpsinv clk sample vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsinv clk sample 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xdut vddc 0 inp inn clk sign sign_comparator
xsgnloadp sgn_load sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgnloadn sgn_load sign 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_sign sign 0 5f

.control
set num_threads=1
save vcomp#branch sign
tran 10n 250u 0 20n
meas tran icomp avg vcomp#branch from=125u to=250u
meas tran sign_negative_input find v(sign) at=120u
meas tran sign_positive_input find v(sign) at=180u
.endc
.end

* ===========================================================================
* restorer_stage.spice  Self-biased squaring inverter on ring node n1
* ===========================================================================
.subckt restorer_stage vdd vss n1 cm_sense out

* cm_sense is left unconnected. The stage is AC-coupled and biases itself.

* ---------------------------------------------------------------------------
* Coupling capacitor
* ---------------------------------------------------------------------------
* About 200 fF, twenty times the inverter input, so the gate carries about
* 96% of the node swing. The bottom plate (c1) is on n1, so its substrate
* capacitance does not cut the coupling.
xcc   gate  n1    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------------------
* Feedback resistor
* ---------------------------------------------------------------------------
* 600 kOhm holds the gate at the trip point and settles it to 1% within
* 0.4 us. Because the gate's mean equals the output's mean, a trip point at
* VDD/2 gives 50% duty. A shorter resistor loads n1 with the square wave
* fed back from out (157 kOhm effective at 400 um), a longer one with its
* own capacitance (11 fF at 800 um). Four segments spread that capacitance.
xrf1  out   fb1   vss  sky130_fd_pr__res_high_po w=0.35 l=150
xrf2  fb1   fb2   vss  sky130_fd_pr__res_high_po w=0.35 l=150
xrf3  fb2   fb3   vss  sky130_fd_pr__res_high_po w=0.35 l=150
xrf4  fb3   gate  vss  sky130_fd_pr__res_high_po w=0.35 l=150

* ---------------------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------------------
* The lvt PMOS puts the trip point between 0.48 and 0.52 of VDD at every
* corner. Long channels hold the stage current under 5 uA at ff_hot.
xmp   out   gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn   out   gate  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends restorer_stage
